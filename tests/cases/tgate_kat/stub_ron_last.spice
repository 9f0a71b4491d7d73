* tgate_m stub for the bench's Ron decks (tests/tgate_kat.test): a resistor between IN and OUT whose
* value is a planted function of V(IN): 130 ohm at 0.8 V, 110 at 0.9 V, 90 at 1.1 V (100 ohm at 1.0 V between them), its largest
* in 0.8..1.2 V 250 ohm at 1.15 V (the worst last), 120 at 1.2 V, and 500 ohm outside 0.8..1.2 V (a wrong
* window would find it). Answers: ron_1v0 100, ron_max 250. A dummy switch line (XDUM) for the
* bench's no-dummy copy and an off nmos on VSS (a device the bench counts).
.subckt tgate_m IN OUT CLK CLKB VDD VSS
BR IN OUT I = V(IN,OUT) / pwl(V(IN), 0, 500, 0.79, 500, 0.8, 130, 0.9, 110, 1.1, 90, 1.15, 250, 1.2, 120, 1.21, 500, 2, 500)
XDUM OUT CLKB OUT VSS stubdum
XOFF VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt stubdum d g s b
RD d b 1e12
.ends
