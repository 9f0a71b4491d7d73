v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
T {IN} -55 -25 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT1 dir=inout}
T {OUT1} 55 -25 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {VSS} 55 15 0 1 0.15 0.15 {}
T {@symname} -40 -85 0 0 0.2 0.2 {}
T {@name} -55 65 0 0 0.2 0.2 {}
