# comparator_flow.tcl -- everything `make comparator` and `make comparator-mc` do for the slice.
#
#   tclsh comparator_flow.tcl -build DIR -cace PATH_TO_cace -py PATH_TO_python ?-mode check|mc?
#                             ?-set sheet? ?-runs N? ?-seed S? ?-docs DIR? ?-jobs J?
#
# mode check (make comparator):
#   1. sign-off: flow/signoff.tcl cells/comparator, both layouts of cell.tcl: the bare slice
#      (comparator) and the three-slice stack with the array's end rows (comparator_stack3):
#      Magic build, extraction, xschem netlist, KLayout DRC, KLayout LVS, netgen LVS, C and RC
#      extraction, Magic DRC;
#   2. the matched-group checker on the stack (lib/matchgrid/checker.tcl: every row-form quad and
#      mirror group, dummies present, centroids); the 15-slice array of one channel
#      (mag/comparator.tcl MG_SLICES 15): Magic and KLayout DRC across every seam; the slice's
#      area (pitch x width with its share of the end rows) against the limit;
#   3. benches (bench/run_bench.tcl) on the schematic and on the extracted middle slice of the
#      stack (Magic C extraction, -stack 3: its neighbours' coupling included; the power bench on
#      the bare slice's extraction, which has one slice's supplies and clock), corner set -set
#      (default sheet) and RUNS seeded Monte Carlo runs (default 60), each judged by the limits;
#      the extracted systematic offset (offset_sys, typical models) is reported apart from the
#      random part (offset_mc_sigma); the per-net wiring report of the middle slice (wiring.tcl);
#   4. CACE datasheets (bench/cace_flow.tcl) on the schematic (compared with the plain bench)
#      and on the bare slice's extraction (source pex: one slice, its own supplies), copied to docs/;
#   5. yield table and histogram of the Monte Carlo offsets (schematic and extracted).
# mode mc (make comparator-mc): RUNS (default 300) seeded runs on the schematic and the
#   extracted middle slice, histogram PNG + yield table into the docs folder; then what the kit's
#   mismatch gives the extracted slice at the two extreme ci corners (speed_worst, vce_worst:
#   -kitseeds seeds from -seed, -kitruns runs each, in parallel under -jobs) and DIR/mc_kit.txt:
#   the lines of bench/mc_kit.txt (slice and preamp sigma per netlist and corner) as measured here,
#   printed beside the committed ones (the bench judges every Monte Carlo sigma over that file).
# The last line is "COMPARATOR: PASS|FAIL (...)" ("COMPARATOR-MC: ..."). Exit 0 on PASS.
set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
set top  [file normalize [file join $proj .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $top spec corners.tcl]

array set o {-build "" -cace "" -py "" -mode check -set sheet -runs "" -seed 1 -docs "" -jobs 2 -kitseeds 6 -kitruns 40}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "comparator_flow: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-build) eq ""} { puts stderr "comparator_flow: -build DIR is required"; exit 2 }
if {$o(-mode) ni {check mc}} { puts stderr "comparator_flow: -mode must be check or mc"; exit 2 }
if {$o(-runs) eq ""} { set o(-runs) [expr {$o(-mode) eq "mc" ? 300 : 60}] }
set build [file normalize $o(-build)]
set docs [file normalize [expr {$o(-docs) ne "" ? $o(-docs) : [file join $build docs]}]]
file mkdir $build $docs
set ::env(PDK) ihp-sg13g2
set times {}; set verdicts {}; set ok 1
set T0 [clock milliseconds]

proc run_tool {log args} {
    set rc [catch {exec {*}$args > $log 2>@1} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    error "cannot run [lindex $args 0]: $msg"
}
proc step {name body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} msg]
    if {$rc == 2} { set rc 0 }   ;# `return` from the body
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend ::times $name $dt
    set v [expr {$rc == 0 ? ($msg eq "" ? "PASS" : $msg) : "FAIL"}]
    if {$rc} { puts "comparator_flow: $name: $msg" }
    puts "comparator_flow: step $name: $v in $dt s"; flush stdout
    lappend ::verdicts "$name $v"
    if {$v ne "PASS"} { set ::ok 0 }
}
proc last_line {f} { return [lindex [split [string trim [flow::slurp $f]] \n] end] }
proc get {f q cond} {
    foreach l [split [flow::slurp $f] \n] { if {[lindex $l 0] eq $q && [string match $cond [lindex $l 1]]} { return [lindex $l 2] } }
    return ""
}

set so [file join $build signoff]
set stack $so/comparator_stack3/comparator_stack3_c.spice
set bare  $so/comparator/comparator_c.spice
if {$o(-mode) eq "check" || ![file exists $stack] || ![file exists $bare]} {
    step signoff {
        set rc [run_tool $build/signoff.log [info nameofexecutable] [file join $top flow signoff.tcl] $proj $so]
        puts "comparator_flow: [last_line $build/signoff.log]"
        if {$rc} { error "sign-off failed (see $build/signoff.log)" }
        return ""
    }
}
if {$o(-mode) eq "check"} {
    step groups {
        set rc [run_tool $build/groups.log [info nameofexecutable] [file join $top lib matchgrid checker.tcl] $so/comparator_stack3/comparator_stack3.mag]
        puts [flow::slurp $build/groups.log]
        if {$rc} { error "matched-group checker failed" }
        return ""
    }
    step array {
        set rc [run_tool $build/array.log [info nameofexecutable] [file join $::here array.tcl] -out $build/array -n 15 -area $build/area.txt]
        puts "comparator_flow: [last_line $build/array.log]"
        if {$rc} { error "15-slice array fails (see $build/array.log)" }
        return ""
    }
    step wiring {
        set rc [run_tool $build/wiring.log [info nameofexecutable] [file join $::here wiring.tcl] $stack $build/wiring.md]
        puts [flow::slurp $build/wiring.log]
        if {$rc} { error "wiring report failed" }
        file copy -force $build/wiring.md [file join $::docs comparator_wiring.md]
        return ""
    }
}
# benches
set bdir [expr {$o(-mode) eq "mc" ? "mc_" : "bench_"}]
foreach {tag dut} [list sch "" pex $stack] {
    set args [list -out $build/$bdir$tag -tag $tag -seed $o(-seed) -runs $o(-runs) -jobs $o(-jobs)]
    if {$dut ne ""} { lappend args -dut $dut -stack 3 -powerdut $bare }
    if {$o(-mode) eq "check"} { lappend args -set $o(-set) } else { lappend args -set nominal -only {mc} -limits "" }
    step $bdir$tag {
        if {$::dut ne "" && ![file exists $::dut]} { error "no extracted netlist $::dut (sign-off first)" }
        set rc [run_tool $::build/$::bdir$::tag.log [info nameofexecutable] [file join $::here run_bench.tcl] {*}$::args]
        puts "comparator_flow: bench $::tag: [last_line $::build/$::bdir$::tag.log]"
        if {$rc == 2} { error "bench error (see $::build/$::bdir$::tag.log)" }
        if {$rc} { return "FAIL" }
        return ""
    }
}
# systematic (extracted, typical) vs random
set rf $build/${bdir}pex/results.txt
if {[file exists $rf]} {
    puts [format "comparator_flow: extracted offset: systematic %s mV (tt), random sigma %s mV (%s runs)" \
        [expr {[get $rf offset_sys */tt_*] ne "" ? [format %.3f [expr {[get $rf offset_sys */tt_*]*1e3}]] : "-"}] \
        [expr {[get $rf offset_mc_sigma *] ne "" ? [format %.3f [expr {[get $rf offset_mc_sigma *]*1e3}]] : "-"}] $o(-runs)]
}
if {$o(-mode) eq "check" && $o(-cace) ne ""} {
    step cace_sch {
        set rc [run_tool $::build/cace_sch.log [info nameofexecutable] [file join $::here cace_flow.tcl] -source schematic \
            -build $::build/cace_sch -cace $::o(-cace) -plain $::build/bench_sch/results.txt -docs $::docs -jobs $::o(-jobs)]
        puts "comparator_flow: [last_line $::build/cace_sch.log]"
        if {$rc} { return "FAIL" }
        return ""
    }
    step cace_pex {
        set rc [run_tool $::build/cace_pex.log [info nameofexecutable] [file join $::here cace_flow.tcl] -source pex \
            -build $::build/cace_pex -cace $::o(-cace) -signoff $::so/comparator -docs $::docs -jobs $::o(-jobs)]
        puts "comparator_flow: [last_line $::build/cace_pex.log]"
        if {$rc} { return "FAIL" }
        return ""
    }
}
# mode mc: what the kit's mismatch gives the extracted slice at the extreme ci corners, in
# parallel chunks (one run_bench per seed and corner, one ngspice each), and the table mc_kit.txt
# per-run offsets (slice, preamp) of run_bench's mc_offsets_<ct>.txt files
proc offsets_of {files} {
    set s {}; set p {}
    foreach f $files { foreach l [split [flow::slurp $f] \n] { if {[llength $l] == 2 && [string is double -strict [lindex $l 0]]} { lappend s [lindex $l 0]; lappend p [lindex $l 1] } } }
    return [list $s $p]
}
if {$o(-mode) eq "mc"} {
    step kit {
        set chunks {}
        foreach cset {speed_worst vce_worst} {
            for {set k 0} {$k < $::o(-kitseeds)} {incr k} {
                set sd [expr {$::o(-seed) + $k}]
                lappend chunks [list $cset $sd $::build/mc_kit/${cset}_s$sd]
            }
        }
        set pending $chunks; set running {}; set n 0
        while {[llength $pending] || [llength $running]} {
            while {[llength $pending] && [llength $running] < $::o(-jobs)} {
                lassign [lindex $pending 0] cset sd d
                set pending [lrange $pending 1 end]
                file delete -force $d $d.rc $d.log; file mkdir $d
                exec sh -c "[list [info nameofexecutable]] [list [file join $::here run_bench.tcl]] -out [list $d] -tag pex -dut [list $::stack] -stack 3 -only mc -mcset $cset -runs $::o(-kitruns) -seed $sd -limits '' -jobs 1 > [list $d.log] 2>&1; echo \$? > [list $d.rc]" &
                lappend running [list $cset $sd $d]
            }
            after 1000
            set still {}
            foreach r $running {
                lassign $r cset sd d
                if {[file exists $d.rc] && [string trim [flow::slurp $d.rc]] ne ""} {
                    incr n
                    puts "comparator_flow: kit: chunk $n of [llength $chunks] done ($cset, seed $sd, $::o(-kitruns) runs, rc [string trim [flow::slurp $d.rc]])"; flush stdout
                } else { lappend still $r }
            }
            set running $still
        }
        set txt "# mc_kit.txt as measured by make comparator-mc ([clock format [clock seconds] -format %Y-%m-%d -gmt 1])\n"
        foreach {tag dir} [list sch $::build/mc_sch pex $::build/mc_pex] {
            foreach f [glob -nocomplain $dir/mc_offsets_*.txt] {
                lassign [offsets_of [list $f]] s p
                if {[llength $s] < 100} continue
                append txt [format "%-36s %.4g %.4g %d %d\n" $tag/[string range [file rootname [file tail $f]] 11 end] [flow::bench::sample_sigma $s] [flow::bench::sample_sigma $p] [llength $s] $::o(-seed)]
            }
        }
        foreach cset {speed_worst vce_worst} {
            set ct [dict get [lindex [matchgrid::corners::set_of $cset] 0] tag]
            set fs [glob -nocomplain $::build/mc_kit/${cset}_s*/mc_offsets_$ct.txt]
            lassign [offsets_of $fs] s p
            if {[llength $s] < 100} { error "$cset: [llength $s] valid runs, 100 needed" }
            append txt [format "%-36s %.4g %.4g %d %s\n" pex/$ct [flow::bench::sample_sigma $s] [flow::bench::sample_sigma $p] [llength $s] $::o(-seed)..[expr {$::o(-seed) + $::o(-kitseeds) - 1}]]
        }
        flow::spit $::build/mc_kit.txt $txt
        puts "comparator_flow: kit: measured ($::build/mc_kit.txt):\n$txt"
        puts "comparator_flow: kit: committed (bench/mc_kit.txt):\n[join [lsearch -all -inline -not -regexp [split [flow::slurp [file join $::here mc_kit.txt]] \n] {^\s*(#|$)}] \n]"
        return ""
    }
}
if {$o(-py) ne ""} {
    step yield {
        set ins {}
        foreach t {sch pex} { if {[file exists $::build/$::bdir$t/mc_offsets.txt]} { lappend ins "[expr {$t eq "sch" ? "schematic" : "extracted"}]=$::build/$::bdir$t/mc_offsets.txt:0" } }
        if {![llength $ins]} { error "no Monte Carlo offsets" }
        set n $::o(-runs)
        set rc [run_tool $::build/yield.log $::o(-py) [file join $::here plot_mc.py] --png $::docs/comparator_offset_mc$n.png \
            --table $::docs/comparator_yield_mc$n.md --title "comparator slice offset, seed $::o(-seed), $n runs" {*}$ins]
        puts [flow::slurp $::build/yield.log]
        if {$rc} { error "plot_mc failed" }
        return ""
    }
}
set dt [expr {([clock milliseconds] - $T0) / 1000.0}]
puts "comparator_flow: times (s): $times; total $dt"
puts "[expr {$o(-mode) eq "mc" ? "COMPARATOR-MC" : "COMPARATOR"}]: [expr {$ok ? "PASS" : "FAIL"}] ([join $verdicts {, }])"
exit [expr {!$ok}]
