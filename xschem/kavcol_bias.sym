v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -80 -112 0 0 0.2 0.2 {}
T {@name} -80 86 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 0 -76 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 80 0 100 {}
T {VSS} 0 64 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=inout}
L 7 -100 0 -80 0 {}
T {IBIAS} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VBP dir=out}
L 7 80 -60 100 -60 {}
T {VBP} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBPC dir=out}
L 7 80 -20 100 -20 {}
T {VBPC} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VBNC dir=out}
L 7 80 20 100 20 {}
T {VBNC} 75 14 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VBD dir=out}
L 7 80 60 100 60 {}
T {VBD} 75 54 0 1 0.15 0.15 {}
