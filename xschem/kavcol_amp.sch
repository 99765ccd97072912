v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column amplifier} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -320 0 0 {name=p1 lab=VDD}
N -200 -320 60 -320 {lab=VDD}
C {devices/iopin.sym} -200 320 0 0 {name=p2 lab=VSS}
N -200 320 60 320 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M3[1:8] nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=4 L=4}
N 20 -320 20 -270 {lab=VDD}
N 20 -240 60 -240 {lab=VDD}
N 60 -320 60 -240 {lab=VDD}
C {devices/ipin.sym} -200 -240 0 0 {name=p6 lab=VBP}
N -200 -240 -20 -240 {lab=VBP}
T {load current source, eight units of the 1:8 bias mirror} 100 -290 0 0 0.25 0.25 {}
T {1 uA each at 11 S/A, largest K within 16 um2 per unit,} 100 -262 0 0 0.2 0.2 {}
T {long for output resistance} 100 -242 0 0 0.2 0.2 {}
N 20 -210 20 -180 {lab=LOAD}
N 20 -180 20 -150 {lab=LOAD}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=LOAD}
N -200 -180 20 -180 {lab=LOAD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8 W=24 L=0.5}
N 20 -120 60 -120 {lab=VDD}
N 60 -240 60 -120 {lab=VDD}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=VBPC}
N -200 -120 -20 -120 {lab=VBPC}
T {load cascode} 100 -150 0 0 0.25 0.25 {}
T {gm/ID 15.5 S/A at tt and 14 at the hot corners,} 100 -122 0 0 0.2 0.2 {}
T {so M3 and M4 fit under the swing} 100 -102 0 0 0.2 0.2 {}
N 20 -90 20 0 {lab=OUT}
N 20 0 20 90 {lab=OUT}
C {devices/opin.sym} 220 0 0 0 {name=p4 lab=OUT}
N 20 0 220 0 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=10 L=0.5}
N 20 120 60 120 {lab=VSS}
N 60 120 60 240 {lab=VSS}
C {devices/ipin.sym} -200 120 0 0 {name=p8 lab=VBNC}
N -200 120 -20 120 {lab=VBNC}
T {input cascode} 100 90 0 0 0.25 0.25 {}
T {gm/ID near 20 S/A keeps its saturation voltage} 100 118 0 0 0.2 0.2 {}
T {under 0.1 V at the bottom of the swing} 100 138 0 0 0.2 0.2 {}
N 20 150 20 210 {lab=X}
C {devices/lab_wire.sym} 20 180 3 0 {name=l1 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8 W=20 L=1}
N 20 240 60 240 {lab=VSS}
N 60 240 60 320 {lab=VSS}
N 20 270 20 320 {lab=VSS}
C {devices/ipin.sym} -200 240 0 0 {name=p3 lab=G}
N -200 240 -20 240 {lab=G}
T {input device} 100 210 0 0 0.25 0.25 {}
T {gm/ID 19 S/A at 10.2 uA for gm1 near 200 uS,} 100 238 0 0 0.2 0.2 {}
T {W*L 20 um2 for flicker, about 0.1 pF on G} 100 258 0 0 0.2 0.2 {}
