v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain capacitors} -400 -260 0 0 0.5 0.5 {}
T {CIN: four 0.5 pF units in parallel make Cin = 2 pF,
unit (W + 0.15)^2 x 2 fF/um2 at W = L = 15.66} -330 50 0 0 0.2 0.2 {}
T {CF: one unit, so the gain is -Cin/Cf = -4,
drawn at the centre of the 3 x 3 array} 110 50 0 0 0.2 0.2 {}
T {CD: the same unit at the array's corners, so that
every active unit sees the same neighbours} 90 180 0 0 0.2 0.2 {}
N -400 0 -230 0 {lab=PIX}
N -170 0 0 0 {lab=G}
N 0 0 170 0 {lab=G}
N 0 -140 0 0 {lab=G}
N 230 0 400 0 {lab=OUT}
N 0 170 60 170 {lab=VSS}
N 60 170 60 260 {lab=VSS}
N 0 230 0 260 {lab=VSS}
N 0 260 60 260 {lab=VSS}
N -400 260 0 260 {lab=VSS}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=PIX}
C {devices/iopin.sym} 0 -140 3 0 {name=p2 lab=G}
C {devices/iopin.sym} 400 0 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 260 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 1 0 {name=CIN[1:4] model=cap_mim_m3_1 spiceprefix=X W=15.66 L=15.66 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 3 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W=15.66 L=15.66 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CD[1:4] model=cap_mim_m3_1 spiceprefix=X W=15.66 L=15.66 MF=1}
