v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -60 20 -60 60 {}
L 4 -60 40 -30 40 {}
L 4 -30 20 -30 60 {}
L 4 -30 20 -10 -10 {}
L 4 -30 60 -10 90 {}
L 4 -10 -10 -10 -30 {}
T {@symname} 0 -105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 100 0 80 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=G dir=in}
L 7 -120 60 -100 60 {}
T {G} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 7 120 0 100 0 {}
T {OUT} 95 -6 0 1 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LOAD dir=inout}
L 7 -120 -40 -100 -40 {}
T {LOAD} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBP dir=in}
L 7 -120 -60 -100 -60 {}
T {VBP} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBPC dir=in}
L 7 -120 -20 -100 -20 {}
T {VBPC} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBNC dir=in}
L 7 -120 20 -100 20 {}
T {VBNC} -95 14 0 0 0.15 0.15 {}
