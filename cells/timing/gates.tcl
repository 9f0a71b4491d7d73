# Gate list of the timing block (issue 8): counter, 2-to-4 pulse decoder with non-overlap, drivers
# for the four sampling switches, and the one-hot mux selects.
#
# Clock: a complementary pair CLK/CLKB at 2.5 GHz, both edges used (DDR): 5 GS/s aggregate,
# 1.25 GS/s per channel, one 200 ps slot per half clock period. Why not a 5 GHz master clock: at
# speed_worst (ss, 85 C, 1.08 V) an sg13_lv FO4 delay is 71 ps (27 C tt: 43 ps), so a 200 ps
# period is 2.8 FO4; a static master-slave ring of our gates was measured to need 300 ps at
# speed_worst (the static 5 GHz counter works at tt/ff only). With DDR the only loop (the toggle
# flip-flop) has 400 ps. The 2-bit JK ring counter of the seed paper becomes the toggle JK
# flip-flop plus the two latch pairs below (same four states, each lasting one half period).
#
# Counter ("JK ring"): ffa is a toggle flip-flop (a JK flip-flop with J = K = 1, drawn as
# lib/matchgrid/logic.tcl's tff: C2MOS master and slave, three gates in the loop) on CLK rising:
# A = qa, !A = na. Its clock-to-q is too close to the 200 ps half period at ss to gate a slot
# directly, so latches re-time it, each a TG, an inverter and a C2MOS keeper, in complementary
# pairs so that both polarities come out of one inverter: l1/l2 (transparent while CLK is low,
# from A and !A) give nbx = !B and bx = B, which change after CLK falls; l3/l4 (transparent
# while CLK is high, from !B and B) give cx = C = B and ncx = !C, changing after CLK rises. So B
# is stable over every CLK-high half and C over every CLK-low half, as long as A arrives at the
# l1/l2 latches early enough (this is what fails at VDDL = 1.08 V and at ss, see the datasheet).
# Slots (one-hot, 200 ps each):
#   s0 = CLK.!B   s1 = CLKB.!C   s2 = CLK.B   s3 = CLKB.C      -> always in the order 0 1 2 3.
# Every slot edge is a clock edge; B and C only gate (they change in the other half period).
# Each slot is made twice, as s = NOR (active high) and ns = NAND of the complementary inputs
# (active low), so P = s through 2 inverters and PB = ns through 2 inverters have the same
# structure and delay (no n/p gate skew from an odd inverter).
# Non-overlap: a slot starts through a series stack (NOR: 2 PMOS, NAND: 2 NMOS) and ends through
# a single device, so it starts late and ends early: that edge asymmetry is the gap. (An explicit
# s.delay(s) stage cost 70 ps of the 200 ps at tt: FO4 is 43 ps.)
# SEL0..3: !ns through one inverter (one-hot, for the output mux).
# Ports: VDD CLK CLKB P0..P3 PB0..PB3 SEL0..SEL3 VSS
set timing_ports {VDD CLK CLKB P0 P1 P2 P3 PB0 PB1 PB2 PB3 SEL0 SEL1 SEL2 SEL3 VSS}
set timing_insts {
    {inv  ck   {a CLKB y ck_i}  {wn 3.0 wp 6.0 nf 2}}
    {inv  ckb  {a CLK y ckb_i}  {wn 3.0 wp 6.0 nf 2}}
    {inv  kd   {a CLKB y kd}    {wn 2.4 wp 4.8 nf 2}}
    {inv  kbd  {a CLK y kbd}    {wn 2.4 wp 4.8 nf 2}}
    {tff  ffa  {clk ck_i clkb ckb_i q qa qn sa}}
    {inv  na   {a qa y na}      {wn 1.2 wp 2.4}}
        {tgate l1t {a qa y l1 en CLKB enb CLK}  {wn 1.5 wp 3.0}}
    {inv  l1i  {a l1 y nbx}                   {wn 2.0 wp 4.0}}
    {c2inv l1k {a nbx y l1 en CLK enb CLKB} {wn 0.5 wp 0.5}}
    {tgate l2t {a na y l2 en CLKB enb CLK}  {wn 1.5 wp 3.0}}
    {inv  l2i  {a l2 y bx}                    {wn 2.0 wp 4.0}}
    {c2inv l2k {a bx y l2 en CLK enb CLKB}  {wn 0.5 wp 0.5}}
    {tgate l3t {a nbx y l3 en CLK enb CLKB} {wn 1.5 wp 3.0}}
    {inv  l3i  {a l3 y cx}                    {wn 2.0 wp 4.0}}
    {c2inv l3k {a cx y l3 en CLKB enb CLK}  {wn 0.5 wp 0.5}}
    {tgate l4t {a bx y l4 en CLK enb CLKB}  {wn 1.5 wp 3.0}}
    {inv  l4i  {a l4 y ncx}                   {wn 2.0 wp 4.0}}
    {c2inv l4k {a ncx y l4 en CLKB enb CLK} {wn 0.5 wp 0.5}}
}
set timing_slot {
    0 {{nor2 s0 {a kbd b bx y s0}} {nand2 ns0 {a kd b nbx y ns0}}}
    1 {{nor2 s1 {a kd b cx y s1}} {nand2 ns1 {a kbd b ncx y ns1}}}
    2 {{nor2 s2 {a kbd b nbx y s2}} {nand2 ns2 {a kd b bx y ns2}}}
    3 {{nor2 s3 {a kd b ncx y s3}} {nand2 ns3 {a kbd b cx y ns3}}}
}
foreach k {0 1 2 3} {
    lassign [dict get $timing_slot $k] nr nd
    lappend timing_insts \
        [concat $nr {{wn 3.6 wp 7.2}}] \
        [concat $nd {{wn 3.2 wp 7.2}}] \
        [list inv  p${k}a [list a s$k y p${k}a] {wn 2.6 wp 5.2}] \
        [list inv  p${k}b [list a p${k}a y P$k] {wn 3.2 wp 6.4 nf 2}] \
        [list inv  q${k}a [list a ns$k y q${k}a] {wn 2.6 wp 5.2}] \
        [list inv  q${k}b [list a q${k}a y PB$k] {wn 3.2 wp 6.4 nf 2}] \
        [list inv  t${k}a [list a ns$k y SEL$k] {wn 1.6 wp 3.2}]
}
