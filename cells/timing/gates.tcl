# Gate list of the timing block (issue 8): counter, 2-to-4 pulse decoder with non-overlap, drivers
# for the four sampling switches, and the one-hot mux selects.
#
# Clock: a complementary pair CLK/CLKB at 2.5 GHz, both edges used (DDR): 5 GS/s aggregate,
# 1.25 GS/s per channel, one 200 ps slot per half clock period. Why not a 5 GHz master clock: at
# speed_worst (ss, 85 C, 1.08 V) an sg13_lv FO4 delay is 71 ps (27 C tt: 43 ps), so a 200 ps
# period is 2.8 FO4; a static master-slave ring of our gates was measured to need 300 ps at
# speed_worst (the static 5 GHz counter works at tt/ff only). With DDR the counter loop has the
# full 400 ps period. The 2-bit JK ring counter of the seed paper becomes the 2-bit Johnson
# ring of DDR latches below (same four states, each lasting one half period).
#
# Counter: a 2-bit Johnson (twisted-ring) counter of two DDR latch stages, no flip-flop. (An
# earlier toggle flip-flop + re-timing latches failed at VDDL 1.08 V in the extracted layout:
# clock-to-q plus the re-timing latch exceeded the 400 ps to the next rising edge.) The loop
# itself is the counter and every stage is clocked by CLK/CLKB directly:
#   B stage, transparent while CLK is low: l2c, a C2MOS clocked inverter from ncx, and inverter
#            l2i give bx = B = !C; l1 (TG + inverter l1i) from ncx gives nbx = !B.
#   C stage, transparent while CLK is high: l4 (TG + inverter l4i) from bx gives ncx = !C = !B;
#            l3 (TG + inverter l3i) from nbx gives cxs = C, which only gates slots 1 and 3.
# The loop bx -> l4t -> l4i -> ncx -> l2c -> l2i -> bx has three inversions in four elements,
# so B toggles once a CLK period and C follows half a period later: (B,C) = 00 10 11 01. Every
# net that gates a slot is two elements from a clock edge. Both B-stage inputs come from one net
# (ncx), and cxs is not part of the loop, so no two loop nets can start and stay equal (a ring
# with two independent latch pairs was tried: it starts and stays with B = !B in simulation).
# Why not the earlier loop (TG from cx = !ncx through an inverter ci): five elements, two TGs and
# three inverters, each driving 15-40 fF of row wiring, took more than the 400 ps period at ss
# with VDDL 1.08 V in the extracted layout, and the ring locked into a divide-by-three mode
# (B period 1200 ps, measured). The C2MOS stage takes ci out of the loop; l2c (4 x 3.0/6.0 um)
# and l4t (2 x 3.0/6.0 um) are sized so each half of the loop settles within 200 ps at
# ss/-40..85 C/1.08 V (extracted).
# Keepers are C2MOS clocked inverters (0.5/0.5 um).
# Slot clocks kd = !CLKB, kbd = !CLK drive all eight slot gates: four fingers each (9.6/19.2 um).
# With two fingers the counter outputs, which switch just after a sampling edge at the fast
# corners, coupled into kd/kbd (ncx-kbd 5 fF extracted) and moved channel 3 by +5 ps and channel
# 0 by -3.5 ps (skew over its 5 ps limit at 11 corners, n/p skew 43-47 ps at fs/1.08 V); the
# stronger drivers bring the skew to 1-2 ps (extracted, ff/sf/fs/ss spot corners).
# Slots (one-hot, 200 ps each):
#   s0 = CLK.!B   s1 = CLKB.!C   s2 = CLK.B   s3 = CLKB.C      -> always in the order 0 1 2 3.
# Every slot edge is a clock edge; B and C only gate (they change in the other half period).
# Each slot is made twice, as s = NOR (active high) and ns = NAND of the complementary inputs
# (active low), so P = s through 2 inverters and PB = ns through 2 inverters have the same
# structure and delay (no n/p gate skew from an odd inverter).
# Non-overlap: a slot starts through a series stack (NOR: 2 PMOS, NAND: 2 NMOS) and ends through
# a single device, so it starts late and ends early: that edge asymmetry is the gap. It sets the
# switch gap at the fast corner against the on-window at the slow one (extracted, spot corners
# ss/-40 and 85 C/1.08 V, ff/-40 and 85 C/1.32 V; these sizes were chosen on a lighter
# stand-in switch load, 45 fF per phase): NOR PMOS 9.0 / NAND NMOS 4.4 um gave
# windows of 144-147 ps at ss (limit 150); 10.0 / 5.0 gave a 5.1 ps gap at ff (limit 5);
# 9.6 / 4.8 gave 154-158 ps and 6.1-6.6 ps but a 4.8 ps PB gap at sf/1.32 V (45 corners);
# 9.6 / 4.4 gives 154 ps at ss/85 C/1.08 V and a 7.2 ps switch gap at sf/1.32 V. (An explicit
# s.delay(s) stage cost 70 ps of the 200 ps at tt: FO4 is 43 ps.)
# On the drawn switch tgate_m (140 fF per phase, extracted; issue 23) the block misses its window,
# skew, n/p skew and select lines at ss/1.08 V (103.8 ps at 85 C): docs/spec.md section 11.
# SEL0..3: !ns through one inverter (one-hot, for the output mux).
# Ports: VDD CLK CLKB P0..P3 PB0..PB3 SEL0..SEL3 VSS
set timing_ports {VDD CLK CLKB P0 P1 P2 P3 PB0 PB1 PB2 PB3 SEL0 SEL1 SEL2 SEL3 VSS}
set timing_counter {
    {inv  kd   {a CLKB y kd}    {wn 2.4 wp 4.8 nf 4}}
    {inv  kbd  {a CLK y kbd}    {wn 2.4 wp 4.8 nf 4}}
    {tgate l1t {a ncx y l1 en CLKB enb CLK} {wn 3.0 wp 6.0}}
    {inv  l1i  {a l1 y nbx}                   {wn 3.0 wp 6.0 nf 4}}
    {c2inv l1k {a nbx y l1 en CLK enb CLKB} {wn 0.5 wp 0.5}}
    {c2inv l2c {a ncx y l2 en CLKB enb CLK} {wn 3.0 wp 6.0 m 4}}
    {inv  l2i  {a l2 y bx}                    {wn 3.0 wp 6.0 nf 4}}
    {c2inv l2k {a bx y l2 en CLK enb CLKB}  {wn 0.5 wp 0.5}}
    {tgate l4t {a bx y l4 en CLK enb CLKB}  {wn 3.0 wp 6.0 m 2}}
    {inv  l4i  {a l4 y ncx}                   {wn 3.0 wp 6.0 nf 4}}
    {c2inv l4k {a ncx y l4 en CLKB enb CLK} {wn 0.5 wp 0.5}}
    {tgate l3t {a nbx y l3 en CLK enb CLKB} {wn 3.0 wp 6.0}}
    {inv  l3i  {a l3 y cxs}                   {wn 3.0 wp 6.0 nf 4}}
    {c2inv l3k {a cxs y l3 en CLKB enb CLK} {wn 0.5 wp 0.5}}
}
set timing_slot {
    0 {{nor2 s0 {a kbd b bx y s0}} {nand2 ns0 {a kd b nbx y ns0}}}
    1 {{nor2 s1 {a kd b cxs y s1}} {nand2 ns1 {a kbd b ncx y ns1}}}
    2 {{nor2 s2 {a kbd b nbx y s2}} {nand2 ns2 {a kd b bx y ns2}}}
    3 {{nor2 s3 {a kd b ncx y s3}} {nand2 ns3 {a kbd b cxs y ns3}}}
}
# Placement (one row, lib/matchgrid/logic.tcl): slots 0 and 1 left of the counter (mirrored, so
# their NOR/NAND sit next to it), slots 2 and 3 right of it: the counter nets and kd/kbd span
# half the row instead of all of it.
set timing_insts {}
foreach k {0 1 2 3} {
    lassign [dict get $timing_slot $k] nr nd
    set g [list \
        [concat $nr {{wn 3.6 wp 9.6}}] \
        [concat $nd {{wn 4.4 wp 7.2}}] \
        [list inv  p${k}a [list a s$k y p${k}a] {wn 2.6 wp 5.2}] \
        [list inv  p${k}b [list a p${k}a y P$k] {wn 3.2 wp 6.4 nf 2}] \
        [list inv  q${k}a [list a ns$k y q${k}a] {wn 2.6 wp 5.2}] \
        [list inv  q${k}b [list a q${k}a y PB$k] {wn 3.2 wp 6.4 nf 2}] \
        [list inv  t${k}a [list a ns$k y SEL$k] {wn 1.6 wp 3.2}]]
    if {$k < 2} { set timing_insts [concat [lreverse $g] $timing_insts] } else { lappend timing_insts {*}$g }
    if {$k == 1} { lappend timing_insts {*}$timing_counter }
}
