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
# spec/corners.tcl tag) offset_mc_mean/offset_mc_sigma/offset_pre_mc_sigma/yield_<L>mV with the
# condition <tag>/mc/<ct>, the runs as offset_mc <tag>/mc/<ct>/run<k>, and mc_runs
# <tag>/mc/<ct>/seed<N> <valid runs>.  Writes DIR/results.txt, DIR/mc_offsets_<ct>.txt per Monte
# Carlo corner and DIR/mc_offsets.txt (the first corner of -mcset: nominal when it is in the set);
# exit 0 pass, 1 a check failed, 2 a tool or input error.  Limit counts (comparator.limits):
# corner = per corner of -set, swing = 3 taps per corner, runs = -runs per Monte Carlo corner,
# one = one per Monte Carlo corner.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
source [file join $top spec corners.tcl]
source [file join $here decks.tcl]

namespace eval ::crun {
    variable T_meta 400e-12    ;# regeneration window: the evaluate phase (half the 800 ps period)
    variable od_regen 1e-3
    variable yield_limits {1e-3 2e-3 3e-3 5e-3 7.5e-3 10e-3}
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

proc ::crun::results_of {log} {
    set out {}
    foreach l [split $log \n] {
        if {[regexp {^RESULT (\S+) (\S+) ?(\S*)\s*$} $l -> q cnd v]} { lappend out [list $q $cnd $v] }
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

proc ::crun::main {argv} {
    variable T_meta; variable od_regen; variable yield_limits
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
            if {"static" in $o(-only)}     { lappend decks [list static_$t [cbench::deck_static $dut $c]] }
            if {"offset_sys" in $o(-only)} { lappend decks [list osys_$t [cbench::deck_offset_sys $dut $c]] }
            if {"resolve" in $o(-only)}    { lappend decks [list resolve_$t [cbench::deck_resolve $dut $c {0.1 0.025 0.0125}]] }
            if {"regen" in $o(-only)}      { lappend decks [list regen_$t [cbench::deck_regen $dut $c $od_regen]] }
            if {"memory" in $o(-only)}     { lappend decks [list memory_$t [cbench::deck_memory $dut $c]] }
            if {"swing" in $o(-only)}      { foreach vr {-0.35 0 0.35} { lappend decks [list swing_${t}_$vr [cbench::deck_swing $dut $c $vr]] } }
            if {"neighbour" in $o(-only)}  { lappend decks [list neigh_$t [cbench::deck_neighbour $dut $c]] }
            if {"power" in $o(-only)}      { lappend decks [list power_$t [cbench::deck_power [expr {$pdut ne "" ? $pdut : $dut}] $c]] }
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
    set res {}
    dict for {name log} $logs {
        set mct [expr {[string match mc_* $name] ? [string range $name 3 end] : ""}]
        foreach r [results_of $log] {
            lassign $r q cnd v
            if {$mct ne ""} { set cnd "$o(-tag)/mc/$mct/$cnd" } else { set cnd "$o(-tag)/$cnd" }
            # the stack's slices share VDDH and VDDL: at the end of the reset phase every slice draws
            # the same static current, so one slice's is the stack's divided by N
            if {$o(-stack) > 0 && $q in {icc_vddh icc_vddl} && [string is double -strict $v]} { set v [expr {$v / double($o(-stack))}] }
            lappend res [list $q $cnd $v]
        }
    }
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
    set all [concat $res $derived]
    set fh [open [file join $out results.txt] w]
    foreach r $all { puts $fh [join $r " "] }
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
