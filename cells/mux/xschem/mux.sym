v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 540 {}
L 4 60 540 -60 540 {}
L 4 -60 540 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SEL0 dir=inout}
T {SEL0} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SEL1 dir=inout}
T {SEL1} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SEL2 dir=inout}
T {SEL2} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SEL3 dir=inout}
T {SEL3} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=W0_0 dir=inout}
T {W0_0} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=W0_1 dir=inout}
T {W0_1} -55 115 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=W0_2 dir=inout}
T {W0_2} -55 135 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=W0_3 dir=inout}
T {W0_3} -55 155 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=W1_0 dir=inout}
T {W1_0} -55 175 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=W1_1 dir=inout}
T {W1_1} -55 195 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=W1_2 dir=inout}
T {W1_2} -55 215 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=W1_3 dir=inout}
T {W1_3} -55 235 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=W2_0 dir=inout}
T {W2_0} -55 255 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=W2_1 dir=inout}
T {W2_1} -55 275 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=W2_2 dir=inout}
T {W2_2} -55 295 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=W2_3 dir=inout}
T {W2_3} -55 315 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=W3_0 dir=inout}
T {W3_0} -55 335 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=W3_1 dir=inout}
T {W3_1} -55 355 0 0 0.15 0.15 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=W3_2 dir=inout}
T {W3_2} -55 375 0 0 0.15 0.15 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=W3_3 dir=inout}
T {W3_3} -55 395 0 0 0.15 0.15 {}
L 4 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=O0 dir=inout}
T {O0} -55 415 0 0 0.15 0.15 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=O1 dir=inout}
T {O1} -55 435 0 0 0.15 0.15 {}
L 4 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=O2 dir=inout}
T {O2} -55 455 0 0 0.15 0.15 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=O3 dir=inout}
T {O3} -55 475 0 0 0.15 0.15 {}
L 4 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=VSS dir=inout}
T {VSS} -55 495 0 0 0.15 0.15 {}
T {@symname} -20 510 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
