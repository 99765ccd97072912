v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -20 -30 20 -30 {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 30 20 30 {}
L 4 0 -30 0 -50 {}
L 4 0 30 0 50 {}
T {@symname} 0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 7 0 120 0 100 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=G dir=inout}
L 7 -120 -60 -100 -60 {}
T {G} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUT dir=inout}
L 7 -120 -40 -100 -40 {}
T {OUT} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VREF dir=in}
L 7 -120 -20 -100 -20 {}
T {VREF} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RST dir=in}
L 7 -120 0 -100 0 {}
T {RST} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CAL dir=in}
L 7 -120 20 -100 20 {}
T {CAL} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SHR dir=in}
L 7 -120 40 -100 40 {}
T {SHR} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SHS dir=in}
L 7 -120 60 -100 60 {}
T {SHS} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=HR dir=out}
L 7 120 -20 100 -20 {}
T {HR} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=HS dir=out}
L 7 120 20 100 20 {}
T {HS} 95 14 0 1 0.15 0.15 {}
