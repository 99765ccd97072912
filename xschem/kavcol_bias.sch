v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -200 -720 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=VDD}
N -200 -500 4440 -500 {lab=VDD}
C {devices/iopin.sym} -200 400 0 0 {name=p2 lab=VSS}
N -200 400 5600 400 {lab=VSS}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=IBIAS}
N -200 -340 4360 -340 {lab=IBIAS}
T {reference diode and VBP filter} -60 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=4 L=4}
N 20 -500 20 -450 {lab=VDD}
N 20 -420 40 -420 {lab=VDD}
N 40 -420 40 -500 {lab=VDD}
N -20 -420 -40 -420 {lab=IBIAS}
N -40 -420 -40 -340 {lab=IBIAS}
N 20 -390 20 -340 {lab=IBIAS}
T {one M3 unit, so the eight M3 units} 70 -470 0 0 0.2 0.2 {}
T {carry 8 times IBIAS} 70 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -270 0 0 {name=RF model=res_high_po spiceprefix=X mult=1 MF=1 W=0.35 L=100}
N 120 -300 120 -340 {lab=IBIAS}
N 100 -270 80 -270 {lab=VSS}
N 80 -270 80 400 {lab=VSS}
N 120 -240 120 -130 {lab=VBP}
N 120 -160 5900 -160 {lab=VBP}
T {100 kohm, tau about 0.75 us} 170 -300 0 0 0.2 0.2 {}
T {with CF and the M3 gates} 170 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -100 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X mult=1 MF=1 W=39 L=39}
N 120 -70 120 400 {lab=VSS}
T {3 pF to VSS, so VBP starts low and} 170 -120 0 0 0.2 0.2 {}
T {charges through the diode after a supply ramp} 170 -100 0 0 0.2 0.2 {}
T {NMOS mirror} 640 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -420 0 0 {name=MPF nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=4 L=4}
N 720 -500 720 -450 {lab=VDD}
N 720 -420 740 -420 {lab=VDD}
N 740 -420 740 -500 {lab=VDD}
N 680 -420 660 -420 {lab=IBIAS}
N 660 -420 660 -340 {lab=IBIAS}
N 720 -390 720 260 {lab=NB}
T {M3 unit copy, 1 uA into the NMOS diode} 770 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MNB[1:2] nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=2 L=8}
N 720 290 720 260 {lab=NB}
N 680 320 660 320 {lab=NB}
N 660 320 660 260 {lab=NB}
N 660 260 3460 260 {lab=NB}
C {devices/lab_wire.sym} 1000 260 0 0 {name=l1 sig_type=std_logic lab=NB}
N 720 350 720 400 {lab=VSS}
N 720 320 740 320 {lab=VSS}
N 740 320 740 400 {lab=VSS}
T {0.5 uA units of 16 um2 keep} 770 300 0 0 0.2 0.2 {}
T {the DAC bias spread near 3 %} 770 320 0 0 0.2 0.2 {}
T {DAC unit bias} 1240 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -420 0 0 {name=MUD[1:56] nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=2.5 L=12}
N 1320 -500 1320 -450 {lab=VDD}
N 1320 -420 1340 -420 {lab=VDD}
N 1340 -420 1340 -500 {lab=VDD}
N 1280 -420 1260 -420 {lab=VBD}
N 1260 -420 1260 -370 {lab=VBD}
N 1260 -370 1320 -370 {lab=VBD}
N 1320 -390 1320 290 {lab=VBD}
N 1320 0 5900 0 {lab=VBD}
T {DAC half-unit copies, 2 uA over 56} 1370 -470 0 0 0.2 0.2 {}
T {about 36 nA, as the DAC half units} 1370 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MNS[1:4] nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=2 L=8}
N 1280 320 1260 320 {lab=NB}
N 1260 320 1260 260 {lab=NB}
N 1320 350 1320 400 {lab=VSS}
N 1320 320 1340 320 {lab=VSS}
N 1340 320 1340 400 {lab=VSS}
T {four mirror units,} 1370 300 0 0 0.2 0.2 {}
T {2 uA into the unit diode} 1370 320 0 0 0.2 0.2 {}
T {VBD start-up} 1840 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -420 0 0 {name=MKS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=5 L=12}
N 1920 -500 1920 -450 {lab=VDD}
N 1920 -420 1940 -420 {lab=VDD}
N 1940 -420 1940 -500 {lab=VDD}
N 1880 -420 1860 -420 {lab=VBD}
N 1860 -420 1860 0 {lab=VBD}
N 1920 -390 1920 90 {lab=KS}
N 1920 -200 2360 -200 {lab=KS}
C {devices/lab_wire.sym} 2140 -200 0 0 {name=l2 sig_type=std_logic lab=KS}
T {DAC unit copy, senses} 1970 -470 0 0 0.2 0.2 {}
T {that the units conduct} 1970 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 120 0 0 {name=MKN1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=20}
N 1880 120 1840 120 {lab=NB}
N 1840 120 1840 260 {lab=NB}
N 1840 260 1840 320 {lab=NB}
N 1920 120 1960 120 {lab=VSS}
N 1960 120 1960 400 {lab=VSS}
N 1920 150 1920 290 {lab=KM}
C {devices/lab_wire.sym} 1920 220 3 0 {name=l3 sig_type=std_logic lab=KM}
T {about 22 nA with MKN2, a third of a unit,} 1990 100 0 0 0.2 0.2 {}
T {so KS rises once the units conduct} 1990 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MKN2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=20}
N 1840 320 1880 320 {lab=NB}
N 1920 350 1920 400 {lab=VSS}
N 1920 320 1940 320 {lab=VSS}
N 1940 320 1940 400 {lab=VSS}
T {lower half of the weak sink} 1990 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -420 0 0 {name=MKIP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=0.42 L=1}
N 2420 -500 2420 -450 {lab=VDD}
N 2420 -420 2440 -420 {lab=VDD}
N 2440 -420 2440 -500 {lab=VDD}
N 2380 -420 2360 -420 {lab=KS}
N 2360 -420 2360 320 {lab=KS}
N 2420 -390 2420 290 {lab=KB}
N 2420 100 2860 100 {lab=KB}
C {devices/lab_wire.sym} 2640 100 0 0 {name=l4 sig_type=std_logic lab=KB}
T {start-up inverter} 2470 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=MKIN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.42 L=1}
N 2360 320 2380 320 {lab=KS}
N 2420 350 2420 400 {lab=VSS}
N 2420 320 2440 320 {lab=VSS}
N 2440 320 2440 400 {lab=VSS}
T {start-up inverter} 2470 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 320 0 0 {name=MK nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.5}
N 2860 100 2860 320 {lab=KB}
N 2860 320 2880 320 {lab=KB}
N 2920 290 2920 0 {lab=VBD}
N 2920 350 2920 400 {lab=VSS}
N 2920 320 2940 320 {lab=VSS}
N 2940 320 2940 400 {lab=VSS}
T {discharges the unit gates after} 2970 300 0 0 0.2 0.2 {}
T {a supply ramp, off in operation} 2970 320 0 0 0.2 0.2 {}
T {VBPC replica} 3440 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -420 0 0 {name=MR3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=4 L=4}
N 3520 -500 3520 -450 {lab=VDD}
N 3520 -420 3540 -420 {lab=VDD}
N 3540 -420 3540 -500 {lab=VDD}
N 3480 -420 3440 -420 {lab=VBP}
N 3440 -420 3440 -160 {lab=VBP}
N 3520 -390 3520 -280 {lab=XR}
C {devices/lab_wire.sym} 3520 -310 3 0 {name=l5 sig_type=std_logic lab=XR}
T {M3 unit copy at half current,} 3600 -470 0 0 0.2 0.2 {}
T {in triode, drops about 60 mV} 3600 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -250 0 0 {name=MR4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=0.42 L=5.5}
N 3520 -250 3560 -250 {lab=VDD}
N 3560 -250 3560 -500 {lab=VDD}
N 3480 -250 3460 -250 {lab=VBPC}
N 3460 -250 3460 -200 {lab=VBPC}
N 3460 -200 3520 -200 {lab=VBPC}
N 3520 -220 3520 290 {lab=VBPC}
N 3520 60 5900 60 {lab=VBPC}
T {about 30 times denser than M4, so M3} 3600 -290 0 0 0.2 0.2 {}
T {keeps at least 110 mV above saturation} 3600 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MNC nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=2 L=8}
N 3480 320 3460 320 {lab=NB}
N 3460 320 3460 260 {lab=NB}
N 3520 350 3520 400 {lab=VSS}
N 3520 320 3540 320 {lab=VSS}
N 3540 320 3540 400 {lab=VSS}
T {one mirror unit, 0.5 uA} 3570 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -250 2 0 {name=CBPC model=cap_mim_m3_1 spiceprefix=X mult=1 MF=1 W=31 L=31}
N 3900 -280 3900 -500 {lab=VDD}
N 3900 -220 3900 60 {lab=VBPC}
T {2 pF to VDD shunts the sink's noise,} 3950 -290 0 0 0.2 0.2 {}
T {which M4 passes to OUT} 3950 -270 0 0 0.2 0.2 {}
T {VBNC replica} 4340 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -420 0 0 {name=MPN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=4 L=4}
N 4420 -500 4420 -450 {lab=VDD}
N 4420 -420 4440 -420 {lab=VDD}
N 4440 -420 4440 -500 {lab=VDD}
N 4380 -420 4360 -420 {lab=IBIAS}
N 4360 -420 4360 -340 {lab=IBIAS}
N 4420 -390 4420 -130 {lab=VBNC}
N 4420 -200 5900 -200 {lab=VBNC}
T {M3 unit copy, 1 uA into the replica} 4470 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4420 -100 0 1 {name=RN model=res_high_po spiceprefix=X mult=1 MF=1 W=0.35 L=360}
N 4440 -100 4460 -100 {lab=VSS}
N 4460 -100 4460 400 {lab=VSS}
N 4420 -70 4420 290 {lab=NR}
C {devices/lab_wire.sym} 4420 150 3 0 {name=l6 sig_type=std_logic lab=NR}
T {360 mV above the reset level at 1 uA,} 4500 -120 0 0 0.2 0.2 {}
T {node X of the amplifier sits near 0.27 V} 4500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 320 0 0 {name=MR1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=2 L=1}
N 4380 320 4360 320 {lab=NR}
N 4360 320 4360 260 {lab=NR}
N 4360 260 4420 260 {lab=NR}
N 4420 350 4420 400 {lab=VSS}
N 4420 320 4440 320 {lab=VSS}
N 4440 320 4440 400 {lab=VSS}
T {M1 replica at its current density (0.5 uA/um),} 4480 300 0 0 0.2 0.2 {}
T {within 5 mV of the reset level} 4480 320 0 0 0.2 0.2 {}
T {estimated wire loads} 4960 -620 0 0 0.3 0.3 {}
C {devices/capa.sym} 5000 340 0 0 {name=CW1 value=20f}
N 5000 -160 5000 310 {lab=VBP}
N 5000 370 5000 400 {lab=VSS}
T {route to M3} 5030 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 5200 340 0 0 {name=CW2 value=50f}
N 5200 0 5200 310 {lab=VBD}
N 5200 370 5200 400 {lab=VSS}
T {across the} 5230 320 0 0 0.2 0.2 {}
T {DAC array} 5230 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 340 0 0 {name=CW3 value=10f}
N 5400 60 5400 310 {lab=VBPC}
N 5400 370 5400 400 {lab=VSS}
T {estimate} 5430 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 340 0 0 {name=CW4 value=10f}
N 5600 -200 5600 310 {lab=VBNC}
N 5600 370 5600 400 {lab=VSS}
T {estimate} 5630 320 0 0 0.2 0.2 {}
C {devices/opin.sym} 5900 -200 0 0 {name=p4 lab=VBNC}
C {devices/opin.sym} 5900 -160 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 5900 0 0 0 {name=p6 lab=VBD}
C {devices/opin.sym} 5900 60 0 0 {name=p7 lab=VBPC}
