v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -20 -10 -20 10 {}
L 4 -14 -10 -14 10 {}
L 4 14 -10 14 10 {}
L 4 20 -10 20 10 {}
L 4 -40 0 -20 0 {}
L 4 -14 0 14 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PIX dir=inout}
L 7 -80 0 -60 0 {}
T {PIX} -55 -6 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=G dir=inout}
L 7 0 -60 0 -40 {}
T {G} 4 -36 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
L 7 80 0 60 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 7 0 60 0 40 {}
T {VSS} 4 26 0 0 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
