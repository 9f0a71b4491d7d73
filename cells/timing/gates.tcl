# Gate list of the timing block (issue 8): 2-bit JK ring (Johnson) counter clocked by the 5 GHz
# master clock, 2-to-4 decoder, non-overlap stage and sampling-switch drivers.
#   Clock: complementary pair CLK/CLKB in (e.g. from the clock receiver); one inverter each
#   gives the flip-flops' ck_i/ckb_i with equal delay.
#   Counter: ff0 J = K-bar = QN1, ff1 J = K-bar = Q0  ->  states Q1Q0 = 00, 01, 11, 10 (Gray: one
#   bit changes per edge, so the decoder has no race). No reset: all 4 states are in the cycle.
#   Decoder (from buffers: a = !qn, an = !a, ap = !an, so an/ap are equally delayed): D0 = !(Q1+Q0) (00), D1 = !(Q1+QN0) (01),
#   D2 = !(QN1+QN0) (11), D3 = !(QN1+Q0) (10).
#   Non-overlap: P = D . delay(D): the rising edge waits for a 2-inverter delay, the falling edge
#   does not, so pulse k+1 rises a delay after pulse k falls.
#   Drivers: P (n-switch gate, p-dummy gate) through 3 inverters, PB (p-switch gate, n-dummy)
#   through 2 inverters and an always-on transmission gate (delay match).
#   SEL0..3: buffered D (one-hot mux selects, change right after each clock edge).
set timing_ports {VDD CLK CLKB P0 P1 P2 P3 PB0 PB1 PB2 PB3 SEL0 SEL1 SEL2 SEL3 VSS}
set timing_insts {
    {inv  ck   {a CLKB y ck_i} {wn 1.0 wp 2.0 nf 3}}
    {inv  ckb  {a CLK y ckb_i} {wn 1.0 wp 2.0 nf 3}}
    {jkff ff0  {j sn1 kb sn1 clk ck_i clkb ckb_i q q0 qn sn0}}
    {jkff ff1  {j q0 kb q0 clk ck_i clkb ckb_i q q1 qn sn1}}
    {inv  a0   {a sn0 y a0} {wn 0.5 wp 1.0}}
    {inv  a1   {a sn1 y a1} {wn 0.5 wp 1.0}}
    {inv  an0  {a a0 y an0} {wn 0.6 wp 1.2 nf 2}}
    {inv  an1  {a a1 y an1} {wn 0.6 wp 1.2 nf 2}}
    {inv  ap0  {a an0 y ap0} {wn 0.6 wp 1.2 nf 2}}
    {inv  ap1  {a an1 y ap1} {wn 0.6 wp 1.2 nf 2}}
    {nor2 d0 {a ap1 b ap0 y d0}}
    {nor2 d1 {a ap1 b an0 y d1}}
    {nor2 d2 {a an1 b an0 y d2}}
    {nor2 d3 {a an1 b ap0 y d3}}
}
foreach k {0 1 2 3} {
    lappend timing_insts \
        [list inv  e${k}a [list a d$k y e${k}a] {wn 0.5 wp 0.5}] \
        [list inv  e${k}b [list a e${k}a y e${k}b] {wn 0.5 wp 0.5}] \
        [list nand2 n$k [list a d$k b e${k}b y nb$k] {wn 1.2 wp 1.2}] \
        [list inv  p${k}a [list a nb$k y p${k}a] {wn 0.8 wp 1.6}] \
        [list inv  p${k}b [list a p${k}a y p${k}b] {wn 1.0 wp 2.0 nf 2}] \
        [list inv  p${k}c [list a p${k}b y P$k] {wn 1.0 wp 2.0 nf 6}] \
        [list inv  q${k}a [list a nb$k y q${k}a] {wn 1.0 wp 2.0 nf 2}] \
        [list tgate q${k}t [list a q${k}a y q${k}t en VDD enb VSS] {wn 1.0 wp 2.0 m 2}] \
        [list inv  q${k}c [list a q${k}t y PB$k] {wn 1.0 wp 2.0 nf 6}] \
        [list inv  s${k}a [list a d$k y s${k}a] {wn 0.5 wp 1.0}] \
        [list inv  s${k}b [list a s${k}a y SEL$k] {wn 1.0 wp 2.0 nf 2}]
}
