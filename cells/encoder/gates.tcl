# Gate list of the PLA-ROM encoder (issue 8, seed paper section 3.2.4): one-of-15 inputs C1..C15
# to the 4-bit binary D0..D3 (D0 = LSB). NMOS ROM: bit line Lj has one NMOS pull-down (gate Ck)
# for every k whose binary code has bit j set, and a PMOS load; the output inverter gives
# Dj = !Lj. No input active (code 0): every line high, D = 0000.
# Ratioed logic: a line pulled low carries static current through its load (counted in the power
# budget). The output inverter is skewed (NMOS 2.0 um, PMOS 0.8 um: threshold below VDD/2) so
# that a recovering line is read as high before it reaches mid-rail.
# Loads biased by a reference current: the four loads and a bias diode (all 1.6/0.4 um) form a
# PMOS mirror; the reference current encoder_iref (120 uA), sunk from port VB, sets each load's
# current at every corner. Why: with loads whose gates sat on VSS the load current followed the
# corner (282 uA static at ss/85 C/1.08 V, 702 uA at ff/-40 C/1.32 V for the four lines), so the
# 750 uA static line at ff capped the current that recharges a released line at ss, and the worst
# settle was 677-738 ps against 600 (extracted). With a corner-independent current the pull-down
# could grow to 2.0 um for the falling lines; sweeps (extracted, ss/1.08 V, near codes):
# 1.6 um at 90/110/135 uA: 638/624/640 ps; 2.0 um at 105/112/120/135 uA: 627/611/600/606 ps;
# 2.6 um at 100/120 uA: 688/639 ps. 2.0 um and 120 uA: 600 ps at ss, static 600 uA flat over
# corners. The converter must sink 120 uA per channel encoder from VB (a mirror of the
# comparators' IBIAS); the benches use an ideal current source.
# Ports: VDD C1..C15 D0..D3 VB VSS
set encoder_ports {VDD}
for {set k 1} {$k <= 15} {incr k} { lappend encoder_ports C$k }
lappend encoder_ports D0 D1 D2 D3 VB VSS
set encoder_insts {}
foreach j {0 1 2 3} {
    set pins {}; set i 0
    for {set k 1} {$k <= 15} {incr k} {
        if {($k >> $j) & 1} { lappend pins i$i C$k; incr i }
    }
    lappend pins y L$j
    lappend encoder_insts [list npar rom$j $pins [list n $i wn 2.0]]
    lappend encoder_insts [list pbias ld$j [list g VB y L$j] {wp 1.6 lp 0.4}]
    lappend encoder_insts [list inv od$j [list a L$j y D$j] {wn 2.0 wp 0.8}]
}
# Bias diode of the loads: the reference current IREF (encoder_iref, sunk from VB) sets every
# load's current, the same at every corner.
lappend encoder_insts [list pbias bd {g VB y VB} {wp 1.6 lp 0.4}]
set encoder_iref 120e-6
