# Gate list of the 4:1 output mux (issue 8, seed paper section 3.3): four 4-bit channel words
# W<k>_<b> (channel k = 0..3, bit b = 0..3) onto one 4-bit output O0..O3 in channel order, with
# the one-hot selects SEL0..SEL3 of the timing block (SELk high during channel k's 200 ps slot).
# Per bit, two stages: x01 = !(SEL0.W0_b + SEL1.W1_b), x23 = !(SEL2.W2_b + SEL3.W3_b) (aoi22),
# Ob = !(x01 . x23) (nand2) = OR over k of SELk . Wk_b. (A four-stage NAND-NAND-NOR-INV mux was
# 250 ps slow at ss: the latency spread over corners must fit in the 200 ps slot.)
# Each SEL line drives 4 aoi22 inputs (one per bit).
# Ports: VDD SEL0..SEL3 W0_0..W0_3 W1_0 .. W3_3 O0..O3 VSS
set mux_ports {VDD SEL0 SEL1 SEL2 SEL3}
foreach k {0 1 2 3} { foreach b {0 1 2 3} { lappend mux_ports W${k}_$b } }
lappend mux_ports O0 O1 O2 O3 VSS
set mux_insts {}
foreach b {0 1 2 3} {
    lappend mux_insts [list aoi22 x${b}01 [list a SEL0 b W0_$b c SEL1 d W1_$b y x${b}01] {wn 3.0 wp 6.0}]
    lappend mux_insts [list aoi22 x${b}23 [list a SEL2 b W2_$b c SEL3 d W3_$b y x${b}23] {wn 3.0 wp 6.0}]
    lappend mux_insts [list nand2 ob$b [list a x${b}01 b x${b}23 y O$b] {wn 4.0 wp 4.0}]
}
