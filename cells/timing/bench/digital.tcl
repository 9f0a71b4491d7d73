# digital.tcl -- `make digital`: builds and signs off the four digital blocks of issue 8 (abbar,
# encoder, mux, timing), re-simulates their extracted netlists over corners and writes the
# datasheets (cells/<cell>/docs/<cell>.md) and the timing plot (cells/timing/docs/timing.png).
#
#   tclsh digital.tcl ?-build DIR? ?-corners digital? ?-py PYTHON? ?-cells {abbar encoder mux timing}?
#                     ?-extract c? ?-docs 1?
#   -corners: corner set of the timing, mux and short encoder benches (matchgrid::logic_corners:
#             nominal ci speed_worst vce_worst digital); the exhaustive encoder truth table always
#             runs on the spec's `ci` set.
#   -extract: which extracted netlist the benches use: c (Magic C, default) or rc.
# Steps per cell: the schematic in the repository must equal the one the gate list writes now
# (a stale schematic is a FAIL), flow/signoff.tcl's steps, then the benches (the timing bench is
# loaded by four of the drawn sampling switch tgate_m, signed off into <build>/tgate_m and
# extracted like the blocks). The last line is
#   DIGITAL: PASS|FAIL (<per-cell verdicts>)
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow signoff.tcl]

set opt [dict create -build [file join $top build digital] -corners digital -py python3 \
             -cells {abbar encoder mux timing} -extract c -docs 1]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "digital: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set build [file normalize [dict get $opt -build]]
file mkdir $build
set corners [dict get $opt -corners]
set ext [dict get $opt -extract]
set verdict {}
set ok 1
proc note {cell what pass {why ""}} {
    global verdict ok
    dict lappend verdict $cell "$what [expr {$pass ? "ok" : "FAIL"}]"
    if {!$pass} { set ok 0; puts "digital: $cell: $what FAIL $why" } else { puts "digital: $cell: $what ok $why" }
    flush stdout
}
proc tclrun {log args} {
    lassign [flow::run $log [info nameofexecutable] {*}$args] rc out
    return [list $rc $out]
}

set cells [dict get $opt -cells]
# ---- schematics and sign-off
foreach cell $cells {
    set cdir [file join $top cells $cell]
    set bdir [file join $build $cell]
    file mkdir [file join $bdir sch_check]
    lassign [tclrun [file join $bdir sch_check gen.log] [file join $cdir xschem gen_sch.tcl] [file join $bdir sch_check]] rc out
    set same [expr {$rc == 0 && [file exists [file join $bdir sch_check $cell.sch]] &&
                    [flow::slurp [file join $bdir sch_check $cell.sch]] eq [flow::slurp [file join $cdir xschem $cell.sch]]}]
    note $cell "schematic up to date" $same [expr {$same ? "" : "(run tclsh cells/$cell/xschem/gen_sch.tcl)"}]
    set res [signoff::run $cdir $bdir]
    set line [signoff::summary $cell $res]
    puts $line
    note $cell signoff [string match "*: PASS *" $line]
}

# ---- the timing block's load: the drawn sampling switch tgate_m (cells/tgate), signed off here
# so that the timing bench is loaded by its extracted netlist (issue 23)
if {"timing" in $cells} {
    set res [signoff::run [file join $top cells tgate] [file join $build tgate_m] {} tgate_m]
    set line [signoff::summary tgate_m $res]
    puts $line
    note timing "load tgate_m signoff" [string match "*: PASS *" $line]
}

# ---- benches on the extracted netlists
proc bench {cell name script args} {
    global build
    set out [file join $build $cell $name]
    file delete -force $out
    lassign [tclrun [file join $build $cell $name.log] $script -out $out {*}$args] rc txt
    set summ [lindex [regexp -all -inline -line {^checker: .*$} $txt] end]
    note $cell $name [expr {$rc == 0}] "($summ)"
    return $out
}
set tb [dict create]
if {"timing" in $cells} {
    dict set tb timing [bench timing bench [file join $top cells timing bench tb_timing.tcl] \
        -netlist [file join $build timing timing_$ext.spice] -corners $corners \
        -switch [file join $build tgate_m tgate_m_$ext.spice]]
}
if {"encoder" in $cells && "abbar" in $cells} {
    set a [file join $build abbar abbar_$ext.spice]; set e [file join $build encoder encoder_$ext.spice]
    dict set tb encoder_all [bench encoder bench_all [file join $top cells encoder bench tb_encoder.tcl] \
        -abbar $a -encoder $e -corners ci -codes all]
    dict set tb encoder_near [bench encoder bench_near [file join $top cells encoder bench tb_encoder.tcl] \
        -abbar $a -encoder $e -corners $corners -codes near]
}
if {"mux" in $cells} {
    dict set tb mux [bench mux bench [file join $top cells mux bench tb_mux.tcl] \
        -netlist [file join $build mux mux_$ext.spice] -corners $corners]
}

# ---- plot and datasheets
if {[dict get $opt -docs]} {
    source [file join $here datasheet.tcl]
    if {[dict exists $tb timing]} {
        set w [glob -nocomplain [file join [dict get $tb timing] tt_T27_Lnom wave_tt_T27_Lnom.txt]]
        if {[llength $w]} {
            lassign [flow::run [file join $build timing plot.log] [dict get $opt -py] \
                         [file join $here plot_timing.py] [lindex $w 0] [file join $top cells timing docs timing.png]] rc out
            note timing "timing plot" [expr {$rc == 0 && [file exists [file join $top cells timing docs timing.png]]}] $out
        }
    }
    foreach cell $cells {
        if {[catch {datasheet::write $cell $build $tb $corners $ext} err]} { note $cell datasheet 0 $err } else { note $cell datasheet 1 $err }
    }
}
set parts {}
dict for {c v} $verdict { lappend parts "$c: [join $v {, }]" }
puts "DIGITAL: [expr {$ok ? "PASS" : "FAIL"}] ([join $parts {; }])"
exit [expr {!$ok}]
