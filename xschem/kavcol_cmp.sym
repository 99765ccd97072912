v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -80 40 -60 50 {}
L 4 -60 50 -80 60 {}
T {@symname} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -105 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -40 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 100 0 40 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 7 -100 -40 -80 -40 {}
T {+} -75 -48 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 7 -100 0 -80 0 {}
T {-} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLK dir=in}
L 7 -100 50 -80 50 {}
T {CLK} -104 54 0 1 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=EN dir=in}
L 7 -100 70 -80 70 {}
T {EN} -104 74 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
L 7 100 0 80 0 {}
T {Q} 95 -16 0 1 0.15 0.15 {}
