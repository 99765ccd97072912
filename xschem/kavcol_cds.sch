v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDS switches and hold capacitors} -1000 -660 0 0 0.5 0.5 {}
C {devices/iopin.sym} -1000 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 500 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -1000 220 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -1000 0 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -1000 360 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -1000 140 0 0 {name=p6 lab=RST}
C {devices/ipin.sym} -1000 300 0 0 {name=p7 lab=CAL}
C {devices/ipin.sym} -1000 -240 0 0 {name=p8 lab=SHR}
C {devices/ipin.sym} -1000 -420 0 0 {name=p9 lab=SHS}
C {devices/opin.sym} 2460 -440 0 0 {name=p10 lab=HR}
C {devices/opin.sym} 2460 0 0 0 {name=p11 lab=HS}
N -1000 -500 2360 -500 {lab=VDD}
N -1000 500 2360 500 {lab=VSS}
N -1000 0 430 0 {lab=OUT}

T {reset and calibration switches} -720 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 140 0 0 {name=MRST nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
N -780 110 -780 0 {lab=OUT}
N -1000 140 -820 140 {lab=RST}
N -780 140 -740 140 {lab=VSS}
N -740 140 -740 500 {lab=VSS}
N -780 170 -780 270 {lab=G}
N -1000 220 -780 220 {lab=G}
T {Ron under 4.4 kohm at every corner keeps the reset loop pole high,
at most 0.8 fC onto G} -720 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 2 1 {name=MCAL nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
N -1000 300 -820 300 {lab=CAL}
N -780 300 -740 300 {lab=VSS}
N -780 330 -780 360 {lab=VREF}
N -1000 360 -780 360 {lab=VREF}
T {as RST, settles G to VREF well within 0.5 us} -720 285 0 0 0.2 0.2 {}

T {wire load} -360 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} -300 60 0 0 {name=CW1 value=10f}
N -300 30 -300 0 {lab=OUT}
N -300 90 -300 500 {lab=VSS}
T {estimate, OUT runs to both
gates and the comparator} -270 45 0 0 0.2 0.2 {}

T {reset sample gate} 140 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MSHRIP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MSHRIN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
N 220 -330 220 -500 {lab=VDD}
N 220 -300 260 -300 {lab=VDD}
N 260 -300 260 -360 {lab=VDD}
N 260 -360 220 -360 {lab=VDD}
N 220 -270 220 -240 {lab=SHRB}
N 220 -240 220 -210 {lab=SHRB}
N 180 -300 140 -300 {lab=SHR}
N 140 -300 140 -180 {lab=SHR}
N 180 -180 140 -180 {lab=SHR}
N -1000 -240 140 -240 {lab=SHR}
N 220 -150 220 -120 {lab=VSS}
N 220 -180 260 -180 {lab=VSS}
N 260 -180 260 -120 {lab=VSS}
N 260 -120 220 -120 {lab=VSS}
N 220 -120 220 500 {lab=VSS}
T {gate inverter} 270 -290 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 -240 0 0 {name=l1 sig_type=std_logic lab=SHRB}
N 220 -240 360 -240 {lab=SHRB}
N 360 -240 360 -20 {lab=SHRB}
N 360 -20 640 -20 {lab=SHRB}
N 500 -40 500 -20 {lab=SHRB}
N 640 -20 640 20 {lab=SHRB}
N 640 20 750 20 {lab=SHRB}
N 750 40 750 20 {lab=SHRB}
N 140 -180 140 20 {lab=SHR}
N 140 20 600 20 {lab=SHR}
N 500 40 500 20 {lab=SHR}
N 600 20 600 -30 {lab=SHR}
N 600 -30 750 -30 {lab=SHR}
N 750 -40 750 -30 {lab=SHR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 1 1 {name=MSHRP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt W=6 L=0.35}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 3 1 {name=MSHRN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt W=3 L=0.15}
N 470 -80 430 -80 {lab=OUT}
N 430 -80 430 80 {lab=OUT}
N 430 80 470 80 {lab=OUT}
N 430 80 430 440 {lab=OUT}
N 500 -80 500 -500 {lab=VDD}
N 500 80 500 500 {lab=VSS}
T {high side of the range,
shortest low-Vt PMOS} 510 -190 0 0 0.2 0.2 {}
T {low side of the range, low Vt
because a regular pair reaches
48 kohm mid-rail at ss_cold} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -60 1 1 {name=MSHRDP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt W=3 L=0.35}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 60 3 1 {name=MSHRDN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt W=1.5 L=0.15}
N 530 -80 720 -80 {lab=HR}
N 530 80 720 80 {lab=HR}
N 570 -80 570 80 {lab=HR}
N 780 -80 810 -80 {lab=HR}
N 810 -80 810 80 {lab=HR}
N 810 80 780 80 {lab=HR}
N 570 0 810 0 {lab=HR}
N 750 -80 750 -500 {lab=VDD}
N 750 80 750 500 {lab=VSS}
T {half-size dummy,
takes back the channel
charge of MSHRP} 760 -190 0 0 0.2 0.2 {}
T {half-size dummy,
takes back the channel
charge of MSHRN} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 60 0 0 {name=CR model=cap_mim_m3_1 spiceprefix=X mult=1 MF=1 W=18.56 L=18.56}
C {devices/capa.sym} 1120 60 0 0 {name=CW2 value=5f}
N 810 0 1260 0 {lab=HR}
N 900 30 900 0 {lab=HR}
N 1120 30 1120 0 {lab=HR}
N 900 90 900 500 {lab=VSS}
N 1120 90 1120 500 {lab=VSS}
N 1260 0 1260 -440 {lab=HR}
N 1260 -440 2460 -440 {lab=HR}
T {0.7 pF, narrows the noise
bandwidth at OUT as far as
settling at ss_hot allows} 920 110 0 0 0.2 0.2 {}
T {wire load estimate} 1140 110 0 0 0.2 0.2 {}

T {signal sample gate} 1340 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MSHSIP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=MSHSIN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
N 1420 -330 1420 -500 {lab=VDD}
N 1420 -300 1460 -300 {lab=VDD}
N 1460 -300 1460 -360 {lab=VDD}
N 1460 -360 1420 -360 {lab=VDD}
N 1420 -270 1420 -240 {lab=SHSB}
N 1420 -240 1420 -210 {lab=SHSB}
N 1380 -300 1340 -300 {lab=SHS}
N 1340 -300 1340 -180 {lab=SHS}
N 1380 -180 1340 -180 {lab=SHS}
N -1000 -420 1340 -420 {lab=SHS}
N 1340 -420 1340 -300 {lab=SHS}
N 1420 -150 1420 -120 {lab=VSS}
N 1420 -180 1460 -180 {lab=VSS}
N 1460 -180 1460 -120 {lab=VSS}
N 1460 -120 1420 -120 {lab=VSS}
N 1420 -120 1420 500 {lab=VSS}
T {gate inverter} 1470 -290 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1500 -240 0 0 {name=l2 sig_type=std_logic lab=SHSB}
N 1420 -240 1560 -240 {lab=SHSB}
N 1560 -240 1560 -20 {lab=SHSB}
N 1560 -20 1840 -20 {lab=SHSB}
N 1700 -40 1700 -20 {lab=SHSB}
N 1840 -20 1840 20 {lab=SHSB}
N 1840 20 1950 20 {lab=SHSB}
N 1950 40 1950 20 {lab=SHSB}
N 1340 -180 1340 20 {lab=SHS}
N 1340 20 1800 20 {lab=SHS}
N 1700 40 1700 20 {lab=SHS}
N 1800 20 1800 -30 {lab=SHS}
N 1800 -30 1950 -30 {lab=SHS}
N 1950 -40 1950 -30 {lab=SHS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 1 1 {name=MSHSP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt W=6 L=0.35}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 60 3 1 {name=MSHSN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt W=3 L=0.15}
N 1670 -80 1630 -80 {lab=OUT}
N 1630 -80 1630 80 {lab=OUT}
N 1630 80 1670 80 {lab=OUT}
N 430 440 1630 440 {lab=OUT}
N 1630 440 1630 80 {lab=OUT}
N 1700 -80 1700 -500 {lab=VDD}
N 1700 80 1700 500 {lab=VSS}
T {high side of the range,
shortest low-Vt PMOS} 1710 -190 0 0 0.2 0.2 {}
T {low side of the range, low Vt
because a regular pair reaches
48 kohm mid-rail at ss_cold} 1710 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -60 1 1 {name=MSHSDP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt W=3 L=0.35}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 60 3 1 {name=MSHSDN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt W=1.5 L=0.15}
N 1730 -80 1920 -80 {lab=HS}
N 1730 80 1920 80 {lab=HS}
N 1770 -80 1770 80 {lab=HS}
N 1980 -80 2010 -80 {lab=HS}
N 2010 -80 2010 80 {lab=HS}
N 2010 80 1980 80 {lab=HS}
N 1770 0 2010 0 {lab=HS}
N 1950 -80 1950 -500 {lab=VDD}
N 1950 80 1950 500 {lab=VSS}
T {half-size dummy,
takes back the channel
charge of MSHSP} 1960 -190 0 0 0.2 0.2 {}
T {half-size dummy,
takes back the channel
charge of MSHSN} 1960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 60 0 0 {name=CS model=cap_mim_m3_1 spiceprefix=X mult=1 MF=1 W=18.56 L=18.56}
C {devices/capa.sym} 2320 60 0 0 {name=CW3 value=5f}
N 2010 0 2460 0 {lab=HS}
N 2100 30 2100 0 {lab=HS}
N 2320 30 2320 0 {lab=HS}
N 2100 90 2100 500 {lab=VSS}
N 2320 90 2320 500 {lab=VSS}
T {0.7 pF, narrows the noise
bandwidth at OUT as far as
settling at ss_hot allows} 2120 110 0 0 0.2 0.2 {}
T {wire load estimate} 2340 110 0 0 0.2 0.2 {}
