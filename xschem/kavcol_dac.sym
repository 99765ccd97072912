v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 90 105 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 -120 0 -100 {}
T {VDD} 4 -96 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 7 0 120 0 100 {}
T {VSS} 4 84 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VBD dir=in}
L 7 -100 -80 -80 -80 {}
T {VBD} -75 -86 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=LOAD dir=inout}
L 7 100 0 80 0 {}
T {LOAD} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D0 dir=in}
L 7 -100 -40 -80 -40 {}
T {D0} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D1 dir=in}
L 7 -100 -20 -80 -20 {}
T {D1} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D2 dir=in}
L 7 -100 0 -80 0 {}
T {D2} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D3 dir=in}
L 7 -100 20 -80 20 {}
T {D3} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D4 dir=in}
L 7 -100 40 -80 40 {}
T {D4} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D5 dir=in}
L 7 -100 60 -80 60 {}
T {D5} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=HALF dir=in}
L 7 -100 80 -80 80 {}
T {HALF} -75 74 0 0 0.15 0.15 {}
