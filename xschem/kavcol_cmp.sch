v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -200 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -700 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -300 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -700 -240 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -700 30 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -700 235 0 0 {name=p7 lab=EN}
C {devices/opin.sym} 2780 -140 0 0 {name=p6 lab=Q}
N -700 -560 2720 -560 {lab=VDD}
N -700 260 2720 260 {lab=VSS}
N -700 235 1660 235 {lab=EN}

T {clock inverter} -180 140 0 0 0.3 0.3 {}
T {drives the tail and
four reset gates} -180 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MCKP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=2 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MCKN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
N 20 -70 20 -560 {lab=VDD}
N 20 -40 60 -40 {lab=VDD}
N 60 -40 60 -90 {lab=VDD}
N 60 -90 20 -90 {lab=VDD}
N 20 130 20 260 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 60 100 60 150 {lab=VSS}
N 60 150 20 150 {lab=VSS}
N -700 30 -40 30 {lab=CLK}
N -20 -40 -40 -40 {lab=CLK}
N -40 -40 -40 30 {lab=CLK}
N -40 30 -40 100 {lab=CLK}
N -40 100 -20 100 {lab=CLK}
N 20 -10 20 30 {lab=CLKB}
N 20 30 20 70 {lab=CLKB}
N 20 30 140 30 {lab=CLKB}
C {devices/lab_wire.sym} 90 30 0 0 {name=l1 sig_type=std_logic lab=CLKB}

N 140 -500 140 -440 {lab=CLKB}
N 140 -440 140 -160 {lab=CLKB}
N 140 -160 140 30 {lab=CLKB}
N 140 30 140 60 {lab=CLKB}
N 140 -500 1060 -500 {lab=CLKB}
N 1060 -500 1060 -160 {lab=CLKB}
N 1060 -160 1060 60 {lab=CLKB}

T {input balance} -690 -200 0 0 0.3 0.3 {}
T {about 100 kohm, 40 ns with CIN,
so VREF's source cannot drain
the kick while the pair decides} -690 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -490 -240 3 0 {name=RIN model=res_high_po spiceprefix=X mult=1 MF=1 W=0.35 L=100}
N -700 -240 -520 -240 {lab=INN}
N -460 -240 -380 -240 {lab=INNF}
N -380 -240 860 -240 {lab=INNF}
N -490 -220 -490 -100 {lab=VSS}
N -490 -100 -380 -100 {lab=VSS}
C {devices/lab_wire.sym} -300 -240 0 0 {name=l12 sig_type=std_logic lab=INNF}
T {0.4 pF like OUT in a trial, so
the pair's kick is common mode} -355 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -150 0 0 {name=CIN model=cap_mim_m3_1 spiceprefix=X mult=1 MF=1 W=14.14 L=14.14}
N -380 -240 -380 -180 {lab=INNF}
N -380 -120 -380 -100 {lab=VSS}
N -380 -100 -380 260 {lab=VSS}

T {tail} 760 -480 0 0 0.3 0.3 {}
T {on only while CLK is high,
high Vt keeps the idle leakage low} 760 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 -440 0 0 {name=MT nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_hvt W=4 L=0.15}
N 600 -470 600 -560 {lab=VDD}
N 600 -440 640 -440 {lab=VDD}
N 640 -440 640 -560 {lab=VDD}
N 560 -440 140 -440 {lab=CLKB}
N 600 -410 600 -380 {lab=TAIL}
N 420 -380 600 -380 {lab=TAIL}
N 600 -380 780 -380 {lab=TAIL}
N 420 -380 420 -330 {lab=TAIL}
N 780 -380 780 -330 {lab=TAIL}
C {devices/lab_wire.sym} 540 -380 0 0 {name=l2 sig_type=std_logic lab=TAIL}

T {input pair} 200 -425 0 0 0.3 0.3 {}
T {minimum L because |Vth| reaches
1.07 V at L=0.5 at ss_cold, W*L for
3 sigma offset under 30 mV at 11 fF} 200 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MIP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=8 L=0.15}
T {as MIP} 880 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 1 {name=MIN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=8 L=0.15}
N -700 -300 380 -300 {lab=INP}
N 860 -240 860 -300 {lab=INNF}
N 860 -300 820 -300 {lab=INNF}
N 420 -300 480 -300 {lab=VDD}
N 780 -300 720 -300 {lab=VDD}
N 480 -120 480 -300 {lab=VDD}
N 480 -300 480 -560 {lab=VDD}
N 720 -120 720 -300 {lab=VDD}
N 720 -300 720 -560 {lab=VDD}
N 420 -270 420 -220 {lab=DP}
N 420 -220 420 -150 {lab=DP}
N 780 -270 780 -220 {lab=DN}
N 780 -220 780 -150 {lab=DN}
C {devices/lab_wire.sym} 420 -190 3 0 {name=l3 sig_type=std_logic lab=DP}
C {devices/lab_wire.sym} 780 -190 3 1 {name=l4 sig_type=std_logic lab=DN}

T {cross-coupled pairs} 480 180 0 0 0.3 0.3 {}
T {low Vt so regeneration
starts early at ss_cold} 490 -215 0 0 0.2 0.2 {}
T {longer than minimum
for matching} 530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -120 0 0 {name=MLPP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt W=3 L=0.35}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -120 0 1 {name=MLPN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt W=3 L=0.35}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MLNP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=2 L=0.3}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 1 {name=MLNN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=2 L=0.3}
N 420 -120 480 -120 {lab=VDD}
N 780 -120 720 -120 {lab=VDD}
N 420 -90 420 -20 {lab=OM}
N 420 -20 420 70 {lab=OM}
N 780 -90 780 -20 {lab=OP}
N 780 -20 780 70 {lab=OP}
N 420 130 420 260 {lab=VSS}
N 420 100 440 100 {lab=VSS}
N 440 100 440 150 {lab=VSS}
N 440 150 420 150 {lab=VSS}
N 780 130 780 260 {lab=VSS}
N 780 100 760 100 {lab=VSS}
N 760 100 760 150 {lab=VSS}
N 760 150 780 150 {lab=VSS}
N 380 -120 360 -120 {lab=OP}
N 360 -120 360 20 {lab=OP}
N 360 20 360 100 {lab=OP}
N 360 100 380 100 {lab=OP}
N 820 -120 840 -120 {lab=OM}
N 840 -120 840 -60 {lab=OM}
N 840 -60 840 20 {lab=OM}
N 840 20 840 100 {lab=OM}
N 840 100 820 100 {lab=OM}
N 420 -20 560 -20 {lab=OM}
N 560 -20 640 20 {lab=OM}
N 640 20 840 20 {lab=OM}
N 780 -20 640 -20 {lab=OP}
N 640 -20 560 20 {lab=OP}
N 560 20 360 20 {lab=OP}
C {devices/lab_wire.sym} 500 -20 0 0 {name=l5 sig_type=std_logic lab=OM}
C {devices/lab_wire.sym} 720 -20 0 1 {name=l6 sig_type=std_logic lab=OP}

T {reset switches} 150 290 0 0 0.3 0.3 {}
T {clear DP and OM
while CLK is low} 240 -100 0 0 0.2 0.2 {}
T {clear DN and OP
while CLK is low} 850 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MRDP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=MROM nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 1 {name=MRDN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 1 {name=MROP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
N 420 -220 220 -220 {lab=DP}
N 220 -220 220 -190 {lab=DP}
N 180 -160 140 -160 {lab=CLKB}
N 220 -130 220 260 {lab=VSS}
N 220 -160 240 -160 {lab=VSS}
N 240 -160 240 -110 {lab=VSS}
N 240 -110 220 -110 {lab=VSS}
N 420 -20 280 -20 {lab=OM}
N 280 -20 280 30 {lab=OM}
N 240 60 140 60 {lab=CLKB}
N 280 90 280 260 {lab=VSS}
N 280 60 300 60 {lab=VSS}
N 300 60 300 110 {lab=VSS}
N 300 110 280 110 {lab=VSS}
N 780 -220 980 -220 {lab=DN}
N 980 -220 980 -190 {lab=DN}
N 1020 -160 1060 -160 {lab=CLKB}
N 980 -130 980 260 {lab=VSS}
N 980 -160 960 -160 {lab=VSS}
N 960 -160 960 -110 {lab=VSS}
N 960 -110 980 -110 {lab=VSS}
N 780 -20 920 -20 {lab=OP}
N 920 -20 920 30 {lab=OP}
N 960 60 1060 60 {lab=CLKB}
N 920 90 920 260 {lab=VSS}
N 920 60 900 60 {lab=VSS}
N 900 60 900 110 {lab=VSS}
N 900 110 920 110 {lab=VSS}

T {output inverters} 1260 -320 0 0 0.3 0.3 {}
T {small, they isolate OM and OP
from the state of the latch} 1260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MOMP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MOMN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
N 840 -60 1260 -60 {lab=OM}
N 1280 -100 1260 -100 {lab=OM}
N 1260 -100 1260 -60 {lab=OM}
N 1260 -60 1260 60 {lab=OM}
N 1260 60 1280 60 {lab=OM}
N 1320 -130 1320 -560 {lab=VDD}
N 1320 -100 1360 -100 {lab=VDD}
N 1360 -100 1360 -150 {lab=VDD}
N 1360 -150 1320 -150 {lab=VDD}
N 1320 90 1320 260 {lab=VSS}
N 1320 60 1360 60 {lab=VSS}
N 1360 60 1360 110 {lab=VSS}
N 1360 110 1320 110 {lab=VSS}
N 1320 -70 1320 -40 {lab=OMB}
N 1320 -40 1320 30 {lab=OMB}
N 1320 -40 1660 -40 {lab=OMB}
C {devices/lab_wire.sym} 1620 -40 0 1 {name=l7 sig_type=std_logic lab=OMB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MOPP nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MOPN nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
N 920 -20 1460 -20 {lab=OP}
N 1480 -100 1460 -100 {lab=OP}
N 1460 -100 1460 -20 {lab=OP}
N 1460 -20 1460 60 {lab=OP}
N 1460 60 1480 60 {lab=OP}
N 1520 -130 1520 -560 {lab=VDD}
N 1520 -100 1560 -100 {lab=VDD}
N 1560 -100 1560 -150 {lab=VDD}
N 1560 -150 1520 -150 {lab=VDD}
N 1520 90 1520 260 {lab=VSS}
N 1520 60 1560 60 {lab=VSS}
N 1560 60 1560 110 {lab=VSS}
N 1560 110 1520 110 {lab=VSS}
N 1520 -70 1520 0 {lab=OPB}
N 1520 0 1520 30 {lab=OPB}
N 1520 0 1600 0 {lab=OPB}
N 1600 0 1600 40 {lab=OPB}
N 1600 40 2320 40 {lab=OPB}
C {devices/lab_wire.sym} 1580 0 0 1 {name=l8 sig_type=std_logic lab=OPB}

T {NAND latch} 1680 -420 0 0 0.3 0.3 {}
T {high Vt because each PMOS
leaks across VDD while off} 1680 -380 0 0 0.2 0.2 {}
T {series pull-downs} 1815 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -200 0 0 {name=MBP1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_hvt W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 -200 0 0 {name=MBP2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_hvt W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -20 0 0 {name=MBN1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=MBN2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
N 1720 -230 1720 -560 {lab=VDD}
N 1720 -200 1750 -200 {lab=VDD}
N 1750 -200 1750 -250 {lab=VDD}
N 1750 -250 1720 -250 {lab=VDD}
N 1880 -230 1880 -560 {lab=VDD}
N 1880 -200 1910 -200 {lab=VDD}
N 1910 -200 1910 -250 {lab=VDD}
N 1910 -250 1880 -250 {lab=VDD}
N 1720 -170 1720 -140 {lab=QB}
N 1880 -170 1880 -140 {lab=QB}
N 1720 -140 1880 -140 {lab=QB}
N 1880 -140 2020 -140 {lab=QB}
N 2020 -140 2270 -140 {lab=QB}
N 1720 -140 1720 -50 {lab=QB}
N 1720 10 1720 30 {lab=BX}
N 1720 90 1720 110 {lab=BY}
N 1720 170 1720 260 {lab=VSS}
N 1720 -20 1750 -20 {lab=VSS}
N 1750 -20 1750 60 {lab=VSS}
N 1750 60 1750 140 {lab=VSS}
N 1720 60 1750 60 {lab=VSS}
N 1720 140 1750 140 {lab=VSS}
N 1750 140 1750 260 {lab=VSS}
N 1680 -200 1660 -200 {lab=OMB}
N 1660 -200 1660 -40 {lab=OMB}
N 1660 -40 1660 -20 {lab=OMB}
N 1660 -20 1680 -20 {lab=OMB}
C {devices/lab_wire.sym} 1720 25 3 1 {name=l9 sig_type=std_logic lab=BX}
C {devices/lab_wire.sym} 1720 105 3 1 {name=l13 sig_type=std_logic lab=BY}
C {devices/lab_wire.sym} 2240 -140 0 1 {name=l10 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2360 -200 0 0 {name=MQP1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_hvt W=1 L=0.15}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2520 -200 0 0 {name=MQP2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_hvt W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -20 0 0 {name=MQN1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 2360 100 0 0 {name=MQN2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
N 2380 -230 2380 -560 {lab=VDD}
N 2380 -200 2410 -200 {lab=VDD}
N 2410 -200 2410 -250 {lab=VDD}
N 2410 -250 2380 -250 {lab=VDD}
N 2540 -230 2540 -560 {lab=VDD}
N 2540 -200 2570 -200 {lab=VDD}
N 2570 -200 2570 -250 {lab=VDD}
N 2570 -250 2540 -250 {lab=VDD}
N 2380 -170 2380 -140 {lab=Q}
N 2540 -170 2540 -140 {lab=Q}
N 2380 -140 2540 -140 {lab=Q}
N 2540 -140 2620 -140 {lab=Q}
N 2620 -140 2700 -140 {lab=Q}
N 2700 -140 2780 -140 {lab=Q}
N 2380 -140 2380 -50 {lab=Q}
N 2380 10 2380 70 {lab=QX}
N 2380 130 2380 260 {lab=VSS}
N 2380 -20 2410 -20 {lab=VSS}
N 2410 -20 2410 100 {lab=VSS}
N 2380 100 2410 100 {lab=VSS}
N 2410 100 2410 260 {lab=VSS}
N 2340 -200 2320 -200 {lab=OPB}
N 2320 -200 2320 -20 {lab=OPB}
N 2320 -20 2340 -20 {lab=OPB}
N 2320 -20 2320 40 {lab=OPB}
C {devices/lab_wire.sym} 2380 60 3 1 {name=l11 sig_type=std_logic lab=QX}

N 2270 -280 2270 -140 {lab=QB}
N 2270 -140 2270 100 {lab=QB}
N 2270 100 2340 100 {lab=QB}
N 2270 -280 2480 -280 {lab=QB}
N 2480 -280 2480 -200 {lab=QB}
N 2480 -200 2500 -200 {lab=QB}
N 2620 -140 2620 200 {lab=Q}
N 2620 200 1800 200 {lab=Q}
N 1800 200 1640 200 {lab=Q}
N 1640 200 1640 60 {lab=Q}
N 1640 60 1680 60 {lab=Q}
N 1800 200 1800 -200 {lab=Q}
N 1800 -200 1840 -200 {lab=Q}

T {with MBN3, EN low holds
QB high, so the idle state
is unique and Q = NOT OPB:
a CLK pulse still sets Q} 2065 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -200 0 0 {name=MBP3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_hvt W=1 L=0.15}
N 2020 -230 2020 -560 {lab=VDD}
N 2020 -200 2050 -200 {lab=VDD}
N 2050 -200 2050 -250 {lab=VDD}
N 2050 -250 2020 -250 {lab=VDD}
N 2020 -170 2020 -140 {lab=QB}
N 1960 -200 1980 -200 {lab=EN}
N 1960 235 1960 -200 {lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=MBN3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=1 L=0.15}
N 1680 140 1660 140 {lab=EN}
N 1660 140 1660 235 {lab=EN}
N 1660 235 1960 235 {lab=EN}
C {devices/lab_wire.sym} 1850 235 0 0 {name=l14 sig_type=std_logic lab=EN}

T {wire load} 2770 140 0 0 0.3 0.3 {}
T {estimate, Q runs
to the logic} 2770 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 200 0 0 {name=CW1 m=1 value=5f}
N 2700 -140 2700 170 {lab=Q}
N 2700 230 2700 260 {lab=VSS}
