v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -40 -140 -40 -120 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDH dir=inout}
T {VDDH} -35 -115 0 0 0.15 0.15 {}
L 4 40 -140 40 -120 {}
B 5 37.5 -142.5 42.5 -137.5 {name=VDDL dir=inout}
T {VDDL} 45 -115 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 100 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
T {INP} -95 -85 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
T {INN} -95 -45 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=REFP dir=in}
T {REFP} -95 -5 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=REFN dir=in}
T {REFN} -95 35 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CKH dir=in}
T {CKH} -95 75 0 0 0.15 0.15 {}
L 4 -40 140 -40 120 {}
B 5 -42.5 137.5 -37.5 142.5 {name=IBIAS dir=in}
T {IBIAS} -35 100 0 0 0.15 0.15 {}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=out}
T {OUT} 60 -45 0 0 0.15 0.15 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTB dir=out}
T {OUTB} 55 35 0 0 0.15 0.15 {}
L 4 40 140 40 120 {}
B 5 37.5 137.5 42.5 142.5 {name=E1 dir=inout}
T {E1} 45 100 0 0 0.15 0.15 {}
L 4 80 140 80 120 {}
B 5 77.5 137.5 82.5 142.5 {name=E2 dir=inout}
T {E2} 65 100 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -95 -145 0 0 0.2 0.2 {}
