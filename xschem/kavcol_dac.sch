v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} -300 -680 0 0 0.6 0.6 {}
T {A group's units go to LOAD while its input is high and to VSS while it is low, so each unit draws the same current at every code.} -300 -610 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -330 0 0 {name=p3 lab=VBD}
C {devices/iopin.sym} 3400 -150 0 0 {name=p4 lab=LOAD}
C {devices/ipin.sym} -300 100 0 0 {name=p5 lab=D0}
C {devices/ipin.sym} -300 120 0 0 {name=p6 lab=D1}
C {devices/ipin.sym} -300 140 0 0 {name=p7 lab=D2}
C {devices/ipin.sym} -300 160 0 0 {name=p8 lab=D3}
C {devices/ipin.sym} -300 180 0 0 {name=p9 lab=D4}
C {devices/ipin.sym} -300 200 0 0 {name=p10 lab=D5}
C {devices/ipin.sym} -300 220 0 0 {name=p11 lab=HALF}
N -300 -500 3150 -500 {lab=VDD}
N -300 300 3220 300 {lab=VSS}
N -300 -330 3080 -330 {lab=VBD}
N 120 -150 3400 -150 {lab=LOAD}

T {bit 0} 100 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MU0[1:2] W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two half units, W 2.5 L 12
each, so that HALF is
exactly one of them
gm/ID 16 S/A keeps them
saturated down to 0.2 V
W*L 60 um2 a bit for
about 1.1 % matching} 170 -480 0 0 0.2 0.2 {}
N 120 -430 120 -500 {lab=VDD}
N 120 -400 150 -400 {lab=VDD}
N 150 -400 150 -500 {lab=VDD}
N 80 -400 80 -330 {lab=VBD}
N 120 -370 120 -250 {lab=N0}
N 120 -250 120 -230 {lab=N0}
N 120 -250 220 -250 {lab=N0}
N 220 -250 220 -230 {lab=N0}
C {devices/lab_wire.sym} 220 -250 0 0 {name=l1 sig_type=std_logic lab=N0}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MSL0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MSV0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {triode switches W 1 L 0.15,
about 12 mV at 2.3 uA
MSV0 keeps the drain a
threshold above VSS, so the
unit stays saturated} 260 -250 0 0 0.2 0.2 {}
N 120 -170 120 -150 {lab=LOAD}
N 220 -170 220 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {minimum
inverter} 70 -30 0 0 0.2 0.2 {}
N 20 -130 20 -500 {lab=VDD}
N 20 30 20 300 {lab=VSS}
N 20 -70 20 -50 {lab=D0B}
N 20 -50 20 -30 {lab=D0B}
N 20 -50 60 -50 {lab=D0B}
N 60 -50 60 -200 {lab=D0B}
N 60 -200 80 -200 {lab=D0B}
C {devices/lab_wire.sym} 60 -50 0 0 {name=l6 sig_type=std_logic lab=D0B}
N -20 -100 -40 -100 {lab=D0}
N -40 -100 -40 0 {lab=D0}
N -40 0 -20 0 {lab=D0}
N -40 0 -40 100 {lab=D0}
N -300 100 -40 100 {lab=D0}
N -40 100 160 100 {lab=D0}
N 160 100 160 -200 {lab=D0}
N 160 -200 180 -200 {lab=D0}

T {bit 1} 600 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MU1[1:4] W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 half units,
drawn apart for
their own mismatch} 670 -480 0 0 0.2 0.2 {}
N 620 -430 620 -500 {lab=VDD}
N 620 -400 650 -400 {lab=VDD}
N 650 -400 650 -500 {lab=VDD}
N 580 -400 580 -330 {lab=VBD}
N 620 -370 620 -250 {lab=N1}
N 620 -250 620 -230 {lab=N1}
N 620 -250 720 -250 {lab=N1}
N 720 -250 720 -230 {lab=N1}
C {devices/lab_wire.sym} 720 -250 0 0 {name=l11 sig_type=std_logic lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MSL1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MSV1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {switches as bit 0} 760 -250 0 0 0.2 0.2 {}
N 620 -170 620 -150 {lab=LOAD}
N 720 -170 720 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {minimum
inverter} 570 -30 0 0 0.2 0.2 {}
N 520 -130 520 -500 {lab=VDD}
N 520 30 520 300 {lab=VSS}
N 520 -70 520 -50 {lab=D1B}
N 520 -50 520 -30 {lab=D1B}
N 520 -50 560 -50 {lab=D1B}
N 560 -50 560 -200 {lab=D1B}
N 560 -200 580 -200 {lab=D1B}
C {devices/lab_wire.sym} 560 -50 0 0 {name=l16 sig_type=std_logic lab=D1B}
N 480 -100 460 -100 {lab=D1}
N 460 -100 460 0 {lab=D1}
N 460 0 480 0 {lab=D1}
N 460 0 460 120 {lab=D1}
N -300 120 460 120 {lab=D1}
N 460 120 660 120 {lab=D1}
N 660 120 660 -200 {lab=D1}
N 660 -200 680 -200 {lab=D1}

T {bit 2} 1100 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MU2[1:8] W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 half units} 1170 -480 0 0 0.2 0.2 {}
N 1120 -430 1120 -500 {lab=VDD}
N 1120 -400 1150 -400 {lab=VDD}
N 1150 -400 1150 -500 {lab=VDD}
N 1080 -400 1080 -330 {lab=VBD}
N 1120 -370 1120 -250 {lab=N2}
N 1120 -250 1120 -230 {lab=N2}
N 1120 -250 1220 -250 {lab=N2}
N 1220 -250 1220 -230 {lab=N2}
C {devices/lab_wire.sym} 1220 -250 0 0 {name=l21 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MSL2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MSV2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {switches as bit 0} 1260 -250 0 0 0.2 0.2 {}
N 1120 -170 1120 -150 {lab=LOAD}
N 1220 -170 1220 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {minimum
inverter} 1070 -30 0 0 0.2 0.2 {}
N 1020 -130 1020 -500 {lab=VDD}
N 1020 30 1020 300 {lab=VSS}
N 1020 -70 1020 -50 {lab=D2B}
N 1020 -50 1020 -30 {lab=D2B}
N 1020 -50 1060 -50 {lab=D2B}
N 1060 -50 1060 -200 {lab=D2B}
N 1060 -200 1080 -200 {lab=D2B}
C {devices/lab_wire.sym} 1060 -50 0 0 {name=l26 sig_type=std_logic lab=D2B}
N 980 -100 960 -100 {lab=D2}
N 960 -100 960 0 {lab=D2}
N 960 0 980 0 {lab=D2}
N 960 0 960 140 {lab=D2}
N -300 140 960 140 {lab=D2}
N 960 140 1160 140 {lab=D2}
N 1160 140 1160 -200 {lab=D2}
N 1160 -200 1180 -200 {lab=D2}

T {bit 3} 1600 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MU3[1:16] W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 half units} 1670 -480 0 0 0.2 0.2 {}
N 1620 -430 1620 -500 {lab=VDD}
N 1620 -400 1650 -400 {lab=VDD}
N 1650 -400 1650 -500 {lab=VDD}
N 1580 -400 1580 -330 {lab=VBD}
N 1620 -370 1620 -250 {lab=N3}
N 1620 -250 1620 -230 {lab=N3}
N 1620 -250 1720 -250 {lab=N3}
N 1720 -250 1720 -230 {lab=N3}
C {devices/lab_wire.sym} 1720 -250 0 0 {name=l31 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MSL3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MSV3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {switches as bit 0} 1760 -250 0 0 0.2 0.2 {}
N 1620 -170 1620 -150 {lab=LOAD}
N 1720 -170 1720 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {minimum
inverter} 1570 -30 0 0 0.2 0.2 {}
N 1520 -130 1520 -500 {lab=VDD}
N 1520 30 1520 300 {lab=VSS}
N 1520 -70 1520 -50 {lab=D3B}
N 1520 -50 1520 -30 {lab=D3B}
N 1520 -50 1560 -50 {lab=D3B}
N 1560 -50 1560 -200 {lab=D3B}
N 1560 -200 1580 -200 {lab=D3B}
C {devices/lab_wire.sym} 1560 -50 0 0 {name=l36 sig_type=std_logic lab=D3B}
N 1480 -100 1460 -100 {lab=D3}
N 1460 -100 1460 0 {lab=D3}
N 1460 0 1480 0 {lab=D3}
N 1460 0 1460 160 {lab=D3}
N -300 160 1460 160 {lab=D3}
N 1460 160 1660 160 {lab=D3}
N 1660 160 1660 -200 {lab=D3}
N 1660 -200 1680 -200 {lab=D3}

T {bit 4} 2100 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MU4[1:32] W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {32 half units} 2170 -480 0 0 0.2 0.2 {}
N 2120 -430 2120 -500 {lab=VDD}
N 2120 -400 2150 -400 {lab=VDD}
N 2150 -400 2150 -500 {lab=VDD}
N 2080 -400 2080 -330 {lab=VBD}
N 2120 -370 2120 -250 {lab=N4}
N 2120 -250 2120 -230 {lab=N4}
N 2120 -250 2220 -250 {lab=N4}
N 2220 -250 2220 -230 {lab=N4}
C {devices/lab_wire.sym} 2220 -250 0 0 {name=l41 sig_type=std_logic lab=N4}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MSL4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MSV4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {switches as bit 0} 2260 -250 0 0 0.2 0.2 {}
N 2120 -170 2120 -150 {lab=LOAD}
N 2220 -170 2220 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MIP4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {minimum
inverter} 2070 -30 0 0 0.2 0.2 {}
N 2020 -130 2020 -500 {lab=VDD}
N 2020 30 2020 300 {lab=VSS}
N 2020 -70 2020 -50 {lab=D4B}
N 2020 -50 2020 -30 {lab=D4B}
N 2020 -50 2060 -50 {lab=D4B}
N 2060 -50 2060 -200 {lab=D4B}
N 2060 -200 2080 -200 {lab=D4B}
C {devices/lab_wire.sym} 2060 -50 0 0 {name=l46 sig_type=std_logic lab=D4B}
N 1980 -100 1960 -100 {lab=D4}
N 1960 -100 1960 0 {lab=D4}
N 1960 0 1980 0 {lab=D4}
N 1960 0 1960 180 {lab=D4}
N -300 180 1960 180 {lab=D4}
N 1960 180 2160 180 {lab=D4}
N 2160 180 2160 -200 {lab=D4}
N 2160 -200 2180 -200 {lab=D4}

T {bit 5} 2600 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MU5[1:64] W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {64 half units} 2670 -480 0 0 0.2 0.2 {}
N 2620 -430 2620 -500 {lab=VDD}
N 2620 -400 2650 -400 {lab=VDD}
N 2650 -400 2650 -500 {lab=VDD}
N 2580 -400 2580 -330 {lab=VBD}
N 2620 -370 2620 -250 {lab=N5}
N 2620 -250 2620 -230 {lab=N5}
N 2620 -250 2720 -250 {lab=N5}
N 2720 -250 2720 -230 {lab=N5}
C {devices/lab_wire.sym} 2720 -250 0 0 {name=l51 sig_type=std_logic lab=N5}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MSL5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MSV5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {switches as bit 0,
2.3 uA through MSL5} 2760 -250 0 0 0.2 0.2 {}
N 2620 -170 2620 -150 {lab=LOAD}
N 2720 -170 2720 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=MIP5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {minimum
inverter} 2570 -30 0 0 0.2 0.2 {}
N 2520 -130 2520 -500 {lab=VDD}
N 2520 30 2520 300 {lab=VSS}
N 2520 -70 2520 -50 {lab=D5B}
N 2520 -50 2520 -30 {lab=D5B}
N 2520 -50 2560 -50 {lab=D5B}
N 2560 -50 2560 -200 {lab=D5B}
N 2560 -200 2580 -200 {lab=D5B}
C {devices/lab_wire.sym} 2560 -50 0 0 {name=l56 sig_type=std_logic lab=D5B}
N 2480 -100 2460 -100 {lab=D5}
N 2460 -100 2460 0 {lab=D5}
N 2460 0 2480 0 {lab=D5}
N 2460 0 2460 200 {lab=D5}
N -300 200 2460 200 {lab=D5}
N 2460 200 2660 200 {lab=D5}
N 2660 200 2660 -200 {lab=D5}
N 2660 -200 2680 -200 {lab=D5}

T {half unit} 3100 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=MUH W=2.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one half unit as MU0's,
so exactly half an LSB} 3170 -480 0 0 0.2 0.2 {}
N 3120 -430 3120 -500 {lab=VDD}
N 3120 -400 3150 -400 {lab=VDD}
N 3150 -400 3150 -500 {lab=VDD}
N 3080 -400 3080 -330 {lab=VBD}
N 3120 -370 3120 -250 {lab=NH}
N 3120 -250 3120 -230 {lab=NH}
N 3120 -250 3220 -250 {lab=NH}
N 3220 -250 3220 -230 {lab=NH}
C {devices/lab_wire.sym} 3220 -250 0 0 {name=l62 sig_type=std_logic lab=NH}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=MSLH W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MSVH W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {switches as bit 0} 3260 -250 0 0 0.2 0.2 {}
N 3120 -170 3120 -150 {lab=LOAD}
N 3220 -170 3220 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=MIPH W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MINH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {minimum
inverter} 3070 -30 0 0 0.2 0.2 {}
N 3020 -130 3020 -500 {lab=VDD}
N 3020 30 3020 300 {lab=VSS}
N 3020 -70 3020 -50 {lab=HALFB}
N 3020 -50 3020 -30 {lab=HALFB}
N 3020 -50 3060 -50 {lab=HALFB}
N 3060 -50 3060 -200 {lab=HALFB}
N 3060 -200 3080 -200 {lab=HALFB}
C {devices/lab_wire.sym} 3060 -50 0 0 {name=l67 sig_type=std_logic lab=HALFB}
N 2980 -100 2960 -100 {lab=HALF}
N 2960 -100 2960 0 {lab=HALF}
N 2960 0 2980 0 {lab=HALF}
N 2960 0 2960 220 {lab=HALF}
N -300 220 2960 220 {lab=HALF}
N 2960 220 3160 220 {lab=HALF}
N 3160 220 3160 -200 {lab=HALF}
N 3160 -200 3180 -200 {lab=HALF}
