# cace_flow.tcl -- CACE datasheet of the comparator on the schematic or on the extracted layout.
#
#   tclsh cace_flow.tcl -source schematic|rcx -build DIR -cace PATH_TO_cace ?-signoff DIR?
#                       ?-plain RESULTS? ?-docs DIR? ?-jobs 2?
#
#  1. a fresh project copy in DIR (cace/ xschem/; for rcx also gds/comparator.gds from the
#     sign-off folder and netlist/{layout,pex,rcx}/comparator.spice = the flow's LVS, C and RC
#     extractions, written after the GDS so CACE uses them and does not re-extract);
#  2. CACE 2.13 `-s <source>`; exit 0 pass, 2 a spec fails, 1 error (never trusted alone: a
#     run without summary.md or without every parameter's results is an error);
#  3. CACE's numbers -> DIR/cace_results.txt (checker format, SI units), judged by
#     flow/checker.tcl with bench/comparator.limits (Monte Carlo mean and sigma computed here, and
#     the sigma over what the kit's mismatch gives the slice at 27 C tt: run_bench.tcl
#     crun::kit_rel, mc_kit.txt's line of the same netlist tag at nominal);
#  4. with -plain (run_bench.tcl results of the same netlist and corner set): every corner
#     value must agree (offset within 0.1 mV, time within 2 ps, Vce within 2 mV, power within
#     1 %) and the Monte Carlo sigma ratio must lie within [0.5, 2];
#  5. the datasheet (CACE's summary under the flow's verdict) written to -docs when given,
#     pass or fail.
# Last line: "cace_flow comparator <source>: PASS|FAIL (...)".
set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
set top  [file normalize [file join $proj .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]

array set o {-source schematic -build "" -cace "" -signoff "" -plain "" -docs "" -jobs 2}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "cace_flow: unknown option $k"; exit 2 }
    set o($k) $v
}
foreach k {-build -cace} { if {$o($k) eq ""} { puts stderr "cace_flow: $k is required"; exit 2 } }
if {$o(-source) ni {schematic rcx pex}} { puts stderr "cace_flow: -source must be schematic, rcx or pex"; exit 2 }
if {![file executable $o(-cace)]} { puts stderr "cace_flow: CACE not found at '$o(-cace)' (make venv)"; exit 2 }
set cell comparator; set src $o(-source)
set o(-cace) [file normalize $o(-cace)]
set build [file normalize $o(-build)]
set tag [dict get {schematic sch rcx rcx pex pex} $src]
set times {}; set fails {}
proc step {name body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} msg]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend ::times $name $dt
    puts "cace_flow comparator $::src: step $name: [expr {$rc ? "FAILED ($msg)" : "ok"}] in $dt s"
    flush stdout
    if {$rc} { lappend ::fails $name }
    return $rc
}

step project {
    file delete -force $build
    file mkdir $build
    foreach d {cace xschem} { file copy [file join $proj $d] [file join $build $d] }
    if {![file exists $build/cace/$cell.yaml]} { error "datasheet cace/$cell.yaml missing" }
    if {$src in {rcx pex}} {
        set so [file normalize $o(-signoff)]
        file mkdir $build/gds
        file copy [file join $so $cell.gds] $build/gds/$cell.gds
        after 1100   ;# netlists strictly newer than the GDS (1 s mtime resolution)
        # the C netlist without Magic's floating rppd-body capacitors (as run_bench.tcl uses it)
        source [file join $here run_bench.tcl]
        set cc [::crun::clean_floating_caps [file join $so ${cell}_c.spice] [file join $build c_clean.spice]]
        foreach {sub f} [list layout [file join $so ${cell}_lvs.spice] pex $cc rcx [file join $so ${cell}_rc.spice]] {
            file mkdir $build/netlist/$sub
            if {![file exists $f]} { error "extracted netlist $f missing (run the sign-off first)" }
            file copy $f $build/netlist/$sub/$cell.spice
        }
    }
}

if {![llength $fails]} {
    step cace {
        set cwd [pwd]; cd $build
        set rc [catch {exec $o(-cace) cace/$cell.yaml -s $src --run-path runs --no-progress-bar -j $o(-jobs) > $build/cace.log 2>@1} msg opts]
        cd $cwd
        set code [expr {$rc ? ([lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 99) : 0}]
        set ::run [lindex [lsort [glob -nocomplain -type d $build/runs/RUN_*]] end]
        puts "cace_flow comparator $src: CACE exit $code, run [file tail $::run]"
        if {$::run eq "" || ![file exists $::run/summary.md]} { error "no CACE summary (exit $code, log $build/cace.log)" }
        if {$code ni {0 2}} { error "CACE error exit $code (log $build/cace.log)" }
        if {$src ne "schematic" && [regexp -nocase {Extracting (rcx|pex) netlist} [flow::slurp $build/cace.log]]} {
            error "CACE re-extracted the layout with the kit's Magic tech instead of using the flow's netlist"
        }
        set ::cace_code $code
    }
}

proc yflat {file} {
    set d {}
    foreach l [split [flow::slurp $file] \n] { if {[regexp {^(\w+):\s*'?([^']*)'?\s*$} $l -> k v]} { dict set d $k $v } }
    return $d
}
if {![llength $fails]} {
    step results {
        set lines {}; set mc {}; set ncorner 0
        set pars [glob -nocomplain -type d $::run/parameters/*]
        set want [regexp -all -line {^  (corner_\S+|montecarlo):$} [flow::slurp $proj/cace/$cell.yaml]]
        if {[llength $pars] != $want} { error "expected $want parameters in $::run/parameters, found [llength $pars]" }
        foreach pd $pars {
            set par [file tail $pd]
            set datas [glob -nocomplain $pd/run_*/tb_${cell}_*.data $pd/run_*/run_*/tb_${cell}_*.data]
            if {![llength $datas]} { error "no results for $par" }
            foreach f [lsort $datas] {
                set c [yflat [file join [file dirname $f] conditions.yaml]]
                set v [regexp -all -inline {\S+} [flow::slurp $f]]
                if {[llength $v] != 4} { error "$f: expected 4 values, got '$v'" }
                if {$par eq "montecarlo"} {
                    lappend lines "offset_mc $tag/mc/seed[dict get $c iterations] [lindex $v 0]"
                    lappend mc [lindex $v 0]
                } else {
                    set ct [string map {_Tm _T-} [string range $par 7 end]]
                    foreach q {offset_sys tres_12.5m_p vce_max power_total} x $v {
                        set cond [expr {$q eq "vce_max" ? "$tag/$ct/vr0.35/cm1.1" : "$tag/$ct"}]
                        lappend lines "$q $cond $x"
                    }
                    incr ncorner
                }
            }
        }
        set n [llength $mc]
        if {$n != 30} { error "Monte Carlo: $n results, expected 30" }
        set m [expr {[tcl::mathop::+ {*}$mc] / double($n)}]
        set q 0.0; foreach x $mc { set q [expr {$q + ($x - $m) ** 2}] }
        set ::cace_sigma [expr {sqrt($q / ($n - 1))}]
        lappend lines "offset_mc_mean $tag/mc $m" "offset_mc_sigma $tag/mc $::cace_sigma" "mc_runs $tag/cace $n"
        # the sigma over what the kit gives (the montecarlo parameter's conditions: nominal)
        if {![llength [info commands ::crun::kit_rel]]} { source [file join $here run_bench.tcl] }
        lassign [::crun::kit_rel [list [list offset_mc_sigma $tag/mc $::cace_sigma]] \
            [dict get [lindex [matchgrid::corners::set_of nominal] 0] tag]] rel notes
        foreach r $rel { lappend lines [join $r " "] }
        foreach nt $notes { puts "cace_flow comparator $src: $nt" }
        flow::spit $build/cace_results.txt "[join $lines \n]\n"
        set lim ""
        foreach l [split [flow::slurp [file join $here comparator.limits]] \n] {
            lassign $l q mn mx
            switch -- $q {
                offset_sys - tres_12.5m_p - vce_max - power_total { append lim "$q $mn $mx $ncorner\n" }
                offset_mc { append lim "$q $mn $mx 30\n" }
                offset_mc_mean - offset_mc_sigma - offset_mc_sigma_rel - mc_runs { append lim "$q $mn $mx 1\n" }
            }
        }
        flow::spit $build/cace.limits $lim
        set rc [catch {exec tclsh [file join $top flow checker.tcl] $build/cace_results.txt $build/cace.limits > $build/cace_check.log 2>@1}]
        puts "cace_flow comparator $src: checker on CACE numbers: [lindex [split [string trim [flow::slurp $build/cace_check.log]] \n] end]"
        puts [format "cace_flow comparator %s: CACE offset MC mean %.3f mV sigma %.3f mV (30 iterations)" $src [expr {$m*1e3}] [expr {$::cace_sigma*1e3}]]
        if {$rc} { error "checker fails CACE's numbers (see $build/cace_check.log)" }
        if {$::cace_code != 0} { error "CACE reports a failing spec (exit 2)" }
    }
}

if {![llength $fails] && $o(-plain) ne ""} {
    step compare {
        set P {}
        foreach l [split [flow::slurp $o(-plain)] \n] {
            if {[llength $l] == 3} { dict set P "[lindex $l 0] [join [lrange [split [lindex $l 1] /] 1 end] /]" [lindex $l 2] }
        }
        set bad {}; set k 0
        foreach l [split [flow::slurp $build/cace_results.txt] \n] {
            if {[llength $l] != 3} continue
            lassign $l q c v
            if {$q ni {offset_sys tres_12.5m_p vce_max power_total}} continue
            set tol [dict get {offset_sys 1e-4 tres_12.5m_p 2e-12 vce_max 2e-3 power_total rel} $q]
            set key "$q [join [lrange [split $c /] 1 end] /]"
            if {![dict exists $P $key]} { lappend bad "$key missing in the plain bench"; continue }
            set p [dict get $P $key]
            if {$tol eq "rel"} { set ok [expr {abs($v - $p) <= 0.01 * abs($p)}] } else { set ok [expr {abs($v - $p) <= $tol}] }
            if {!$ok} { lappend bad "$key CACE $v plain $p" }
            incr k
        }
        set ps ""
        foreach key [dict keys $P] { if {[string match "offset_mc_sigma *" $key]} { set ps [dict get $P $key] } }
        if {$ps eq ""} { lappend bad "no Monte Carlo sigma in the plain bench" } else {
            set r [expr {$::cace_sigma / $ps}]
            if {$r < 0.5 || $r > 2.0} { lappend bad "sigma ratio CACE/plain $r" }
            puts [format "cace_flow comparator %s: sigma CACE/plain = %.3f" $src $r]
        }
        if {$k < 8} { lappend bad "only $k corner values compared" }
        if {[llength $bad]} { error [join $bad "; "] }
        puts "cace_flow comparator $src: CACE agrees with the plain bench ($k corner values, sigma ratio)"
    }
}

# The datasheet is written whether the slice passes or not (a failing datasheet is the honest
# one): CACE's summary of this run, under the flow's own verdict, which governs (CACE shows an
# unresolved decision, tres 0, as a pass; the checker counts it as a failure).
if {$o(-docs) ne "" && [info exists ::run] && [file exists $::run/summary.md]} {
    step docs {
        set name [expr {$src eq "schematic" ? "comparator_schematic.md" : "comparator.md"}]
        set ck [expr {[file exists $build/cace_check.log] ? [lindex [split [string trim [flow::slurp $build/cace_check.log]] \n] end] : "not run"}]
        set head "<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->\n"
        append head "**Flow verdict on this CACE run ($src): [expr {[llength $::fails] ? "FAIL ([join $::fails {, }])" : "PASS"}]** — "
        append head "flow/checker.tcl on CACE's numbers with bench/comparator.limits: $ck. "
        append head "CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.\n"
        file mkdir $o(-docs)
        flow::spit [file join $o(-docs) $name] "$head[flow::slurp $::run/summary.md]"
        puts "cace_flow comparator $src: datasheet $name -> $o(-docs)"
    }
}
set ok [expr {![llength $fails]}]
puts "cace_flow comparator $src: times (s): $times"
puts "cace_flow comparator $src: [expr {$ok ? "PASS" : "FAIL ($fails)"}]"
exit [expr {!$ok}]
