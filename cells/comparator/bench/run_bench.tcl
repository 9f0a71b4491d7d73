# run_bench.tcl -- plain ngspice benches of the comparator slice, judged by flow/checker.tcl.
#
#   tclsh run_bench.tcl -out DIR ?-dut NETLIST | -sch FILE? ?-set tests? ?-seed 1? ?-runs 30?
#                       ?-mcset nominal? ?-runsx N? ?-limits FILE?
#                       ?-only {static offset_sys mc resolve regen memory swing neighbour power}?
#                       ?-jobs 2? ?-tag sch? ?-stack N?
#   -runsx N: Monte Carlo runs at the corners of -mcset after the first (default -runs)
#   -stack N: -dut is the extracted netlist of the N-slice stack (mag/comparator.tcl); the benches
#   measure its middle slice with its neighbours in place (decks.tcl middle_dut);
#   -powerdut NETLIST: the power bench on this netlist (the bare slice's extraction: the stack
#   shares its supplies and clock between its slices)
#
# Corner sets: any name of spec/corners.tcl (nominal ci speed_worst vce_worst), or
#   tests  = ci + the cold latch corner the spec names (ss/wcs/wcs, -40 C, both supplies low),
#   sheet  = tests + sf and fs at 27 C nominal + ss/wcs/wcs at -40 C nominal supplies
#            + ff/bcs/bcs at 85 C high supplies (the datasheet of `make comparator`).
# Benches (decks.tcl): static (currents, gain, bandwidth, preamp offset), offset_sys (threshold
# at the middle and an extreme tap), mc (seeded Monte Carlo offset, -runs runs from seed -seed,
# once per corner of the set -mcset (default nominal): the corner's mismatch library sections,
# temperature and supplies, one ngspice process per corner, in parallel under -jobs), resolve
# (time vs overdrive after a full-scale opposite input), regen (latch regeneration tau and
# metastability), swing (SOA Vce/Vbc and ladder-tap kickback at the taps -0.35, 0, +0.35 V),
# power (per supply, and the clock source).
# Derived results: tau, p_meta (per corner), the worst Vce; per Monte Carlo corner <ct> (its
# spec/corners.tcl tag) offset_mc_mean/offset_mc_sigma/offset_pre_mc_sigma/yield_<L>mV and the
# two sigmas over what the kit's mismatch gives the drawn slice (offset_mc_sigma_rel,
# offset_pre_mc_sigma_rel: crun::kit_rel) with the condition <tag>/mc/<ct>, the runs as
# offset_mc <tag>/mc/<ct>/run<k>, and mc_runs <tag>/mc/<ct>/seed<N> <valid runs>.  Writes DIR/results.txt, DIR/second.txt (issue 28: the
# second methods of the figures, "quantity condition value method ?wrong?": the decks' CHECK lines,
# tau from the decision times, and the decks' waves DIR/*.wave reduced in Tcl by second_waves; the
# comparison is tests/comparator.test's), DIR/mc_offsets_<ct>.txt per Monte
# Carlo corner and DIR/mc_offsets.txt (the first corner of -mcset: nominal when it is in the set);
# exit 0 pass, 1 a check failed, 2 a tool or input error.  Limit counts (comparator.limits):
# corner = per corner of -set, swing = 3 taps per corner, runs = -runs per Monte Carlo corner,
# one = one per Monte Carlo corner.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
source [file join $top flow bench.tcl]
source [file join $top spec corners.tcl]
source [file join $here decks.tcl]

namespace eval ::crun {
    variable T_meta 400e-12    ;# regeneration window: the evaluate phase (half the 800 ps period)
    variable od_regen 1e-3
    variable yield_limits {1e-3 2e-3 3e-3 5e-3 7.5e-3 10e-3}
    variable ods_resolve {0.1 0.025 0.0125}
    variable vrs_swing {-0.35 0 0.35}
}

proc ::crun::corners {name} {
    set base {}
    switch -- $name {
        tests { set base [matchgrid::corners::set_of ci]
                lappend base [matchgrid::corners::resolve {mos ss hbt wcs res wcs cap wcs temp -40 vddl low vddh low}] }
        sheet { set base [corners tests]
                foreach c {
                    {mos sf hbt typ res typ cap typ temp 27 vddl nom vddh nom}
                    {mos fs hbt typ res typ cap typ temp 27 vddl nom vddh nom}
                    {mos ss hbt wcs res wcs cap wcs temp -40 vddl nom vddh nom}
                    {mos ff hbt bcs res bcs cap bcs temp 85 vddl high vddh high}
                } { lappend base [matchgrid::corners::resolve $c] } }
        default { set base [matchgrid::corners::set_of $name] }
    }
    return $base
}

# run decks (list of {name text}) in parallel, at most $jobs ngspice at a time; returns
# dict name -> log text. An ngspice error or a missing 'quit' makes the deck fail.
proc ::crun::run_decks {dir decks jobs} {
    # the kit's .spiceinit plus one thread per ngspice: the OSDI models otherwise start a thread
    # per core in every process, and parallel decks slow each other down 30x
    flow::spit [file join $dir .spiceinit] "[flow::slurp [file join [flow::kit] libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
    set pending $decks; set running {}; set logs {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            lassign [lindex $pending 0] name text
            set pending [lrange $pending 1 end]
            flow::spit [file join $dir $name.cir] $text
            file delete -force [file join $dir $name.rc]
            exec sh -c "cd '$dir' && ngspice -b $name.cir > $name.log 2>&1; echo \$? > $name.rc" &
            dict set running $name [clock milliseconds]
        }
        after 200
        dict for {name t0} $running {
            set rcf [file join $dir $name.rc]
            if {[file exists $rcf] && [string trim [flow::slurp $rcf]] ne ""} {
                set rc [string trim [flow::slurp $rcf]]
                set log [flow::slurp [file join $dir $name.log]]
                set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
                puts "run_bench: $name done in $dt s (rc $rc)"; flush stdout
                if {$rc != 0} { error "ngspice $name exited $rc (see $dir/$name.log)" }
                if {[regexp -line {^(.*(no such vector|[Ee]rror: .*vector|fatal|aborted|Timestep too small).*)$} $log -> l]} {
                    error "ngspice $name: '$l' (see $dir/$name.log)"
                }
                dict set logs $name $log
                dict unset running $name
            }
        }
    }
    return $logs
}

proc ::crun::clean_floating_caps {in out} {
    set lines [flow::spice_lines $in]
    set used {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [string index [lindex $t 0] 0]]
        if {$k in {c .}} continue
        foreach n [lrange $t 1 end] { if {[string first = $n] < 0} { dict set used $n 1 } }
    }
    set o {}; set dropped 0
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [string index [lindex $t 0] 0]] eq "c" && [llength $t] >= 4
            && ![dict exists $used [lindex $t 1]] && ![dict exists $used [lindex $t 2]]} { incr dropped; continue }
        lappend o $l
    }
    if {!$dropped} { return $in }
    flow::spit $out "* $in with $dropped capacitor(s) between device-free nodes removed (run_bench.tcl)\n[join $o \n]\n"
    puts "run_bench: removed $dropped capacitor(s) between device-free nodes"
    return $out
}

# the "<kind> quantity condition ?value?" lines of a log; a line of that kind that does not read
# so stops with an error that names it (it was skipped: its figure then went missing unexplained)
proc ::crun::results_of {log {kind RESULT}} {
    set out {}
    foreach l [split $log \n] {
        if {![string match "$kind *" $l]} continue
        if {![regexp "^$kind (\\S+) (\\S+) ?(\\S*)\\s*\$" $l -> q cnd v]} { error "results_of: cannot read the line '$l'" }
        lappend out [list $q $cnd $v]
    }
    return $out
}

proc ::crun::stats {xs} {
    set n [llength $xs]; set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    set m [expr {$s / $n}]; set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) ** 2}] }
    return [list $m [expr {$n > 1 ? sqrt($q / ($n - 1)) : 0.0}]]
}

# ---- what the kit's mismatch gives the drawn slice (issue 39): every Monte Carlo sigma is judged
# over it (offset_mc_sigma_rel, offset_pre_mc_sigma_rel; comparator.limits: 0.4 .. 2), so a Monte
# Carlo that draws less than the kit's mismatch (none, or not the HBTs') fails at every corner.
#   preamp: the kit's law. P1 (INP vs REFP) and P2 (INN vs REFN) each move the threshold by their
#     Vbe difference: sigma = sqrt(sum over the four input devices of sigma(Vbe)^2), each device
#     its Nx=1 npn13G2 instances (comparator::devices, by base net), sigma(Vbe) = kT/q x the kit's
#     per-instance area sigma / sqrt(instances) at the corner's temperature
#     (flow::bench::npn_vbe_sigma): 3.66 mV at 27 C, 4.36 mV at 85 C, 2.84 mV at -40 C.
#   slice: no law covers the latch (after extraction it adds about as much as the preamp), so the
#     reference is the sample sigma of a long seeded Monte Carlo of the same netlist at the same
#     corner, mc_kit.txt (tests/mc.test mc-floor-5 holds its preamp column to the law). A netlist and
#     corner without a line there get no value: the checker fails it (missing value).
proc ::crun::preamp_law {temp} {
    set n [dict create]
    foreach d [comparator::devices] {
        lassign $d name kind pins attr
        if {$kind ne "npn" || [dict get $pins B] ni {INP REFP INN REFN}} continue
        if {[dict get $attr Nx] != 1} { error "preamp_law: $name is Nx=[dict get $attr Nx], the law counts Nx=1 instances" }
        dict incr n [dict get $pins B]
    }
    if {[lsort [dict keys $n]] ne {INN INP REFN REFP}} { error "preamp_law: the input devices are [dict keys $n], not INP REFP INN REFN" }
    set v 0.0
    dict for {b k} $n { set v [expr {$v + [flow::bench::npn_vbe_sigma $k $temp] ** 2}] }
    return [expr {sqrt($v)}]
}
# mc_kit.txt: dict "<tag>/<corner tag>" -> {slice S preamp P runs N seeds SEEDS}
proc ::crun::kit_table {{file ""}} {
    if {$file eq ""} { set file [file join $::here mc_kit.txt] }
    set d [dict create]; set k 0
    foreach line [split [flow::slurp $file] \n] {
        incr k
        if {[regexp {^\s*(#|$)} $line]} continue
        lassign [regexp -all -inline {\S+} $line] key s p n seeds
        if {[llength [regexp -all -inline {\S+} $line]] != 5 || ![regexp {^[^/]+/[^/]+$} $key] || ![checker::isnum $s] || $s <= 0
            || ![checker::isnum $p] || $p <= 0 || ![string is integer -strict $n] || $n < 100 || [dict exists $d $key]} {
            error "kit_table: $file:$k: expected '<tag>/<corner tag> <slice sigma> <preamp sigma> <runs >= 100> <seeds>' once per key, got '$line'"
        }
        dict set d $key [dict create slice $s preamp $p runs $n seeds $seeds]
    }
    return $d
}
# For every offset_mc_sigma / offset_pre_mc_sigma line of res ({quantity condition value}, the
# condition <tag>/mc/<corner tag>, or <tag>/mc with the corner given: CACE's Monte Carlo) the line
# <quantity>_rel <condition> <sigma over the kit's>; no value where there is no reference or no
# sigma.  Returns {lines notes}.
proc ::crun::kit_rel {res {corner ""} {table ""}} {
    if {$table eq ""} { set table [kit_table] }
    set out {}; set notes {}
    foreach r $res {
        lassign $r q cnd v
        if {$q ni {offset_mc_sigma offset_pre_mc_sigma} || ![regexp {^([^/]+)/mc(?:/([^/]+))?$} $cnd -> tag ct]} continue
        if {$ct eq ""} { set ct $corner }
        set ref ""
        if {$q eq "offset_pre_mc_sigma"} {
            if {[regexp {_T(-?[0-9]+)_} $ct -> temp]} { set ref [preamp_law $temp] } else { lappend notes "$q $cnd: no temperature in the corner '$ct'" }
        } elseif {[dict exists $table $tag/$ct]} {
            set ref [dict get $table $tag/$ct slice]
        } else { lappend notes "$q $cnd: no line '$tag/$ct' in mc_kit.txt (what the kit's mismatch gives this netlist at this corner)" }
        set rel ""
        if {$ref ne "" && [checker::isnum $v]} { set rel [format %.4g [expr {$v / $ref}]] }
        lappend out [list ${q}_rel $cnd $rel]
    }
    return [list $out $notes]
}

# ---- second methods from the waves (issue 28): the decks given a wave name write their waves
# with wrdata; these procs reduce them in Tcl, apart from the decks' meas/let lines (no code in
# common), to the same figures.  ::crun::second_waves writes them to second.txt beside the CHECK
# lines of the decks; tests/comparator.test compares them with results.txt.
# wave file -> dict names {scale v1 ...} cols {name {values} ...}; a line that is not one number
# per column stops with an error that names the file and the line.
proc ::crun::wv_read {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set lines [split [string trimright $txt \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} { error "wv_read: $file line 1: no header of vector names: '[lindex $lines 0]'" }
    set n [llength $names]
    set cols [lrepeat $n {}]
    set k 1
    foreach l [lrange $lines 1 end] {
        incr k
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] != $n} { error "wv_read: $file line $k: [llength $f] fields, $n expected: '$l'" }
        set i 0
        foreach x $f {
            if {![string is double -strict $x]} { error "wv_read: $file line $k: '$x' is not a number: '$l'" }
            lset cols $i end+1 $x; incr i
        }
    }
    if {$k < 3} { error "wv_read: $file: no data lines" }
    set d {}
    foreach nm $names c $cols { dict set d $nm $c }
    return [dict create names $names cols $d]
}
proc ::crun::wv_col {w name} {
    if {![dict exists $w cols $name]} { error "wv_col: no vector '$name' (have [dict get $w names])" }
    return [dict get $w cols $name]
}
# value of y at time `at` (linear between samples)
proc ::crun::wv_at {t y at} {
    set n [llength $t]
    if {$at < [lindex $t 0] || $at > [lindex $t end]} { error "wv_at: $at outside [lindex $t 0]..[lindex $t end]" }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 >= $at} {
            set t0 [lindex $t [expr {$i-1}]]; set y0 [lindex $y [expr {$i-1}]]; set y1 [lindex $y $i]
            if {$t1 == $t0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * double($at - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $y end]
}
# the first time at or after `from` at which y crosses `level` going up (rise) or down (fall),
# linear between samples; "" if it never does
proc ::crun::wv_cross {t y level dir from} {
    set n [llength $t]
    set tp $from; set yp [wv_at $t $y $from]
    for {set i 0} {$i < $n} {incr i} {
        set tc [lindex $t $i]
        if {$tc <= $from} continue
        set yc [lindex $y $i]
        set hit [expr {$dir eq "rise" ? ($yp < $level && $yc >= $level) : ($yp > $level && $yc <= $level)}]
        if {$hit} { return [expr {$tp + double($level - $yp) * ($tc - $tp) / ($yc - $yp)}] }
        set tp $tc; set yp $yc
    }
    return ""
}
# samples of y in [from, to] plus the values at both ends; extreme: max or min
proc ::crun::wv_extreme {t y from to extreme} {
    set v [list [wv_at $t $y $from] [wv_at $t $y $to]]
    foreach tc $t yc $y { if {$tc > $from && $tc < $to} { lappend v $yc } }
    return [tcl::mathfunc::$extreme {*}$v]
}
# time average of y over [from, to], trapezoids between samples
proc ::crun::wv_avg {t y from to} {
    set a 0.0
    set tp $from; set yp [wv_at $t $y $from]
    foreach tc $t yc $y {
        if {$tc <= $from} continue
        if {$tc >= $to} { set yc [wv_at $t $y $to]; set tc $to }
        set a [expr {$a + 0.5 * ($yp + $yc) * ($tc - $tp)}]
        set tp $tc; set yp $yc
        if {$tc >= $to} break
    }
    return [expr {$a / ($to - $from)}]
}
# list arithmetic on vectors of the same scale
proc ::crun::wv_map {expr args} {
    set out {}
    foreach {*}$args { lappend out [expr $expr] }
    return $out
}
# second methods of the figures of one corner from the wave files in dir; returns lines
# {q cond value method wrong}: wrong = what a wrong reduction of the same waves gives (the smaller
# of the two crossings for tres, the least group for vce_max, the falling crossing for the
# latch times ...; the planted faults of tests/comparator.test feed it to the comparison)
proc ::crun::second_waves {dir c tag benches {nslice 1}} {
    variable ods_resolve; variable vrs_swing; variable od_regen; variable T_meta
    set t [dict get $c tag]; set vl [dict get $c vddl]; set vh [dict get $c vddh]
    set out {}
    if {"static" in $benches} {
        set w [wv_read [file join $dir static_$t.ac.wave]]
        set f [wv_col $w frequency]; set g [wv_col $w g]
        set g0 [wv_at $f $g 1e7]
        set f3 [wv_cross $f $g [expr {$g0 / sqrt(2.0)}] fall 1e7]
        # wrong: the frequency where the gain has fallen to half (a -6 dB point)
        lappend out [list f3db $tag/$t $f3 waves [wv_cross $f $g [expr {$g0 / 2.0}] fall 1e7]]
        # supply currents at the end of the reset phase (800..880 ps); the stack: one slice's share
        set w [wv_read [file join $dir static_$t.tran.wave]]
        set tt [wv_col $w time]
        foreach q {icc_vddh icc_vddl} v {i(VH) i(VL)} {
            set i [expr {-[wv_avg $tt [wv_col $w $v] 800e-12 880e-12] / $nslice}]
            lappend out [list $q $tag/$t $i waves ""]
        }
    }
    if {"resolve" in $benches} {
        foreach od $ods_resolve {
            set m [format %g [expr {$od*1e3}]]
            foreach pn {p n} {
                set w [wv_read [file join $dir resolve_${t}_${m}m_$pn.wave]]
                set tt [wv_col $w time]
                lassign [expr {$pn eq "p" ? {v(out) v(outb)} : {v(outb) v(out)}}] q qb
                set ta [wv_cross $tt [wv_col $w $q] [expr {$vl/2.0}] rise 900e-12]
                set tb [wv_cross $tt [wv_col $w $qb] [expr {$vl/2.0}] fall 900e-12]
                if {$ta eq "" || $tb eq ""} { set r ""; set wr "" } else {
                    set r [expr {($ta > $tb ? $ta : $tb) - 910e-12}]; set wr [expr {($ta < $tb ? $ta : $tb) - 910e-12}]
                }
                lappend out [list tres_${m}m_$pn $tag/$t $r waves $wr]
            }
        }
    }
    if {"regen" in $benches} {
        set tl {}
        foreach k {a b} {
            foreach pn {p n} {
                set w [wv_read [file join $dir regen_${t}_$k$pn.wave]]
                set tt [wv_col $w time]
                set op [wv_col $w v(x1.op)]; set on [wv_col $w v(x1.on)]
                set sep [expr {$pn eq "p" ? [wv_map {$a - $b} a $op b $on] : [wv_map {$b - $a} a $op b $on]}]
                set lv [list d [expr {$vh/2.0}]]
                if {$k eq "a"} { set lv [list 30 0.03 300 0.3 d [expr {$vh/2.0}]] }
                # wrong: the 30 and 300 mV levels swapped; the decision level on the other edge
                # (the separation falling through it at the reset)
                set wl [dict create 30 {0.3 rise} 300 {0.03 rise} d [list [expr {$vh/2.0}] fall]]
                foreach {nm v} $lv {
                    set x [wv_cross $tt $sep $v rise 900e-12]
                    set y [wv_cross $tt $sep {*}[dict get $wl $nm] 900e-12]
                    set x [expr {$x eq "" ? "" : $x - 910e-12}]; set y [expr {$y eq "" ? "" : $y - 910e-12}]
                    lappend out [list tl${nm}_$k$pn $tag/$t $x waves $y]
                    dict set tl $nm$k$pn $x
                }
            }
        }
        # tau from the 30 -> 300 mV growth, tau_decision from the decision times at od and 10 od,
        # p_meta = 2 Vmin / LSB with Vmin = od exp(-(T_meta - t_d(od)) / tau)
        if {[catch {
            set a30 [expr {([dict get $tl 30ap] + [dict get $tl 30an]) / 2.0}]
            set a300 [expr {([dict get $tl 300ap] + [dict get $tl 300an]) / 2.0}]
            set da [expr {([dict get $tl dap] + [dict get $tl dan]) / 2.0}]
            set db [expr {([dict get $tl dbp] + [dict get $tl dbn]) / 2.0}]
            set tau [expr {($a300 - $a30) / log(10.0)}]
            set taud [expr {($da - $db) / log(10.0)}]
            set pm [expr {2.0 * $od_regen * exp(-($T_meta - $da) / $tau) / $cbench::lsb}]
        }]} { set tau ""; set taud ""; set pm "" }
        lappend out [list tau $tag/$t $tau waves ""] [list tau_decision $tag/$t $taud waves ""] [list p_meta $tag/$t $pm waves ""]
    }
    if {"swing" in $benches} {
        foreach vr $vrs_swing {
            set w [wv_read [file join $dir swing_${t}_$vr.wave]]
            set tt [wv_col $w time]; set end [lindex $tt end]
            set pp [wv_col $w v(x1.pp)]; set pn [wv_col $w v(x1.pn)]; set e1 [wv_col $w v(e1)]; set e2 [wv_col $w v(e2)]
            # Vce of the four npn groups: P1A PN-E1, P1B PP-E1, P2A PP-E2, P2B PN-E2
            set m {}
            foreach {cv ev} [list $pn $e1 $pp $e1 $pp $e2 $pn $e2] {
                lappend m [wv_extreme $tt [wv_map {$a - $b} a $cv b $ev] 100e-12 $end max]
            }
            set cnd $tag/$t/vr[format %g $vr]/cm1.1
            lappend out [list vce_max $cnd [tcl::mathfunc::max {*}$m] waves [tcl::mathfunc::min {*}$m]]
            # Vcb of the groups (bases INP REFP INN REFN): the largest, and the forward Vbc (the
            # least Vcb, negated); wrong: the least group's maximum / the largest group's minimum
            set hi {}; set lo {}
            foreach {cv bv} [list $pn [wv_col $w v(inp)] $pp [wv_col $w v(refp)] $pp [wv_col $w v(inn)] $pn [wv_col $w v(refn)]] {
                set vcb [wv_map {$a - $b} a $cv b $bv]
                lappend hi [wv_extreme $tt $vcb 100e-12 $end max]; lappend lo [wv_extreme $tt $vcb 100e-12 $end min]
            }
            lappend out [list vcb_max $cnd [tcl::mathfunc::max {*}$hi] waves [tcl::mathfunc::min {*}$hi]]
            lappend out [list vbc_fwd $cnd [expr {-[tcl::mathfunc::min {*}$lo]}] waves [expr {-[tcl::mathfunc::max {*}$lo]}]]
            set kp [wv_map {$a - $b} a [wv_col $w v(refp)] b [wv_col $w v(trp)]]
            set kn [wv_map {$a - $b} a [wv_col $w v(refn)] b [wv_col $w v(trn)]]
            set k0 [wv_at $tt $kp 890e-12]; set k1 [wv_at $tt $kp 1690e-12]
            # wrong: the tap error at the decision edge instead of the next one
            lappend out [list kick_residual $cnd [expr {abs($k1 - $k0)}] waves [expr {abs([wv_at $tt $kp 910e-12] - $k0)}]]
            set up [expr {[wv_extreme $tt $kp 900e-12 1290e-12 max] - $k0}]; set dn [expr {$k0 - [wv_extreme $tt $kp 900e-12 1290e-12 min]}]
            lappend out [list kick_peak $cnd [expr {max($up, $dn)}] waves [expr {min($up, $dn)}]]
            # the same of REFP - REFN (kick_diff_peak) and of the tap after the decision window
            # (input_couple, 1290..1690 ps); wrong: the smaller of rise and fall
            set kd [wv_map {$a - $b} a $kp b $kn]; set d0 [wv_at $tt $kd 890e-12]
            set up [expr {[wv_extreme $tt $kd 900e-12 1290e-12 max] - $d0}]; set dn [expr {$d0 - [wv_extreme $tt $kd 900e-12 1290e-12 min]}]
            lappend out [list kick_diff_peak $cnd [expr {max($up, $dn)}] waves [expr {min($up, $dn)}]]
            set up [expr {[wv_extreme $tt $kp 1290e-12 1690e-12 max] - $k0}]; set dn [expr {$k0 - [wv_extreme $tt $kp 1290e-12 1690e-12 min]}]
            lappend out [list input_couple $cnd [expr {max($up, $dn)}] waves [expr {min($up, $dn)}]]
        }
    }
    if {"power" in $benches} {
        set w [wv_read [file join $dir power_$t.wave]]
        set tt [wv_col $w time]
        set ph [expr {[wv_avg $tt [wv_map {-$a} a [wv_col $w i(VH)]] 900e-12 3300e-12] * $vh}]
        set pl [expr {[wv_avg $tt [wv_map {-$a} a [wv_col $w i(VL)]] 900e-12 3300e-12] * $vl}]
        # the clock: what a driver on VDDH delivers, the source's current out of its + terminal
        set ick [wv_col $w i(VCK)]
        set pk [expr {[wv_avg $tt [wv_map {$a < 0 ? -$a : 0.0} a $ick] 900e-12 3300e-12] * $vh}]
        # (no wrong reduction for power_clock: the part the ideal source takes back is as large)
        lappend out [list power_clock $tag/$t $pk waves ""] [list power_total $tag/$t [expr {$ph + $pl + $pk}] waves [expr {$ph + $pl}]]
    }
    return $out
}

proc ::crun::main {argv} {
    variable T_meta; variable od_regen; variable yield_limits; variable ods_resolve; variable vrs_swing
    array set o [list -out "" -dut "" -sch [file join $::here .. xschem comparator.sch] -set tests \
        -seed 1 -runs 30 -mcset nominal -limits [file join $::here comparator.limits] \
        -only {static offset_sys mc resolve regen memory swing neighbour power} -jobs 2 -tag sch -stack 0 -powerdut "" -runsx ""]
    foreach {k v} $argv {
        if {![info exists o($k)]} { puts stderr "run_bench: unknown option '$k'"; return 2 }
        set o($k) $v
    }
    if {$o(-out) eq ""} { puts stderr "run_bench: -out DIR is required"; return 2 }
    if {$o(-runsx) eq ""} { set o(-runsx) $o(-runs) }
    set ::env(PDK) ihp-sg13g2
    set out [file normalize $o(-out)]
    file mkdir $out
    set T0 [clock milliseconds]
    if {[catch {
        if {$o(-dut) eq ""} {
            set dut [flow::xschem_netlist [file normalize $o(-sch)] [file join $out comparator.spice]]
        } else {
            set dut [file normalize $o(-dut)]
            if {![file exists $dut]} { error "netlist '$dut' does not exist" }
            # -stack N: the DUT is the extracted N-slice stack; the benches measure its middle slice
            if {$o(-stack) > 0} { set dut [cbench::middle_dut $dut $o(-stack) [file join $out dut_middle.spice]] }
        }
        # -powerdut: the power bench on another netlist of the same slice (the stack shares its
        # supplies and clock between its slices: the bare slice's extraction gives one slice's power)
        set pdut ""
        if {$o(-powerdut) ne ""} {
            if {![file exists $o(-powerdut)]} { error "netlist '$o(-powerdut)' does not exist" }
            set pdut [clean_floating_caps [file normalize $o(-powerdut)] [file join $out dut_power_clean.spice]]
        }
        # extracted netlists: drop capacitors between two nodes that no device touches (Magic's
        # rppd body nodes coupled to each other: floating, a singular matrix at DC; flow.tcl's
        # split_body_caps handles a body coupled to a real node only)
        set dut [clean_floating_caps $dut [file join $out dut_clean.spice]]
        set txt [flow::slurp $dut]
        if {![regexp -nocase -line {^\.subckt\s+comparator\s+VDDH\s+VDDL\s+VSS\s+INP\s+INN\s+REFP\s+REFN\s+CKH\s+IBIAS\s+OUT\s+OUTB\s+E1\s+E2\s*$} $txt]} {
            error "netlist '$dut' has no '.subckt comparator VDDH VDDL VSS INP INN REFP REFN CKH IBIAS OUT OUTB E1 E2'"
        }
        set counts [flow::count_devices $dut comparator]
        puts "run_bench: DUT $dut devices: $counts"
        set cs [corners $o(-set)]
        set mcs [expr {"mc" in $o(-only) && $o(-runs) > 0 ? [corners $o(-mcset)] : {}}]
        set decks {}
        foreach c $cs {
            set t [dict get $c tag]
            if {"static" in $o(-only)}     { lappend decks [list static_$t [cbench::deck_static $dut $c static_$t]] }
            if {"offset_sys" in $o(-only)} { lappend decks [list osys_$t [cbench::deck_offset_sys $dut $c]] }
            if {"resolve" in $o(-only)}    { lappend decks [list resolve_$t [cbench::deck_resolve $dut $c $ods_resolve resolve_$t]] }
            if {"regen" in $o(-only)}      { lappend decks [list regen_$t [cbench::deck_regen $dut $c $od_regen regen_$t]] }
            if {"memory" in $o(-only)}     { lappend decks [list memory_$t [cbench::deck_memory $dut $c]] }
            if {"swing" in $o(-only)}      { foreach vr $vrs_swing { lappend decks [list swing_${t}_$vr [cbench::deck_swing $dut $c $vr 1.1 swing_${t}_$vr]] } }
            if {"neighbour" in $o(-only)}  { lappend decks [list neigh_$t [cbench::deck_neighbour $dut $c]] }
            if {"power" in $o(-only)}      { lappend decks [list power_$t [cbench::deck_power [expr {$pdut ne "" ? $pdut : $dut}] $c power_$t]] }
        }
        # Monte Carlo first (the longest decks): one deck per corner of -mcset, same seed
        set mcdecks {}
        foreach c $mcs {
            set nr [expr {[llength $mcdecks] == 0 ? $o(-runs) : $o(-runsx)}]
            lappend mcdecks [list mc_[dict get $c tag] [cbench::deck_offset_mc $dut $c $o(-seed) $nr]]
            dict set mcruns [dict get $c tag] $nr
        }
        set decks [concat $mcdecks $decks]
        set logs [run_decks $out $decks $o(-jobs)]
    } msg]} { puts stderr "run_bench: $msg"; return 2 }

    # ---- collect and derive
    set res {}; set sec {}
    if {[catch {
    dict for {name log} $logs {
        set mct [expr {[string match mc_* $name] ? [string range $name 3 end] : ""}]
        # second methods echoed by the decks (CHECK lines: the operating point, the DC slope)
        foreach r [results_of $log CHECK] {
            lassign $r q cnd v
            if {$o(-stack) > 0 && $q in {icc_vddh icc_vddl} && [string is double -strict $v]} { set v [expr {$v / double($o(-stack))}] }
            lappend sec [list $q $o(-tag)/$cnd $v [dict get {icc_vddh op icc_vddl opbound gain dcslope} $q]]
        }
        foreach r [results_of $log] {
            lassign $r q cnd v
            if {$mct ne ""} { set cnd "$o(-tag)/mc/$mct/$cnd" } else { set cnd "$o(-tag)/$cnd" }
            # the stack's slices share VDDH and VDDL: at the end of the reset phase every slice draws
            # the same static current, so one slice's is the stack's divided by N
            if {$o(-stack) > 0 && $q in {icc_vddh icc_vddl} && [string is double -strict $v]} { set v [expr {$v / double($o(-stack))}] }
            lappend res [list $q $cnd $v]
        }
    }
    } msg]} { puts stderr "run_bench: $msg"; return 2 }
    set derived {}
    # tau and metastability per corner (regen): tau from the exponential growth (30 -> 300 mV of
    # latch differential) at od_regen; the decision time t_d(od) = t0 - tau*ln(od) extrapolated to
    # the input Vmin that decides exactly at T_meta: Vmin = od*exp(-(T_meta - t_d(od))/tau);
    # P(metastable) per decision = 2*Vmin/LSB (input uniform over one LSB around the threshold,
    # the +-Vmin window: twice the one-sided figure of docs/spec.md section 5).
    set by {}
    foreach r $res { lassign $r q cnd v; if {[string match tl* $q]} { dict set by $cnd $q $v } }
    dict for {cnd d} $by {
        if {[catch {
            set t30  [expr {([dict get $d tl30_ap] + [dict get $d tl30_an]) / 2.0}]
            set t300 [expr {([dict get $d tl300_ap] + [dict get $d tl300_an]) / 2.0}]
            set tda  [expr {([dict get $d tld_ap] + [dict get $d tld_an]) / 2.0}]
            set tdb  [expr {([dict get $d tld_bp] + [dict get $d tld_bn]) / 2.0}]
            set tau [expr {($t300 - $t30) / log(10.0)}]
            set tau_dec [expr {($tda - $tdb) / log(10.0)}]
            set vmin [expr {$od_regen * exp(-($T_meta - $tda) / $tau)}]
            set pm [expr {2.0 * $vmin / $cbench::lsb}]
            lappend derived [list tau $cnd [format %.4g $tau]] [list tau_decision $cnd [format %.4g $tau_dec]] \
                [list p_meta $cnd [format %.3g $pm]]
            # second method of tau: the decision times at od and 10 od (other transients, other levels)
            lappend sec [list tau $cnd [format %.4g $tau_dec] decision ""]
        }]} { lappend derived [list tau $cnd ""] [list tau_decision $cnd ""] [list p_meta $cnd ""] }
    }
    # neighbour kickback: threshold shift of A caused by B (both share the taps)
    set tp {}
    foreach r $res { lassign $r q cnd v; if {$q in {offset_sys_tap thr_tap_pair}} { dict set tp $cnd $q $v } }
    dict for {cnd d} $tp {
        if {[dict exists $d thr_tap_pair]} {
            if {[catch {format %.4g [expr {[dict get $d thr_tap_pair] - [dict get $d offset_sys_tap]}]} ks]} { set ks "" }
            lappend derived [list kick_shift $cnd $ks]
        }
    }
    # Monte Carlo, per corner of -mcset
    set first 1
    foreach c $mcs {
        set ct [dict get $c tag]; set base "$o(-tag)/mc/$ct"
        set mcv {}; set mcp {}
        foreach r $res {
            lassign $r q cnd v
            if {![string match $base/run* $cnd]} continue
            if {$q eq "offset_mc" && [string is double -strict $v]} { lappend mcv $v }
            if {$q eq "offset_pre_mc" && [string is double -strict $v]} { lappend mcp $v }
        }
        set done "did not finish"
        regexp -line {^MC done: (\d+) runs, seed (\d+)} [dict get $logs mc_$ct] -> nr sd
        if {[info exists nr]} { set done "$nr runs done, seed $sd"; unset nr sd }
        puts "run_bench: MC $ct ($o(-tag)): seed $o(-seed), [llength $mcv] valid runs of [dict get $mcruns $ct] ($done)"
        if {[llength $mcv] > 1} {
            lassign [stats $mcv] m sd
            lappend derived [list offset_mc_mean $base [format %.4g $m]] [list offset_mc_sigma $base [format %.4g $sd]]
            lappend derived [list mc_runs $base/seed$o(-seed) [llength $mcv]]
            foreach lim $yield_limits {
                set k 0; foreach x $mcv { if {abs($x) <= $lim} { incr k } }
                lappend derived [list yield_[format %g [expr {$lim*1e3}]]mV $base [format %.4g [expr {100.0 * $k / [llength $mcv]}]]]
            }
            set txt "# comparator offset Monte Carlo ($o(-tag), $ct): seed $o(-seed), [llength $mcv] runs, V; columns: comparator preamp\n"
            foreach a $mcv b $mcp { append txt "$a $b\n" }
            flow::spit [file join $out mc_offsets_$ct.txt] $txt
            if {$first} { flow::spit [file join $out mc_offsets.txt] $txt }
            if {[llength $mcp] > 1} {
                lassign [stats $mcp] m2 sd2
                lappend derived [list offset_pre_mc_sigma $base [format %.4g $sd2]]
            }
            puts [format "run_bench: MC %s (%s): offset sigma %.3f mV, mean %.3f mV (seed %s, %d runs)" \
                $ct $o(-tag) [expr {$sd*1e3}] [expr {$m*1e3}] $o(-seed) [llength $mcv]]
        }
        set first 0
    }
    lassign [kit_rel $derived] rel notes
    foreach n $notes { puts "run_bench: $n" }
    lappend derived {*}$rel
    set all [concat $res $derived]
    set fh [open [file join $out results.txt] w]
    foreach r $all { puts $fh [join $r " "] }
    close $fh
    # second methods: the decks' CHECK lines and the waves reduced in Tcl (second_waves)
    if {[catch {
        foreach c $cs { lappend sec {*}[second_waves $out $c $o(-tag) $o(-only) [expr {$o(-stack) > 0 ? $o(-stack) : 1}]] }
    } msg]} { puts stderr "run_bench: second methods: $msg"; return 2 }
    set fh [open [file join $out second.txt] w]
    puts $fh "# second methods of the figures in results.txt (run_bench.tcl): quantity condition value method ?wrong reduction?"
    foreach r $sec { puts $fh [join $r " "] }
    close $fh
    puts "run_bench: [llength $all] results in $out/results.txt ([expr {([clock milliseconds]-$T0)/1000.0}] s)"
    if {$o(-limits) eq ""} { return 0 }
    # limits with expected counts for this run: per-corner quantities x corners, swing x 3 taps
    set nc [llength $cs]; set nmc [llength $mcs]
    set lim ""
    foreach line [split [flow::slurp $o(-limits)] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        lassign $line q mn mx kind
        set bench [lindex [split $kind :] 0]
        set mult  [lindex [split $kind :] 1]
        set need 1
        foreach b [split $bench +] { if {$b ni $o(-only)} { set need 0 } }
        if {!$need} continue
        switch -- $mult {
            corner { set n $nc }
            swing  { set n [expr {3 * $nc}] }
            runs   { set n [expr {$nmc > 0 ? $o(-runs) + $o(-runsx) * ($nmc - 1) : 0}] }
            one    { set n $nmc }
            default { set n "" }
        }
        if {$bench eq "mc" && $o(-runs) <= 1} continue
        append lim "$q $mn $mx $n\n"
    }
    set lf [file join $out limits.txt]
    flow::spit $lf $lim
    return [::checker::run [file join $out results.txt] $lf]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::crun::main $::argv]
}
