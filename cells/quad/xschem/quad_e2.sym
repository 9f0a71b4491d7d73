v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=CA dir=inout}
T {CA} -55 -55 0 0 0.15 0.15 {}
L 4 40 -80 40 -60 {}
B 5 37.5 -82.5 42.5 -77.5 {name=CB dir=inout}
T {CB} 25 -55 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BA dir=in}
T {BA} -75 -5 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=BB dir=in}
T {BB} 55 -5 0 0 0.15 0.15 {}
L 4 -40 80 -40 60 {}
B 5 -42.5 77.5 -37.5 82.5 {name=E dir=inout}
T {E} -50 40 0 0 0.15 0.15 {}
L 4 40 80 40 60 {}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {VSS} 25 40 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -75 -85 0 0 0.2 0.2 {}
T {2+2 npn13G2 common centroid} -60 5 0 0 0.12 0.12 {}
