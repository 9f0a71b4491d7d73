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
L 4 0 -80 0 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -55 -55 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {OUT} 30 -5 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
