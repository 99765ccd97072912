v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 7 100 0 80 0 {}
T {VDD} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 7 100 20 80 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=G dir=inout}
L 7 100 40 80 40 {}
T {G} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=OUT dir=inout}
L 7 100 60 80 60 {}
T {OUT} 75 54 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
L 7 -100 0 -80 0 {}
T {VREF} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RST dir=in}
L 7 -100 20 -80 20 {}
T {RST} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CAL dir=in}
L 7 -100 40 -80 40 {}
T {CAL} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SHR dir=in}
L 7 -100 60 -80 60 {}
T {SHR} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SHS dir=in}
L 7 -100 80 -80 80 {}
T {SHS} -75 74 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=HR dir=out}
L 7 100 80 80 80 {}
T {HR} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=HS dir=out}
L 7 100 100 80 100 {}
T {HS} 75 94 0 1 0.15 0.15 {}
