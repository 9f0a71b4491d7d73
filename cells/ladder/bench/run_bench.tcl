# run_bench.tcl -- plain ngspice bench of an rppd ladder (issue 6), judged by flow/checker.tcl.
#
#   tclsh run_bench.tcl -cell ladder16 -netlist FILE -out DIR ?-kind sch|rc? ?-set ci?
#                       ?-runs 30? ?-seed 1? ?-limits FILE? ?-vrb 0.8? ?-vrt 1.2?
#                       ?-ib 1.26e-6? ?-q 2e-15? ?-ctap 20e-15? ?-lsb 0.05?
#
# The DUT netlist is the schematic netlist (xschem, -kind sch) or the extracted one
# (Magic, -kind rc: R network + C of the layout). Ends pinned by ideal sources: T0 = vrb,
# Tn = vrt (0.8 / 1.2 V: the 0.4 V span of docs/spec.md section 6). Per corner of the set
# (spec/corners.tcl; the resistor library and temperature are what a ladder sees):
#   tap_err    max |V(Tk) - ideal| over taps, taps unloaded, in LSB        (systematic)
#   tap_errl   same with every inner tap loaded by ib (two preamp bases at 85 C wcs, spec 6)
#   step_min / step_max   smallest / largest V(Tk+1)-V(Tk) over the ideal step (vrt-vrb)/n
#   tap_sigma  max over taps of the Monte Carlo sigma of the tap voltage, in LSB (mismatch
#              library of the corner; setseed/reset, `runs` runs in one ngspice process)
#   tap_sigma_rel  per inner tap (<kind>/<tag>/Tk): that sample sigma over the kit's mismatch law,
#              (vrt - vrb) sigma_seg sqrt(k (n - k) / n^3), sigma_seg = flow::bench::rppd_sigma of
#              the variant's w x l strip (cells/ladder/cell.tcl) / sqrt(s): 1 when the Monte Carlo
#              draws what the kit gives, 0 when it draws nothing (plain section, no re-draw)
#   t_kick     time for the middle tap to settle within 0.01 LSB after a kickback charge q
#              (20 ps pulse) into it; every inner tap carries ctap (comparator input, ideal)
#   t_load     same after every inner tap's load steps 0 -> ib (preamps switching on)
# LSB: 2 (vrt - vrb) / n, i.e. 50 mV for the converter's 16 segments (0.8 Vpp differential / 16);
# one tap's error moves one differential threshold by the same voltage (docs/spec.md 1, 6).
# -tranonly 1 skips the Monte Carlo (quick checks, negative controls).
# Writes DIR/results.txt ("<quantity> <kind>/<corner tag> <value>") and, with -limits, runs
# flow/checker.tcl on it. Exit 0 pass, 1 a check failed, 2 a tool/input error.
#
# The same transient also writes the middle tap's wave (DIR/<corner>/tran_mid.txt, wrdata), so
# that t_kick / t_load can be found a second way (issue 28). Second methods, used by the tests
# (tests/ladder.test, tests/ladder_kat.test), not by the bench's own figures:
#   lbench::hand_taps   the tap voltages solved in Tcl (nodal analysis) from the extracted
#                       netlist's R lines and rppd strips, each strip's resistance from a
#                       one-strip deck at the corner (lbench::strip_r), loads ib drawn by hand
#   lbench::hand_figures  tap_err, tap_errl, step_min, step_max of those (own reduction)
#   lbench::last_exit   the last exit from the error band of a wrdata wave, in Tcl
#   lbench::law_sigma   the kit's mismatch law for the worst (middle) tap, against tap_sigma
# The bench can be sourced (lbench::main runs only when it is the script tclsh was given).

namespace eval lbench {
    variable here [file dirname [file normalize [info script]]]
    variable top  [file normalize [file join $here .. .. ..]]
}
source [file join $lbench::top flow flow.tcl]
source [file join $lbench::top flow bench.tcl]
source [file join $lbench::top spec corners.tcl]

proc lbench::die {msg} { puts stderr "run_bench: $msg"; exit 2 }

# subckt ports of the DUT, by name
proc lbench::dut_ports {file cell} {
    foreach l [flow::spice_lines $file] {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $cell} { return [lrange $t 2 end] }
    }
    error "no .subckt $cell in $file"
}

# the common part of every deck; loads are VCCS driven by node ctl (1 V = ib per tap)
proc lbench::deck_head {corner mc} {
    variable o; variable n; variable xline; variable net
    set lib "res_[dict get $corner res][expr {$mc ? "_mismatch" : ""}]"
    set s "* ladder bench $o(-cell) [dict get $corner tag]\n.lib cornerRES.lib $lib\n.include $net\n"
    append s ".temp [dict get $corner temp]\n.options savecurrents=0 rshunt=1e12\n$xline\nVSS VSS 0 0\n"
    append s "VRB T0 0 $o(-vrb)\nVRT T$n 0 $o(-vrt)\n"
    for {set k 1} {$k < $n} {incr k} {
        append s "GL$k T$k 0 ctl 0 $o(-ib)\nCT$k T$k 0 $o(-ctap)\n"
    }
    return $s
}
# The values go to a file of their own (vf), not to the log: ngspice's warnings (the open dummy
# ends of an extracted ladder make the matrix singular until gmin stepping) are written unbuffered
# and land in the middle of a stdout line, which then no longer reads as a value.
proc lbench::echo_taps {tag vf} {
    variable n
    set s ""
    for {set k 0} {$k <= $n} {incr k} { append s "let tv$k = v(T$k)\necho $tag $k \$&tv$k >> $vf\n" }
    return $s
}
# The DC / transient deck of one corner: values to vf, the middle tap's wave to wave (wrdata).
proc lbench::dc_deck {c vf wave} {
    variable o; variable mid
    set d [deck_head $c 0]
    set ik [expr {$o(-q) / 20e-12}]
    set tol [expr {0.01 * $o(-lsb)}]
    append d "Vctl ctl 0 dc 0 pwl(0 0 1.5n 0 1.502n 1)\nIK T$mid 0 dc 0 pulse(0 $ik 100p 2p 2p 18p 1)\n"
    append d ".control\nop\n[echo_taps DC0 $vf]alter Vctl dc=1\nop\n[echo_taps DC1 $vf]alter Vctl dc=0\ntran 1p 3n 0 2p\n"
    append d "wrdata $wave v(T$mid)\n"
    append d "meas tran vf1 find v(T$mid) at=1.45n\nmeas tran vf2 find v(T$mid) at=3n\n"
    append d "let dev1 = abs(v(T$mid) - vf1)\nlet dev2 = abs(v(T$mid) - vf2)\n"
    # settling: last crossing of the tolerance band; a node that never leaves it settled at once
    append d "meas tran dm1 max dev1 from=100p to=1.45n\nmeas tran dm2 max dev2 from=1.5n\n"
    append d "let tk = 100p\nlet tl = 1.5n\n"
    append d "if dm1 > $tol\n  meas tran tk when dev1=$tol cross=LAST to=1.45n\nend\necho TKICK \$&tk >> $vf\n"
    append d "if dm2 > $tol\n  meas tran tl when dev2=$tol cross=LAST from=1.5n\nend\necho TLOAD \$&tl >> $vf\nquit\n.endc\n.end\n"
    return $d
}

# The lines of a values file (DC0/DC1 k v, TKICK v, TLOAD v, MC k v) as a dict: DC0, DC1 (k -> v),
# TKICK, TLOAD, MC (k -> list of v). A line of any other form stops with an error naming it.
proc lbench::read_values {vf} {
    if {![file exists $vf]} { error "values file $vf not written (see the deck's log)" }
    set r [dict create DC0 {} DC1 {} MC {}]
    set i 0
    foreach l [split [flow::slurp $vf] \n] {
        incr i
        if {[string trim $l] eq ""} continue
        if {[regexp {^(DC0|DC1) (\d+) (\S+)$} $l -> q k v] && [string is double -strict $v]} {
            dict set r $q $k $v
        } elseif {[regexp {^(TKICK|TLOAD) (\S+)$} $l -> q v] && [string is double -strict $v]} {
            dict set r $q $v
        } elseif {[regexp {^MC (\d+) (\S+)$} $l -> k v] && [string is double -strict $v]} {
            dict set r MC $k [concat [expr {[dict exists $r MC $k] ? [dict get $r MC $k] : {}}] [list $v]]
        } else {
            error "$vf line $i cannot be read: '$l'"
        }
    }
    return $r
}

# The bench's figures of one corner from its values (read_values): tap_err, tap_errl (max over
# inner taps of |V - ideal| / lsb, unloaded and loaded), step_min, step_max (unloaded steps over
# the ideal step), t_kick, t_load (ngspice's last crossings less the event times). {q value ...}
proc lbench::dc_figures {vals n vrb vrt lsb} {
    set vstep [expr {($vrt - $vrb) / double($n)}]
    foreach q {DC0 DC1} {
        if {[dict size [dict get $vals $q]] != $n + 1} { error "$q: [dict size [dict get $vals $q]] tap voltages read, expected [expr {$n+1}]" }
    }
    foreach q {TKICK TLOAD} { if {![dict exists $vals $q]} { error "no $q measurement" } }
    set v0 [dict get $vals DC0]; set v1 [dict get $vals DC1]
    set res {}
    # tap errors in LSB; steps over the ideal step
    foreach {var q} {v0 tap_err v1 tap_errl} {
        set e 0.0
        for {set k 1} {$k < $n} {incr k} {
            set ideal [expr {$vrb + $k * $vstep}]
            set e [expr {max($e, abs([dict get [set $var] $k] - $ideal) / $lsb)}]
        }
        lappend res $q $e
    }
    set smin 1e9; set smax -1e9
    for {set k 0} {$k < $n} {incr k} {
        set st [expr {([dict get $v0 [expr {$k+1}]] - [dict get $v0 $k]) / $vstep}]
        set smin [expr {min($smin, $st)}]; set smax [expr {max($smax, $st)}]
    }
    lappend res step_min $smin step_max $smax
    lappend res t_kick [expr {[dict get $vals TKICK] - 100e-12}] t_load [expr {[dict get $vals TLOAD] - 1.5e-9}]
    return $res
}

# Monte Carlo figures from the values' MC lines: {tap_sigma <max over inner taps of the sample
# sigma / lsb> kmax <its tap> rel {k sigma/law ...}}; law_of k = the kit's law of tap k in LSB.
proc lbench::mc_figures {vals n runs lsb law_of} {
    set smax 0.0; set kmax 0; set rel {}
    for {set k 1} {$k < $n} {incr k} {
        if {![dict exists $vals MC $k]} { error "tap $k has no MC values" }
        set vs [dict get $vals MC $k]
        if {[llength $vs] != $runs} { error "tap $k has [llength $vs] MC values, expected $runs" }
        set sg [expr {[flow::bench::sample_sigma $vs] / $lsb}]
        if {$sg > $smax} { set smax $sg; set kmax $k }
        lappend rel $k [expr {$sg / [{*}$law_of $k]}]
    }
    return [list tap_sigma $smax kmax $kmax rel $rel]
}

# ---------------------------------------------------------------- second methods (issue 28)
# A SPICE number with a scale suffix (2u, 1.4e-6, 5.36695, 3meg) as a double; error otherwise.
proc lbench::spice_num {s} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $s -> m sc]} {
        error "not a number: '$s'"
    }
    set f [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $sc]]
    return [expr {double($m) * $f}]
}
# The DC network of subcircuit cell in a netlist: {R {a b ohm ...} S {a b params ...}}: plain
# resistors (R lines) and rppd strips (X lines, model rppd; params the w= l= m= b= words, the
# strip's resistance to be found by strip_r). C lines carry no DC current and are left out; any
# other line inside the subcircuit stops with an error naming it.
proc lbench::dc_network {file cell} {
    set in 0; set done 0; set R {}; set S {}
    foreach l [flow::spice_lines $file] {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {!$in} {
            if {$k eq ".subckt" && [lindex $t 1] eq $cell && !$done} { set in 1 }
            continue
        }
        if {$k eq ".ends"} { set in 0; set done 1; continue }
        switch -glob -- $k {
            r* {
                if {[llength $t] != 4} { error "$file: resistor line not 'R a b value': '$l'" }
                lappend R [lindex $t 1] [lindex $t 2] [spice_num [lindex $t 3]]
            }
            c* { }
            x* {
                set pos {}; set prm {}
                foreach w [lrange $t 1 end] { if {[string first = $w] >= 0} { lappend prm [string tolower $w] } else { lappend pos $w } }
                if {[llength $pos] != 4 || [string tolower [lindex $pos 3]] ne "rppd"} { error "$file: not an rppd strip (X a b bulk rppd ...): '$l'" }
                lappend S [lindex $pos 0] [lindex $pos 1] [lsort $prm]
            }
            default { error "$file: line of subcircuit $cell not read (no R, C or rppd strip): '$l'" }
        }
    }
    if {!$done} { error "$file: no .subckt $cell" }
    return [dict create R $R S $S]
}
# The resistance (ohm) of one strip of each distinct parameter set, at a corner: a deck of its
# own (res library and temperature of the corner), 25 mV across each strip at 1.0 V, bulk 0.
# Returns a dict params -> ohm.
proc lbench::strip_r {net corner dir} {
    set kinds [lsort -unique [lmap {a b p} [dict get $net S] {set p}]]
    set d "* one rppd strip per parameter set, [dict get $corner tag]\n.lib cornerRES.lib res_[dict get $corner res]\n.temp [dict get $corner temp]\n"
    set vf [file join $dir strip_r.txt]
    file delete $vf
    set c ".control\nop\n"
    set i 0
    foreach p $kinds {
        incr i
        append d "XS$i sa$i sb$i 0 rppd [join $p]\nVA$i sa$i 0 1.0125\nVB$i sb$i 0 0.9875\n"
        append c "let rs = 0.025 / abs(i(VA$i))\necho STRIP $i \$&rs >> $vf\n"
    }
    append d "$c\nquit\n.endc\n.end\n"
    file mkdir $dir
    flow::spit [file join $dir strip_r.cir] $d
    flow::ngspice [file join $dir strip_r.cir] $dir
    set got {}
    set lines [split [string trim [flow::slurp $vf]] \n]
    foreach l $lines {
        if {![regexp {^STRIP (\d+) (\S+)$} $l -> i r] || ![string is double -strict $r]} { error "$vf: line cannot be read: '$l'" }
        dict set got [lindex $kinds [expr {$i - 1}]] $r
    }
    if {[dict size $got] != [llength $kinds]} { error "$vf: [dict size $got] strip values for [llength $kinds] strip kinds" }
    return $got
}
# Tap voltages by nodal analysis in Tcl: the network (dc_network) with strip resistances rs
# (params -> ohm), T0 = vrb, Tn = vrt, every inner tap Tk drawing iload (A) to ground.
# Only the nodes connected to T0 are solved. Returns a dict k -> V(Tk), k = 0..n.
proc lbench::hand_taps {net rs n vrb vrt iload} {
    set edges {}
    foreach {a b r} [dict get $net R] { lappend edges $a $b [expr {1.0 / $r}] }
    foreach {a b p} [dict get $net S] { lappend edges $a $b [expr {1.0 / [dict get $rs $p]}] }
    # nodes connected to T0
    set adj {}
    foreach {a b g} $edges { dict lappend adj $a $b; dict lappend adj $b $a }
    set seen [dict create T0 1]; set todo {T0}
    while {[llength $todo]} {
        set x [lindex $todo end]; set todo [lrange $todo 0 end-1]
        if {![dict exists $adj $x]} continue
        foreach y [dict get $adj $x] { if {![dict exists $seen $y]} { dict set seen $y 1; lappend todo $y } }
    }
    for {set k 0} {$k <= $n} {incr k} { if {![dict exists $seen T$k]} { error "hand_taps: T$k is not connected to T0" } }
    set fixed [dict create T0 $vrb T$n $vrt]
    set idx {}; set m 0
    foreach x [dict keys $seen] { if {![dict exists $fixed $x]} { dict set idx $x $m; incr m } }
    # G v = i, dense
    set row [lrepeat [expr {$m + 1}] 0.0]
    set A [lrepeat $m $row]
    for {set k 1} {$k < $n} {incr k} { lset A [dict get $idx T$k] $m [expr {-$iload}] }
    foreach {a b g} $edges {
        if {![dict exists $seen $a]} continue
        foreach {p q} [list $a $b $b $a] {
            if {![dict exists $idx $p]} continue
            set i [dict get $idx $p]
            lset A $i $i [expr {[lindex $A $i $i] + $g}]
            if {[dict exists $idx $q]} {
                set j [dict get $idx $q]
                lset A $i $j [expr {[lindex $A $i $j] - $g}]
            } else {
                lset A $i $m [expr {[lindex $A $i $m] + $g * [dict get $fixed $q]}]
            }
        }
    }
    # Gauss-Jordan (the conductance matrix is symmetric positive definite: no pivoting needed)
    for {set c 0} {$c < $m} {incr c} {
        set rc [lindex $A $c]
        set p [lindex $rc $c]
        if {$p <= 0} { error "hand_taps: singular network (node [lindex [dict keys $idx] $c])" }
        for {set r 0} {$r < $m} {incr r} {
            if {$r == $c} continue
            set f [lindex $A $r $c]
            if {$f == 0.0} continue
            set f [expr {$f / $p}]
            set rr [lindex $A $r]
            for {set j $c} {$j <= $m} {incr j} {
                set x [lindex $rc $j]
                if {$x != 0.0} { lset rr $j [expr {[lindex $rr $j] - $f * $x}] }
            }
            lset A $r $rr
        }
    }
    set v {}
    for {set k 0} {$k <= $n} {incr k} {
        if {[dict exists $fixed T$k]} { dict set v $k [dict get $fixed T$k]; continue }
        set i [dict get $idx T$k]
        dict set v $k [expr {[lindex $A $i $m] / [lindex $A $i $i]}]
    }
    return $v
}
# tap_err / tap_errl / step_min / step_max of tap voltages (dicts k -> V) by the second path:
# each inner tap's signed error in LSB sorted, the largest magnitude taken; the steps sorted.
proc lbench::hand_figures {u l n vrb vrt lsb} {
    set res {}
    foreach {q v} [list tap_err $u tap_errl $l] {
        set errs {}
        foreach k [lrange [lsort -integer [dict keys $v]] 1 end-1] {
            lappend errs [expr {abs(([dict get $v $k] - $vrb) - ($vrt - $vrb) * $k / $n) / $lsb}]
        }
        lappend res $q [lindex [lsort -real -decreasing $errs] 0]
    }
    set steps {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend steps [expr {([dict get $u $k] - [dict get $u [expr {$k - 1}]]) * $n / ($vrt - $vrb)}]
    }
    set steps [lsort -real $steps]
    lappend res step_min [lindex $steps 0] step_max [lindex $steps end]
    return $res
}
# A wrdata file of one vector: a list {t v t v ...}; a line that is not two numbers stops with an
# error naming it; times must increase.
proc lbench::wave_read {f} {
    set tv {}; set i 0; set last -1e99
    foreach l [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 2 || ![string is double -strict [lindex $w 0]] || ![string is double -strict [lindex $w 1]]} {
            error "$f line $i cannot be read: '$l'"
        }
        if {[lindex $w 0] < $last} { error "$f line $i: time [lindex $w 0] goes back" }
        set last [lindex $w 0]
        lappend tv {*}$w
    }
    if {[llength $tv] < 4} { error "$f: fewer than two points" }
    return $tv
}
# linear interpolation of a wave {t v ...} at time t
proc lbench::wave_at {tv t} {
    foreach {t1 v1} $tv {
        if {$t1 >= $t} {
            if {![info exists t0]} { return $v1 }
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1; set v0 $v1
    }
    error "wave_at: $t after the wave's end $t0"
}
# The time a wave enters for good the band |v - v(tend)| <= tol within [tfrom, tend] (its last
# crossing of the band edge): walked backwards from tend to the last sample outside the band, the
# crossing interpolated between it and the sample after it. tfrom when it never leaves the band.
proc lbench::last_exit {tv tfrom tend tol} {
    set ref [expr {double([wave_at $tv $tend])}]
    set pts {}
    foreach {t v} $tv { if {$t >= $tfrom && $t <= $tend} { lappend pts [expr {double($t)}] [expr {abs($v - $ref)}] } }
    set after ""
    for {set i [expr {[llength $pts] - 2}]} {$i >= 0} {incr i -2} {
        lassign [lrange $pts $i $i+1] t d
        if {$d > $tol} {
            if {$after eq ""} { return $t }
            lassign $after ta da
            return [expr {$t + ($ta - $t) * ($d - $tol) / ($d - $da)}]
        }
        set after [list $t $d]
    }
    return $tfrom
}
# The kit's mismatch law of tap k (LSB) of an n-segment ladder with segment sigma sigma_seg
proc lbench::law_sigma {k n vrb vrt lsb sigma_seg} {
    return [expr {($vrt - $vrb) * $sigma_seg * sqrt($k * ($n - $k) / double($n) ** 3) / $lsb}]
}
# |a - b| <= abs + rel |b|
proc lbench::agree {a b rel abs} {
    return [expr {[string is double -strict $a] && abs($a - $b) <= $abs + $rel * abs($b)}]
}

# ---------------------------------------------------------------- the bench
proc lbench::main {argv} {
    variable o; variable n; variable mid; variable xline; variable net; variable here
    array set o {-cell ladder16 -netlist "" -out "" -kind sch -set ci -runs 30 -seed 1 -limits ""
                 -vrb 0.8 -vrt 1.2 -ib 1.26e-6 -q 2e-15 -ctap 20e-15 -lsb "" -tranonly 0}
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "run_bench: unknown option $k"; exit 2 }
        set o($k) $v
    }
    if {$o(-netlist) eq "" || $o(-out) eq ""} { puts stderr "usage: run_bench.tcl -cell C -netlist F -out DIR ..."; exit 2 }
    set ::env(PDK) ihp-sg13g2

    set net [file normalize $o(-netlist)]
    if {![file exists $net]} { die "netlist $net not found" }
    if {[catch {dut_ports $net $o(-cell)} ports]} { die $ports }
    set taps [lsearch -all -inline -regexp $ports {^T\d+$}]
    set n [expr {[llength $taps] - 1}]
    if {$n < 2 || "VSS" ni $ports} { die "$o(-cell): ports '$ports' are not T0..Tn VSS" }
    for {set k 0} {$k <= $n} {incr k} { if {"T$k" ni $ports} { die "$o(-cell): port T$k missing" } }
    set ndev [dict size [flow::count_devices $net $o(-cell)]]
    if {!$ndev} { die "netlist $net has no devices in $o(-cell)" }
    set mid [expr {$n / 2}]
    # the variant's strips (cell.tcl): the kit's mismatch law for one segment of s parallel w x l strips
    source [file join $here .. cell.tcl]
    if {![dict exists $ladder_params $o(-cell)]} { die "no variant $o(-cell) in cells/ladder/cell.tcl" }
    set prm [dict get $ladder_params $o(-cell)]
    if {[dict get $prm n] != $n} { die "$o(-cell): $n segments in the netlist, [dict get $prm n] in cell.tcl" }
    set sigma_seg [expr {[flow::bench::rppd_sigma [dict get $prm w] [dict get $prm l]] / sqrt([dict get $prm s])}]
    # LSB: the differential step of an n-segment ladder over the span (50 mV for n = 16)
    if {$o(-lsb) eq ""} { set o(-lsb) [expr {2.0 * ($o(-vrt) - $o(-vrb)) / $n}] }
    set out [file normalize $o(-out)]
    file mkdir $out
    set xline "XDUT [join $ports] $o(-cell)"

    set res {}
    set t0 [clock milliseconds]
    foreach c [matchgrid::corners::set_of $o(-set)] {
        set tag [dict get $c tag]
        set cdir [file join $out $tag]
        file mkdir $cdir
        puts "run_bench: $o(-cell) $o(-kind) corner $tag"; flush stdout
        # --- DC (unloaded, loaded) and the two transients
        set vf [file join $cdir dc_values.txt]
        file delete $vf
        flow::spit [file join $cdir dc.cir] [dc_deck $c $vf [file join $cdir tran_mid.txt]]
        flow::ngspice [file join $cdir dc.cir] $cdir
        if {[catch {dc_figures [read_values $vf] $n $o(-vrb) $o(-vrt) $o(-lsb)} f]} { die "$tag: $f (log $cdir/dc.log)" }
        foreach {q v} $f { lappend res [list $q $o(-kind)/$tag $v] }
        if {$o(-tranonly)} continue
        # --- Monte Carlo, mismatch library of the corner, unloaded
        set d [deck_head $c 1]
        append d "Vctl ctl 0 0\n"
        set vf [file join $cdir mc_values.txt]
        file delete $vf
        append d [flow::mc_control $o(-seed) $o(-runs) "  op\n[echo_taps MC $vf]"]
        append d ".end\n"
        flow::spit [file join $cdir mc.cir] $d
        set log [flow::ngspice [file join $cdir mc.cir] $cdir]
        if {![regexp -line "^MC done: (\\d+) runs, seed (\\d+)" $log -> nr sd] || $nr != $o(-runs)} { die "$tag: Monte Carlo did not finish (log $cdir/mc.log)" }
        if {[catch {mc_figures [read_values $vf] $n $o(-runs) $o(-lsb) \
                        [list apply {{n vrb vrt lsb sg k} { lbench::law_sigma $k $n $vrb $vrt $lsb $sg }} $n $o(-vrb) $o(-vrt) $o(-lsb) $sigma_seg]} mf]} {
            die "$tag: $mf (log $cdir/mc.log)"
        }
        foreach {k r} [dict get $mf rel] { lappend res [list tap_sigma_rel $o(-kind)/$tag/T$k $r] }
        lappend res [list tap_sigma $o(-kind)/$tag [dict get $mf tap_sigma]]
        puts "run_bench: $tag MC seed $sd, $nr runs, worst tap T[dict get $mf kmax]"
    }
    if {!$o(-tranonly)} { lappend res [list mc_runs $o(-kind) $o(-runs)] }
    flow::bench::results_exit $out $res $t0 $o(-limits)
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} { lbench::main $::argv }
