# Gate list of the PLA-ROM encoder (issue 8, seed paper section 3.2.4): one-of-15 inputs C1..C15
# to the 4-bit binary D0..D3 (D0 = LSB). NMOS ROM: bit line Lj has one NMOS pull-down (gate Ck)
# for every k whose binary code has bit j set, and a PMOS load (gate on VSS, always on); the
# output inverter gives Dj = !Lj. No input active (code 0): every line high, D = 0000.
# Ratioed logic: a line pulled low carries static current through its load (counted in the power
# budget); the load is weak enough for a low level well below the inverter threshold at the
# sf corner (slow NMOS, fast PMOS) and strong enough to recharge the line within the 800 ps
# channel period. The output inverter is skewed (NMOS 2.0 um, PMOS 0.8 um: threshold below
# VDD/2) so that a recovering line is read as high before it reaches mid-rail: at ss/85 C/1.08 V
# in the extracted layout a released line reaches only 0.7-0.86 V within the period, which the
# balanced inverter (1.0/1.2) read as low (19 wrong codes). The low level of a pulled line stays
# far below the lowered threshold.
# Pull-downs 1.0 um (were 1.6): a pulled line sits at 0.04 V with 1.6 um, far below what the
# inverter needs, while their drains and gates load the lines and the AB-bar outputs. With 1.0 um
# the worst settle at ss/1.08 V went from 719-738 to 677-684 ps (extracted, near codes); 0.8 um
# made a falling line too slow (a wrong code at ss/27 C/1.08 V). A more skewed output inverter
# (2.4/0.6) did not help: the recharge of a released line through the PMOS load sets the time,
# and the load cannot be stronger within the 750 uA static-current line (702 uA at ff/-40 C).
# Ports: VDD C1..C15 D0..D3 VSS
set encoder_ports {VDD}
for {set k 1} {$k <= 15} {incr k} { lappend encoder_ports C$k }
lappend encoder_ports D0 D1 D2 D3 VSS
set encoder_insts {}
foreach j {0 1 2 3} {
    set pins {}; set i 0
    for {set k 1} {$k <= 15} {incr k} {
        if {($k >> $j) & 1} { lappend pins i$i C$k; incr i }
    }
    lappend pins y L$j
    lappend encoder_insts [list npar rom$j $pins [list n $i wn 1.0]]
    lappend encoder_insts [list pload ld$j [list y L$j] {wp 1.6 lp 0.4}]
    lappend encoder_insts [list inv od$j [list a L$j y D$j] {wn 2.0 wp 0.8}]
}
