package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Known-answer tests of the comparator benches' reductions (issue 28), without the real DUT.
# The benches' real deck text (cells/comparator/bench/decks.tcl, run by run_bench.tcl as in
# comparator.test) runs with a stub `comparator` subcircuit of ideal sources (PWL, behavioural)
# whose planted waves give each figure by arithmetic; every reduction to a worst value gets its
# worst element first, last (and for the four npn groups also in the middle):
#   swing   vce_max / vcb_max (largest of four npn groups), vbc_fwd (least), kick_peak,
#           kick_diff_peak, input_couple (larger of the rise and the fall), kick_residual (|.|)
#   resolve t_res = the later of the two output crossings (OUT first / OUTB first)
#   regen   the latch times and run_bench's tau, tau_decision, p_meta from them
#   memory  the thresholds after a low / high decision, hysteresis of either sign, and no
#           hysteresis value when a threshold sits at the edge of the search window
#   offset_sys / neighbour  the bisections' thresholds (middle tap, extreme tap, tap pair)
# The second methods' Tcl reductions of the same runs (run_bench.tcl second_waves, second.txt)
# must give the same answers; the wave reader stops on a line it cannot read, naming it.
# Scratch output: build/comparator/kat/.

set TOP  [file normalize [file join [file dirname [info script]] ..]]
set CELL $TOP/cells/comparator
set OUT  $TOP/build/comparator/kat
set env(PDK) ihp-sg13g2
file delete -force $OUT
file mkdir $OUT
set T0 [clock milliseconds]
source $CELL/bench/run_bench.tcl

proc rfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc wfile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# results file -> dict "q cond" -> value
proc results {f} {
    set d {}
    foreach l [split [rfile $f] \n] {
        if {[string trim $l] eq "" || [string match #* $l]} continue
        dict set d "[lindex $l 0] [lindex $l 1]" [lindex $l 2]
    }
    return $d
}
# |got - want| <= tol for every {q cond want tol}; returns the misses
proc expect {d rows} {
    set bad {}
    foreach {q cnd want tol} $rows {
        if {![dict exists $d "$q $cnd"]} { lappend bad "$q $cnd: missing"; continue }
        set v [dict get $d "$q $cnd"]
        if {$want eq ""} {
            if {$v ne ""} { lappend bad "$q $cnd: $v, no value wanted" }
        } elseif {![string is double -strict $v] || abs($v - $want) > $tol} { lappend bad "$q $cnd: $v, want $want +- $tol" }
    }
    return $bad
}

# stub comparator: ports with a DC path (the bench drives INP INN REFP REFN CKH IBIAS and loads
# OUT OUTB), internal nodes pp pn op on of the names the decks read (x1.pp ...); `parts` replaces
# the default lines of a group: pre (pp pn E1 E2), kick (REFP REFN), latch (op on), out (OUT OUTB),
# ck (the clock's load)
proc stub {name parts} {
    set d [dict create \
        pre  "VPP pp VSS 1.0\nVPN pn VSS 1.0\nVE1 E1 VSS 0.3\nVE2 E2 VSS 0.3\n" \
        kick "" \
        latch "VOP op VSS 0\nVON on VSS 0\n" \
        out  "ROUT OUT VSS 1meg\nROUTB OUTB VSS 1meg\n" \
        ck   "RCK CKH VSS 1meg\n"]
    set d [dict merge $d $parts]
    set s "* comparator stub for the known-answer tests (tests/comparator_kat.test): $name\n"
    append s ".subckt comparator VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2\n"
    append s "RIB IBIAS VSS 1k\n"
    foreach k {pre kick latch out ck} { append s [dict get $d $k] }
    append s ".ends comparator\n"
    set f $::OUT/stub_$name.spice
    wfile $f $s
    return $f
}
# run_bench on a stub at the nominal corner, benches `only`; returns {rc results second}
proc bench {name stubfile only} {
    set rc [catch {exec tclsh $::CELL/bench/run_bench.tcl -out $::OUT/$name -dut $stubfile -set nominal -runs 0 \
                       -only $only -limits "" -jobs 3 -tag kat 2>@1} out]
    if {$rc} { puts "comparator_kat: $name: $out" }
    set r {}; set s {}
    if {[file exists $::OUT/$name/results.txt]} { set r [results $::OUT/$name/results.txt] }
    if {[file exists $::OUT/$name/second.txt]} { set s [results $::OUT/$name/second.txt] }
    return [list $rc $r $s]
}
set C kat/tt_typ_typ_T27_Lnom_Hnom

# ---------------------------------------------------------------- swing: worst npn group first, last, middle
# Inputs of the swing bench (vr 0): INP = 1.1 + VD/2, INN = 1.1 - VD/2, VD -0.4 V to 500 ps, +0.4 V
# 550..1300 ps, -0.4 V 1350..2100 ps, +0.4 V from 2150 ps; REFP = 1.1 V - 500 ohm x the stub's sink
# current (kp), REFN likewise (kn).  Groups: P1A C=PN B=INP E=E1, P1B C=PP B=REFP E=E1, P2A C=PP
# B=INN E=E2, P2B C=PN B=REFN E=E2.
#   A: PN 1.6 V at 1000..1100 ps and 0.8 V at 2200..2300 ps, PP 1.0, E1 0.2, E2 0.3 with a dip to
#      0.1 V at 2000..2050 ps.  Vce maxima P1A 1.4, P1B 0.8, P2A 0.9, P2B 1.3 -> 1.4 (first group);
#      Vcb maxima P1A 0.3, P1B -0.09, P2A 0.1, P2B 0.5 -> 0.5 (last); Vcb minima P1A -0.5 (PN 0.8
#      against INP 1.3), P1B -0.12, P2A -0.3, P2B -0.3 -> vbc_fwd 0.5 (first).
#   B: A with E1 and E2 swapped: Vce P1A 1.3, P1B 0.9, P2A 0.8, P2B 1.4 -> 1.4 (last group).
#   C: PP 1.6 V at 1000..1100 ps, PN 1.0 with a dip to 0.7 V at 1500..1600 ps, E1 0.2, E2 0.3:
#      Vce P1A 0.8, P1B 1.4, P2A 1.3, P2B 0.7 -> 1.4 (second group); Vcb maxima 0.1, 0.5, 0.7,
#      -0.085 -> 0.7 (third); minima -0.3, -0.12, -0.3, -0.4 (PN 0.7 against REFN 1.1) -> 0.4 (last).
# These at the middle tap (vr 0); at the taps vr = +-0.35 V REFP moves by h = vr/2 and REFN by -h:
# Vcb of P1B and P2B by -h and +h: A, B: vcb_max 0.5 + h (P2B), vbc_fwd 0.5 (P1A); C: vcb_max 0.7
# (P2A), vbc_fwd max(0.3, 0.4 - h (P2B), 0.12 + h (P1B)): 0.575 at vr -0.35, 0.3 at +0.35.
# Kicks (kp0 = kp at 890 ps = 0): rise first (A, C): kp +20 mV at 1150..1200 ps and -10 mV at
# 1220..1270 ps (window 900..1290: kick_peak 20 mV, the rise), +5 mV at 1400..1450 ps (window
# 1290..1690: input_couple 5 mV), -1 mV from 1600 ps on (kick_residual |kp(1690) - kp0| = 1 mV);
# kn -15 mV at 920..960 ps: kd = kp - kn peaks +20 / -10 mV (kick_diff_peak 20 mV).  Fall first
# (B): every kp of the other sign: kick_peak 20 mV (the fall), input_couple 5 mV, kick_residual
# 1 mV; kd +15 / -20 mV: kick_diff_peak 20 mV (the fall).
proc pulse {base top t0 t1} {
    # base, top from t0 to t1 (5 ps edges)
    return "pwl(0 $base [expr {$t0 - 5}]p $base ${t0}p $top ${t1}p $top [expr {$t1 + 5}]p $base)"
}
proc kicks {s} {
    # sink currents (A): kp = -500 * I
    set ip [list 0 0 1145p 0 1150p [expr {-$s*40e-6}] 1200p [expr {-$s*40e-6}] 1205p 0 1215p 0 1220p [expr {$s*20e-6}] \
                1270p [expr {$s*20e-6}] 1275p 0 1395p 0 1400p [expr {-$s*10e-6}] 1450p [expr {-$s*10e-6}] 1455p 0 \
                1595p 0 1600p [expr {$s*2e-6}]]
    return "IKP REFP VSS pwl($ip)\nIKN REFN VSS [pulse 0 30e-6 920 960]\n"
}
test comparator-kat-1 {swing bench, stub A / B / C: the largest Vce of the four npn groups in the first, last and second group, Vcb and forward Vbc worst in other groups, kicks with the rise or the fall the larger: every figure as planted, from the deck (ngspice) and from its waves (Tcl)} -body {
    set bad {}
    foreach v {A B C} {
        if {$v eq "C"} {
            set pre "VPP pp VSS [pulse 1.0 1.6 1000 1100]\nVPN pn VSS [pulse 1.0 0.7 1500 1600]\nVE1 E1 VSS 0.2\nVE2 E2 VSS 0.3\n"
        } else {
            set pn "pwl(0 1.0 995p 1.0 1000p 1.6 1100p 1.6 1105p 1.0 2195p 1.0 2200p 0.8 2300p 0.8 2305p 1.0)"
            set ea 0.2; set eb [pulse 0.3 0.1 2000 2050]
            if {$v eq "B"} { lassign [list $eb $ea] ea eb }
            set pre "VPP pp VSS 1.0\nVPN pn VSS $pn\nVE1 E1 VSS $ea\nVE2 E2 VSS $eb\n"
        }
        set f [stub swing$v [dict create pre $pre kick [kicks [expr {$v eq "B" ? -1 : 1}]]]]
        lassign [bench swing$v $f swing] rc r s
        if {$rc} { lappend bad "$v: run_bench exit $rc"; continue }
        foreach vr {-0.35 0 0.35} {
            set cnd $C/vr$vr/cm1.1
            # the taps move REFP by +vr/2 and REFN by -vr/2 (see above)
            set h [expr {$vr / 2.0}]
            if {$v eq "C"} { set vcb 0.7; set vbc [expr {max(0.3, 0.4 - $h, 0.12 + $h)}] } else { set vcb [expr {0.5 + $h}]; set vbc 0.5 }
            foreach m [expect $r [list vce_max $cnd 1.4 1e-4 vcb_max $cnd $vcb 1e-4 vbc_fwd $cnd $vbc 1e-4 \
                    kick_peak $cnd 0.02 1e-5 kick_diff_peak $cnd 0.02 1e-5 input_couple $cnd 0.005 1e-5 kick_residual $cnd 0.001 1e-6]] {
                lappend bad "$v deck: $m"
            }
            foreach m [expect $s [list vce_max $cnd 1.4 1e-4 vcb_max $cnd $vcb 1e-4 vbc_fwd $cnd $vbc 1e-4 kick_peak $cnd 0.02 1e-5 \
                    kick_diff_peak $cnd 0.02 1e-5 input_couple $cnd 0.005 1e-5 kick_residual $cnd 0.001 1e-6]] { lappend bad "$v waves: $m" }
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- resolve: the later crossing first or last
# OUT and OUTB of the stub cross VDDL/2 (the middle of 10 ps ramps of 0..VDDL) at: sg = +1 (q =
# OUT rises, qb = OUTB falls) OUT at 1000 ps, OUTB at 1060 ps: t_res = 1060 - 910 = 150 ps (the
# second crossing the later); sg = -1 (q = OUTB rises, qb = OUT falls) OUTB at 1080 ps, OUT at 1020
# ps: t_res = 170 ps (the first the later); the same at every overdrive.
test comparator-kat-2 {resolve bench, stub: t_res is the later of the two output crossings, whichever comes first (150 ps with OUTB later, 170 ps with OUT later), from the deck and from its waves} -body {
    set out "VPO po VSS pwl(0 0 995p 0 1005p 1)\nVNO no VSS pwl(0 1 1015p 1 1025p 0)\n"
    append out "VPB pb VSS pwl(0 1 1055p 1 1065p 0)\nVNB nb VSS pwl(0 0 1075p 0 1085p 1)\n"
    append out "BOUT OUT VSS V = v(VDDL) * ({sg} > 0 ? v(po) : v(no))\nBOUTB OUTB VSS V = v(VDDL) * ({sg} > 0 ? v(pb) : v(nb))\n"
    lassign [bench resolve [stub resolve [dict create out $out]] resolve] rc r s
    set rows {}
    foreach od {100m 25m 12.5m} { lappend rows tres_${od}_p $C 150e-12 0.05e-12 tres_${od}_n $C 170e-12 0.05e-12 }
    list $rc [expect $r $rows] [expect $s $rows]
} -result {0 {} {}}

# ---------------------------------------------------------------- regen: latch times and tau, p_meta
# The latch separation (OP - ON for a positive input, ON - OP for a negative one) of the stub rises
# through 30 mV, 300 mV and VDDH/2 = 0.75 V at planted times after the edge at 910 ps:
#   +1 mV (ap): 80, 140, 165 ps;  -1 mV (an): 84, 147, 171 ps;  +10 mV (bp) 0.75 V at 112 ps;
#   -10 mV (bn) at 113 ps.
# run_bench: tau = ((140+147)/2 - (80+84)/2) / ln 10 = 26.709 ps, tau_decision = ((165+171)/2 -
# (112+113)/2) / ln 10 = 24.103 ps, p_meta = 2 x 1 mV x exp(-(400 - 168) / 26.709) / 50 mV = 6.755e-6.
test comparator-kat-3 {regen bench, stub: the latch times at 30 mV, 300 mV and the decision of both polarities, and run_bench's tau, tau_decision and p_meta from them, as planted} -body {
    # separation waves: 0 until 910 ps, then through the planted points (linear)
    proc sepw {t30 t300 td} {
        return "pwl(0 0 910p 0 [expr {910+$t30}]p 0.03 [expr {910+$t300}]p 0.3 [expr {910+$td}]p 0.75 1300p 1.5)"
    }
    set latch "VSAP sap VSS [sepw 80 140 165]\nVSAN san VSS [sepw 84 147 171]\n"
    append latch "VSBP sbp VSS [sepw 40 90 112]\nVSBN sbn VSS [sepw 41 91 113]\n"
    append latch "BOP op VSS V = (v(INP)-v(INN) > 5m) ? v(sbp) : ((v(INP)-v(INN) > 0) ? v(sap) : 0)\n"
    append latch "BON on VSS V = (v(INP)-v(INN) < -5m) ? v(sbn) : ((v(INP)-v(INN) < 0) ? v(san) : 0)\n"
    lassign [bench regen [stub regen [dict create latch $latch]] regen] rc r s
    set tau [expr {((140+147)/2.0 - (80+84)/2.0) / log(10.0) * 1e-12}]
    set taud [expr {((165+171)/2.0 - (112+113)/2.0) / log(10.0) * 1e-12}]
    set pm [expr {2.0 * 1e-3 * exp(-(400e-12 - 168e-12) / $tau) / 0.05}]
    set rows [list tl30_ap $C 80e-12 0.05e-12 tl300_ap $C 140e-12 0.05e-12 tld_ap $C 165e-12 0.05e-12 \
                  tl30_an $C 84e-12 0.05e-12 tl300_an $C 147e-12 0.05e-12 tld_an $C 171e-12 0.05e-12 \
                  tld_bp $C 112e-12 0.05e-12 tld_bn $C 113e-12 0.05e-12 \
                  tau $C $tau [expr {1e-3 * $tau}] tau_decision $C $taud [expr {1e-3 * $taud}] p_meta $C $pm [expr {0.01 * $pm}]]
    puts [format "comparator-kat-3: planted tau %.4g, tau_decision %.4g, p_meta %.4g" $tau $taud $pm]
    list $rc [expect $r $rows] [expect $s $rows]
} -result {0 {} {}}

# ---------------------------------------------------------------- memory: hysteresis of either sign, window edge
# The stub decides OUT above OUTB when the cycle-2 input exceeds a threshold planted per cycle-1
# decision (the bench's parameter sg: +1 a low decision first, -1 a high one): OUT = VDDL (1 +
# tanh((VD - T) / 1 mV)) / 2, OUTB = VDDL - OUT.  The bisection (14 steps over +-20 mV) ends within
# 40 mV / 2^15 = 1.2 uV of T.  1: after low +0.40 mV, after high -0.25 mV: hysteresis +0.65 mV;
# 2: -0.30 / +0.35 mV: hysteresis -0.65 mV; edge: after low +25 mV (outside the window): the
# threshold pins at the window edge and no hysteresis value is written.
proc memstub {name tlo thi} {
    set out "BOUT OUT VSS V = v(VDDL) * (0.5 + 0.5 * tanh((v(INP) - v(INN) - ({sg} > 0 ? $tlo : $thi)) / 1e-3))\n"
    append out "BOUTB OUTB VSS V = v(VDDL) - v(OUT)\n"
    return [stub $name [dict create out $out]]
}
test comparator-kat-4 {memory bench, stubs: thresholds after a low and a high decision as planted, hysteresis = after-low minus after-high of either sign; a threshold at the window edge gives no hysteresis value} -body {
    set bad {}
    foreach {nm tlo thi hy} {mem1 0.4e-3 -0.25e-3 0.65e-3 mem2 -0.3e-3 0.35e-3 -0.65e-3 memedge 25e-3 -0.25e-3 ""} {
        lassign [bench $nm [memstub $nm $tlo $thi] memory] rc r s
        if {$rc} { lappend bad "$nm: run_bench exit $rc"; continue }
        set wlo [expr {$tlo > 0.02 ? 0.02 : $tlo}]
        foreach m [expect $r [list thr_after_low $C $wlo 1.3e-6 thr_after_high $C $thi 1.3e-6 hysteresis $C $hy 2.5e-6]] { lappend bad "$nm: $m" }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- offset_sys and neighbour: the bisections
# The stub decides OUT above OUTB when VD - (REFP - REFN) exceeds T: T = +0.3 mV at the middle tap,
# -0.7 mV at a tap with REFP - REFN above 0.1 V.  12 steps over 40 mV end within 40 mV / 2^13 =
# 4.9 uV: offset_sys +0.3 mV, offset_sys_tap -0.7 mV, thr_tap_pair -0.7 mV (the partner X2, REFP
# and REFN swapped, decides on its own), kick_shift 0.
test comparator-kat-5 {offset_sys and neighbour benches, stub: the bisection thresholds at the middle tap, the extreme tap and with the tap partner as planted} -body {
    set vin "(v(INP) - v(INN) - (v(REFP) - v(REFN)) - ((v(REFP) - v(REFN)) > 0.1 ? -0.7e-3 : 0.3e-3))"
    set out "BOUT OUT VSS V = v(VDDL) * (0.5 + 0.5 * tanh($vin / 1e-3))\nBOUTB OUTB VSS V = v(VDDL) - v(OUT)\n"
    lassign [bench osys [stub osys [dict create out $out]] {offset_sys neighbour}] rc r s
    list $rc [expect $r [list offset_sys $C 0.3e-3 4.9e-6 offset_sys_tap $C -0.7e-3 4.9e-6 thr_tap_pair $C -0.7e-3 4.9e-6 kick_shift $C 0 9.8e-6]]
} -result {0 {}}

# ---------------------------------------------------------------- static: supply currents, gain, f3db, preamp offset
# The stub's preamp: PP = +1.5 (VD - 0.2 mV), PN = -1.5 (VD - 0.2 mV), each through 1 kohm onto
# 159.155 fF (one pole at 1.0000 GHz): differential gain 3, offset_pre_sys +0.2 mV; the gain at
# 10 MHz 3 / sqrt(1 + 1e-4) and its -3 dB point 1 GHz x sqrt(1 + 2e-4).  Supplies: 150 uA from
# VDDH inside the stub plus the bench's bias current into IBIAS (cbench::ibias, 20 uA): icc_vddh
# 170 uA (the transient's
# average and the operating point); 0.5 uA from VDDL, OUTB held at VDDL (as the output latch
# holds it: no current in the bench's pull-up): icc_vddl 0.5 uA.
test comparator-kat-7 {static bench, stub: supply currents (transient average, operating point, waves), differential gain (AC, DC slope), f3db (deck, waves) and the preamp offset as planted} -body {
    set pre "BPP pp0 VSS V = 1.5 * (v(INP) - v(INN) - 0.2e-3)\nRPP pp0 pp 1k\nCPP pp VSS 159.155f\n"
    append pre "BPN pn0 VSS V = -1.5 * (v(INP) - v(INN) - 0.2e-3)\nRPN pn0 pn 1k\nCPN pn VSS 159.155f\n"
    append pre "VVC vc VSS 1.4\nVE1 E1 VSS 0.3\nVE2 E2 VSS 0.3\nIH VDDH VSS 150u\nIL VDDL VSS 0.5u\n"
    lassign [bench static [stub static [dict create pre $pre out "ROUT OUT VSS 1meg\nVOUTB OUTB VDDL 0\n"]] static] rc r s
    set il 0.5e-6
    set ih [expr {150e-6 + $cbench::ibias}]
    set f3 [expr {1e9 * sqrt(1.0 + 2e-4)}]
    set s2 {}
    # second.txt holds icc_vddh and icc_vddl twice (operating point, waves): read both
    foreach l [split [rfile $OUT/static/second.txt] \n] {
        if {[llength $l] >= 4} { dict set s2 "[lindex $l 0] [lindex $l 1] [lindex $l 3]" [lindex $l 2] }
    }
    list $rc [expect $r [list icc_vddh $C $ih 0.1e-6 icc_vddl $C $il 1e-9 gain $C [expr {3.0 / sqrt(1.0 + 1e-4)}] 1e-3 \
                              f3db $C $f3 [expr {0.01 * $f3}] offset_pre_sys $C 0.2e-3 1e-6]] \
        [expect $s2 [list icc_vddh "$C op" $ih 0.1e-6 icc_vddh "$C waves" $ih 0.1e-6 icc_vddl "$C waves" $il 1e-9 icc_vddl "$C opbound" $il 1e-9 \
                         gain "$C dcslope" 3.0 1e-3 f3db "$C waves" $f3 [expr {0.01 * $f3}]]]
} -result {0 {} {}}

# ---------------------------------------------------------------- power: averages over cycles 2..4
# The stub draws 100 uA from VDDH (with the bench's 20 uA bias: 120 uA x 1.5 V = 180 uW), 10 uA
# from VDDL (with the pull-up's 1.2 V / 101 Mohm: 12.0143 uW), and loads the clock with 20 fF
# through 100 ohm: three rising edges (900, 1700, 2500 ps) in the 2.4 ns window each take 20 fF x
# 1.5 V from the source: power_clock 90 fC x 1.5 V / 2.4 ns = 56.25 uW; power_total 248.264 uW.
test comparator-kat-8 {power bench, stub: power per supply, the clock's charging part only, and the total as planted, from the deck and from its waves} -body {
    set pre "VPP pp VSS 1.0\nVPN pn VSS 1.0\nVE1 E1 VSS 0.3\nVE2 E2 VSS 0.3\nIH VDDH VSS 100u\nIL VDDL VSS 10u\n"
    lassign [bench power [stub power [dict create pre $pre ck "RCK CKH ck1 100\nCCK ck1 VSS 20f\n"]] power] rc r s
    set pl [expr {(10e-6 + 1.2 / 101e6) * 1.2}]
    set ph [expr {(100e-6 + $cbench::ibias) * 1.5}]
    set rows [list power_vddh $C $ph 0.2e-6 power_vddl $C $pl 0.02e-6 power_clock $C 56.25e-6 0.3e-6 power_total $C [expr {$ph + $pl + 56.25e-6}] 0.5e-6]
    list $rc [expect $r $rows] [expect $s [lrange $rows 8 end]]
} -result {0 {} {}}

# ---------------------------------------------------------------- the Tcl reductions and the wave reader
test comparator-kat-6 {run_bench.tcl wave reductions on synthetic waves: first crossing after `from` in either direction, extremes with the largest sample first or last, average; the reader stops on a garbled line and names it} -body {
    set t {0 1 2 3 4 5}
    set up {0 10 2 8 1 3}
    set dn {3 1 8 2 10 0}
    set r {}
    lappend r [crun::wv_cross $t $up 5 rise 0] [crun::wv_cross $t $up 5 rise 1.5] [crun::wv_cross $t $up 5 fall 0]
    lappend r [crun::wv_extreme $t $up 0 5 max] [crun::wv_extreme $t $dn 0 5 max] [crun::wv_extreme $t $up 0 5 min] [crun::wv_extreme $t $dn 0 5 min]
    lappend r [crun::wv_extreme $t $up 2 5 max] [crun::wv_avg $t {0 2 2 2 2 0} 0 5] [crun::wv_at $t $up 2.25]
    wfile $OUT/good.wave " time v(a)\n 0 1\n 1 2\n 2 3\n"
    wfile $OUT/bad.wave " time v(a)\n 0 1\n 1 x2\n 2 3\n"
    wfile $OUT/short.wave " time v(a)\n 0 1\n 1\n 2 3\n"
    lappend r [dict get [crun::wv_read $OUT/good.wave] cols v(a)]
    lappend r [catch {crun::wv_read $OUT/bad.wave} m1] [string match "*bad.wave line 3:*" $m1]
    lappend r [catch {crun::wv_read $OUT/short.wave} m2] [string match "*short.wave line 3:*" $m2]
    set r
} -result {0.5 2.5 1.625 10 10 0.0 0.0 8 1.6 3.5 {1 2 3} 1 1 1 1}

puts "comparator_kat.test: [format %.0f [expr {([clock milliseconds] - $T0) / 1000.0}]] s"
cleanupTests
