# Gate list of the 4:1 output mux (issue 8, seed paper section 3.3): four 4-bit channel words
# W<k>_<b> (channel k = 0..3, bit b = 0..3) onto one 4-bit output O0..O3 in channel order, with
# the one-hot selects SEL0..SEL3 of the timing block (SELk high during channel k's 200 ps slot).
# Per bit: a_k = !(SELk . Wk_b) (nand2), x01 = !(a0 . a1), x23 = !(a2 . a3) (nand2),
# no = !(x01 + x23) (nor2), Ob = !no (output inverter): Ob = OR over k of SELk . Wk_b.
# Each SEL line drives 4 nand2 inputs (one per bit).
# Ports: VDD SEL0..SEL3 W0_0..W0_3 W1_0 .. W3_3 O0..O3 VSS
set mux_ports {VDD SEL0 SEL1 SEL2 SEL3}
foreach k {0 1 2 3} { foreach b {0 1 2 3} { lappend mux_ports W${k}_$b } }
lappend mux_ports O0 O1 O2 O3 VSS
set mux_insts {}
foreach b {0 1 2 3} {
    foreach k {0 1 2 3} {
        lappend mux_insts [list nand2 a${b}$k [list a SEL$k b W${k}_$b y a${b}_$k] {wn 1.0 wp 1.0}]
    }
    lappend mux_insts [list nand2 x${b}01 [list a a${b}_0 b a${b}_1 y x${b}01] {wn 1.2 wp 1.2}]
    lappend mux_insts [list nand2 x${b}23 [list a a${b}_2 b a${b}_3 y x${b}23] {wn 1.2 wp 1.2}]
    lappend mux_insts [list nor2 o$b [list a x${b}01 b x${b}23 y no$b] {wn 0.8 wp 2.4}]
    lappend mux_insts [list inv ob$b [list a no$b y O$b] {wn 1.2 wp 2.4}]
}
