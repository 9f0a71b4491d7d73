# Gate list of the AB-bar row (issue 8): 15 thermometer inputs T1..T15 (T1 = lowest comparator)
# to the one-of-15 code C1..C15 (Ck = 1 for a thermometer code with k ones; none for 0 ones).
# Single-bubble tolerance (docs/spec.md section 5): each input is first replaced by the majority of
# itself and its two neighbours, Mk = maj(T[k-1], Tk, T[k+1]) with T0 = 1 and T16 = 0, then the
# AB-bar row takes Ck = Mk . !M[k+1] (C15 = M15).
#   Corrected: every isolated bubble (one input that differs from both neighbours), so
#   - a 0 inside the ones, two or more below the transition, or a 1 inside the zeros, two or
#     more above it: output exact;
#   - the two bubbles next to the transition (1..1 0 1 | 0.. and ..1 | 0 1 0..): output one LSB
#     below / above the transition (1 LSB error, within the spec's "no further than 1 LSB").
#   Not corrected: two adjacent wrong inputs (a double bubble) -- the majority cannot see it.
# Gates per bit: maj3b (10 T, mkb = !Mk), inv (Mk), nor2 (Ck = !(mkb_k + M[k+1])), sized to
# drive the long C line and its ROM gates (three stages: a NAND2 + inverter version was slower).
# Sizes raised (maj3b 2.4/4.8, inv 2.0/4.0, nor2 1.6/6.0) after the extracted row took about
# 240 ps from T to C at ss/85 C/1.08 V, leaving the ROM too little of the 800 ps period.
# Ports: VDD T1..T15 C1..C15 VSS
set abbar_ports {VDD}
for {set k 1} {$k <= 15} {incr k} { lappend abbar_ports T$k }
for {set k 1} {$k <= 15} {incr k} { lappend abbar_ports C$k }
lappend abbar_ports VSS
set abbar_insts {}
for {set k 1} {$k <= 15} {incr k} {
    set lo [expr {$k == 1 ? "VDD" : "T[expr {$k - 1}]"}]
    set hi [expr {$k == 15 ? "VSS" : "T[expr {$k + 1}]"}]
    lappend abbar_insts [list maj3b mj$k [list a $lo b T$k c $hi y mkb$k] {wn 2.4 wp 4.8}]
    lappend abbar_insts [list inv mi$k [list a mkb$k y m$k] {wn 2.0 wp 4.0}]
}
for {set k 1} {$k <= 15} {incr k} {
    if {$k < 15} {
        lappend abbar_insts [list nor2 ab$k [list a mkb$k b m[expr {$k + 1}] y C$k] {wn 1.6 wp 6.0}]
    } else {
        lappend abbar_insts [list inv ab15 [list a mkb15 y C15] {wn 1.6 wp 3.0}]
    }
}
# placement order: bit by bit (maj, inv, row gate) keeps the nets short
set abbar_insts [lsort -command {apply {{a b} {
    regexp {(\d+)$} [lindex $a 1] -> x; regexp {(\d+)$} [lindex $b 1] -> y
    expr {$x != $y ? $x - $y : [string compare [lindex $a 1] [lindex $b 1]]}
}}} $abbar_insts]
