# Comparator slice: wiring capacitance of the extracted middle slice

<!-- written by cells/comparator/bench/wiring.tcl from comparator_stack3_c.spice; do not edit -->
Magic C extraction of the three-slice stack (the middle slice, its neighbours' coupling
included); wiring only (junction and gate capacitance are in the device models). fF.

| net | total | to supplies | to its pair | to CKH | largest couplings |
|---|---:|---:|---:|---:|---|
| PP | 16.40 | 5.40 | 3.17 | 0.06 | VSS 5.38, PN 3.17, E2 1.70, E1 1.15, INN 0.96 |
| PN | 17.67 | 5.88 | 3.17 | 0.09 | VSS 5.85, PP 3.17, E2 2.35, REFN 1.63, E1 1.45 |
| ON | 6.63 | 2.18 | 2.74 | 0.46 | OP 2.74, VDDH 1.22, VSS 0.93, X 0.48, CKH 0.46 |
| OP | 6.79 | 2.12 | 2.74 | 0.48 | ON 2.74, VDDH 1.20, VSS 0.73, R 0.52, Y 0.49 |
| X | 2.91 | 0.77 | 0.65 | 0.14 | Y 0.65, T 0.50, ON 0.48, VDDH 0.43, VSS 0.33 |
| Y | 2.91 | 0.76 | 0.65 | 0.15 | X 0.65, T 0.50, OP 0.49, VDDH 0.43, VSS 0.33 |
| T | 3.09 | 1.44 | - | 0.15 | VSS 1.44, Y 0.50, X 0.50, PN 0.24, PP 0.24 |
| S | 6.33 | 2.22 | 2.94 | 0.02 | R 2.94, VSS 1.38, VDDL 0.52, ON 0.45, VDDH 0.32 |
| R | 6.55 | 2.13 | 2.94 | 0.0 | S 2.94, VSS 1.27, VDDL 0.65, OUTB 0.55, OP 0.52 |
| CKH | 12.34 | 10.56 | - | - | (strap shared by 3 slices; per slice: total / 3) VSS 16.95, VDDH 14.74, OP_2 0.49, OP_0 0.48, OP 0.48 |

| pair | total difference | clock coupling difference |
|---|---:|---:|
| PP / PN | -1.28 | -0.03 |
| ON / OP | -0.16 | -0.02 |
| X / Y | -0.00 | -0.01 |
| S / R | -0.21 | 0.02 |
