# quad_flow.tcl -- everything `make quad` and `make quad-mc` do for the npn13G2 quad.
#
#   tclsh quad_flow.tcl -build DIR -cace PATH_TO_cace -py PATH_TO_python ?-mode check|mc?
#                       ?-runs N? ?-seed S? ?-docs DIR?
#
# mode check (make quad), for both variants quad_e2 and quad_e4:
#   1. sign-off: flow/signoff.tcl cells/quad (Magic build, extraction, xschem netlist, KLayout DRC,
#      KLayout LVS, netgen LVS, C and RC extraction, Magic DRC);
#   2. the matched-group checker on each layout (lib/matchgrid/checker.tcl) and the routing
#      symmetry report of quad_draw (lengths, vias, crossings of A and B equal);
#   3. re-simulation: bench/run_bench.tcl on the schematic netlist and on the RC-extracted layout
#      (corners of the ci set + seeded Monte Carlo, RUNS runs, default 30), judged by the limits;
#   4. CACE datasheets on the schematic and on the extracted layout (bench/cace_flow.tcl), copied
#      to docs/ (DIR/docs when -docs is not given);
#   5. yield-versus-offset-limit table and histogram of the re-simulation Monte Carlo.
# mode mc (make quad-mc): seeded Monte Carlo with RUNS (default 500) runs on the schematic and the
#   extracted netlist of both variants; histogram PNG and yield table written to the docs folder.
# The last line is "QUAD: PASS|FAIL (...)" (mode mc: "QUAD-MC: ...").  Exit 0 on PASS.
set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
set top  [file normalize [file join $proj .. ..]]
source [file join $top flow flow.tcl]

array set o {-build "" -cace "" -py "" -mode check -runs "" -seed 1 -docs ""}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "quad_flow: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-build) eq ""} { puts stderr "quad_flow: -build DIR is required"; exit 2 }
if {$o(-mode) ni {check mc}} { puts stderr "quad_flow: -mode must be check or mc"; exit 2 }
if {$o(-runs) eq ""} { set o(-runs) [expr {$o(-mode) eq "mc" ? 500 : 30}] }
set build [file normalize $o(-build)]
set docs [file normalize [expr {$o(-docs) ne "" ? $o(-docs) : [file join $build docs]}]]
file mkdir $build $docs
set variants {quad_e2 quad_e4}
set times {}; set parts {}; set ok 1
set T0 [clock milliseconds]

proc run_tool {log args} {
    set rc [catch {exec {*}$args > $log 2>@1} msg opts]
    if {$rc == 0} { return 0 }
    if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { return [lindex [dict get $opts -errorcode] 2] }
    return 99
}
proc lines_of {log re} { return [lsearch -all -inline -regexp [split [flow::slurp $log] \n] $re] }
proc step {name body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} msg]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    lappend ::times $name $dt
    if {$rc} { set ::ok 0; lappend ::parts "$name FAIL"; puts "quad_flow: $name FAILED in $dt s: $msg" } else {
        lappend ::parts "$name ok"; puts "quad_flow: $name ok in $dt s"
    }
    flush stdout
    return $rc
}
set so [file join $build signoff]

# ---------------------------------------------------------------- sign-off (both modes need it)
if {$o(-mode) eq "check" || ![file exists [file join $so quad_e4 quad_e4_rc.spice]]} {
    step signoff {
        set rc [run_tool $build/signoff.log tclsh [file join $top flow signoff.tcl] $proj $so]
        puts [join [lines_of $build/signoff.log {^SIGNOFF|FAIL}] \n]
        if {$rc || ![regexp -line {^SIGNOFF quad: PASS} [flow::slurp $build/signoff.log]]} { error "sign-off failed (log $build/signoff.log)" }
        foreach v $variants {
            puts "quad_flow: $v step times: [join [lmap l [split [string trim [flow::slurp $so/$v/signoff.txt]] \n] {lrange $l 0 2}] {; }]"
        }
    }
}

if {$o(-mode) eq "check"} {
    step checker {
        foreach v $variants {
            set rc [run_tool $build/checker_$v.log tclsh [file join $top lib matchgrid checker.tcl] [file join $so $v $v.mag]]
            puts "quad_flow: $v: [string trim [flow::slurp $build/checker_$v.log]]"
            if {$rc || ![regexp {GROUP \S+ PASS} [flow::slurp $build/checker_$v.log]]} { error "checker fails $v" }
            set r [flow::slurp [file join $so $v $v.route.txt]]
            if {![regexp -line {^symmetric 1$} $r]} { error "$v routing is not symmetric: [regexp -inline -line {^diff .*$} $r]" }
            puts "quad_flow: $v routing symmetric (A/B lengths, vias, crossings equal)"
        }
    }
    step views {
        foreach v $variants {
            set png [file join $docs ${v}_layout.png]
            set rc [run_tool $build/view_$v.log $::env(PYTHON_EXE) [file join $here layout_png.py] [file join $so $v $v.gds] $png 900]
            if {$rc || ![file exists $png] || [file size $png] > 200000} { error "layout view of $v failed or too large (log $build/view_$v.log)" }
            foreach {kind f} [list schematic $v.sch symbol $v.sym] {
                set svg [file join $docs ${v}_$kind.svg]
                file delete -force $svg
                catch {exec xschem -x -q --rcfile [file join $proj xschem xschemrc] --tcl "set dark_colorscheme 0" \
                           --command "xschem zoom_full; xschem print svg $svg" [file join $proj xschem $f] 2>@1}
                if {![file exists $svg] || [regexp -all {<path|<text} [flow::slurp $svg]] < 5} { error "xschem drew no $kind of $v" }
            }
        }
        puts "quad_flow: layout PNGs and schematic/symbol SVGs in $docs"
    }
    foreach v $variants {
        foreach {tag net} [list sch [file join $so $v ${v}_sch.spice] rcx [file join $so $v ${v}_rc.spice]] {
            step bench_${v}_$tag {
                set rc [run_tool $build/bench_${v}_$tag.log tclsh [file join $here run_bench.tcl] -dut $net -cell $v \
                            -out $build/bench/${v}_$tag -tag $tag -runs $o(-runs) -seed $o(-seed) -limits [file join $here $v.limits]]
                puts [join [lines_of $build/bench_${v}_$tag.log {^(run_bench: .*(MC|systematic|seed)|FAIL|checker:)}] \n]
                if {$rc} { error "bench exit $rc (log $build/bench_${v}_$tag.log)" }
            }
        }
    }
    if {$o(-cace) ne ""} {
        foreach v $variants {
            foreach {src tag} {schematic sch rcx rcx} {
                step cace_${v}_$src {
                    set rc [run_tool $build/cace_${v}_$src.log tclsh [file join $here cace_flow.tcl] -cell $v -source $src \
                                -build $build/cace/${v}_$src -cace $o(-cace) -signoff $so/$v \
                                -plain $build/bench/${v}_$tag/results.txt -docs $build/cace_docs]
                    puts [join [lines_of $build/cace_${v}_$src.log {(CACE offset|agrees|checker on|PASS|FAIL)}] \n]
                    if {$rc} { error "CACE flow failed (log $build/cace_${v}_$src.log)" }
                    set md [file join $build cace_docs ${v}_$src.md]
                    if {![file exists $md]} { error "no datasheet $md" }
                    file copy -force $md $docs
                }
            }
        }
    }
}

# ---------------------------------------------------------------- Monte Carlo statistics
if {$o(-mode) eq "mc"} {
    foreach v $variants {
        foreach {tag net} [list sch [file join $so $v ${v}_sch.spice] rcx [file join $so $v ${v}_rc.spice]] {
            step mc_${v}_$tag {
                set rc [run_tool $build/mc_${v}_$tag.log tclsh [file join $here run_bench.tcl] -dut $net -cell $v -set nominal \
                            -out $build/mc/${v}_$tag -tag $tag -runs $o(-runs) -seed $o(-seed)]
                puts [join [lines_of $build/mc_${v}_$tag.log {^run_bench: .*(MC|systematic|seed)}] \n]
                if {$rc} { error "bench exit $rc (log $build/mc_${v}_$tag.log)" }
            }
        }
    }
}
if {$o(-py) ne ""} {
    set bdir [expr {$o(-mode) eq "mc" ? "mc" : "bench"}]
    set sfx [expr {$o(-mode) eq "mc" ? "mc$o(-runs)" : "mc$o(-runs)_check"}]
    set pdir [expr {$o(-mode) eq "mc" ? $docs : [file join $build report]}]
    file mkdir $pdir
    step plots {
        foreach v $variants {
            set png [file join $pdir ${v}_offset_$sfx.png]
            set tab [file join $pdir ${v}_yield_$sfx.md]
            set rc [run_tool $build/plot_$v.log $o(-py) [file join $here plot_mc.py] --png $png --table $tab \
                        --title "$v input offset, seed $o(-seed), $o(-runs) runs, hbt_typ_mismatch 27 C" \
                        schematic=$build/$bdir/${v}_sch/mc_offsets.txt extracted=$build/$bdir/${v}_rcx/mc_offsets.txt]
            if {$rc} { error "plot failed (log $build/plot_$v.log)" }
            puts "quad_flow: $v yield table ($tab):\n[flow::slurp $tab]"
            if {[file size $png] > 200000} { error "$png is larger than 200 kB" }
        }
    }
}
set tot [format %.1f [expr {([clock milliseconds] - $T0) / 1000.0}]]
puts "quad_flow: step times (s): $times; total $tot s"
set name [expr {$o(-mode) eq "mc" ? "QUAD-MC" : "QUAD"}]
puts "$name: [expr {$ok ? "PASS" : "FAIL"}] ([join $parts {, }]; $tot s)"
exit [expr {!$ok}]
