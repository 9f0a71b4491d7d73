# make_tgate.tcl -- everything `make tgate` does, for every variant of cells/tgate/cell.tcl:
#   1. regenerates the schematics into the build dir and checks the committed ones are identical;
#   2. signs off every variant (flow/signoff.tcl);
#   3. runs the matched-group checker (n and p groups) on every layout;
#   4. runs the bench (tgate.limits) on the schematic and on the extracted C and RC netlists;
#   5. checks the converter's sampling-switch requirement (tgate_spec.limits: settling <= 6.25 mV)
#      for tgate_m (the spec's switch) and tgate_l, printed as SPEC lines (not gating, see docs);
#   6. writes the datasheet cells/tgate/docs/tgate.md and its plot (-docs).
# One line per variant "TGATE <variant>: PASS|FAIL (...)", a last line "TGATE: PASS|FAIL".
#   tclsh cells/tgate/bench/make_tgate.tcl ?-variants {..}? ?-docs DIR|none? ?-py PYTHON? ?-out DIR?
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
array set o [list -variants "" -docs [file join $here .. docs] -py python3 -cace "" -out [flow::build tgate]]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "make_tgate: unknown option $k"; exit 2 }
    set o($k) $v
}
set tgate_params {}
source [file join $here .. cell.tcl]
set variants [expr {$o(-variants) ne "" ? $o(-variants) : [dict keys $tgate_params]}]
set out [file normalize $o(-out)]
file mkdir $out
set t0 [clock seconds]
proc run_tcl {log args} { return [flow::run $log [info nameofexecutable] {*}$args] }
source [file join $top flow checker.tcl]
# the spec check: results of a bench run against tgate_spec.limits (counts as in its limits.txt)
proc ::checker_run_spec {bo speclimits chan} {
    set lim ""
    set cnt {}
    foreach l [split [flow::slurp $bo/limits.txt] \n] { if {[llength $l] == 4} { dict set cnt [lindex $l 0] [lindex $l 3] } }
    foreach l [split [flow::slurp $speclimits] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 4 || [string index [lindex $w 0] 0] eq "#"} continue
        append lim "[lrange $w 1 3] [dict get $cnt [lindex $w 1]]\n"
    }
    flow::spit $bo/spec_limits.txt $lim
    return [::checker::run $bo/results.txt $bo/spec_limits.txt $chan]
}

lassign [run_tcl $out/gen_sch.log [file join $here gen_sch.tcl] $out/sch_check] rc txt
set stale [flow::bench::sch_stale $out/sch_check [file join $here .. xschem] $variants]
puts "make_tgate: schematics [expr {[llength $stale] ? "STALE: $stale (run tclsh cells/tgate/bench/gen_sch.tcl)" : "up to date"}]"
puts "make_tgate: sign-off of [llength $variants] variants ..."; flush stdout
lassign [run_tcl $out/signoff.log [file join $top flow signoff.tcl] [file join $here ..] $out/signoff] rc txt
set so [dict map {v r} [flow::bench::signoff_lines $txt] {lindex $r 0}]
foreach l [split $txt \n] { if {[regexp {^SIGNOFF \S+: (PASS|FAIL) } $l]} { puts $l } }
set res {}; set spec {}
foreach v $variants {
    set parts {}; set ok 1
    if {"$v.sch" in $stale || "$v.sym" in $stale} { set ok 0; lappend parts "schematic stale" }
    if {![dict exists $so $v]} { set ok 0; lappend parts "signoff: no verdict" } else {
        if {[dict get $so $v] ne "PASS"} { set ok 0 }
        lappend parts "signoff [string tolower [dict get $so $v]]"
    }
    lassign [run_tcl $out/checker_$v.log [file join $top lib matchgrid checker.tcl] [file join $out signoff $v $v.mag]] crc ctxt
    puts "make_tgate: $v checker: [join [split [string trim $ctxt] \n] {; }]"
    if {$crc != 0} { set ok 0; lappend parts "groups FAIL" } else { lappend parts "groups ok" }
    foreach d {sch c rc} {
        puts "make_tgate: $v bench $d ..."; flush stdout
        set bo [file join $out bench ${v}_$d]
        lassign [run_tcl $out/bench_${v}_$d.log [file join $here run_bench.tcl] -variant $v -dut $d \
                     -layout [file join $out signoff $v] -out $bo] brc btxt
        set summ "no checker line"; regexp {checker: [^\n]*} $btxt summ
        foreach l [split $btxt \n] { if {[string match "tgate bench: *Ron*" $l] || [string match FAIL* $l]} { puts "  $l" } }
        if {$brc != 0} { set ok 0; lappend parts "bench $d FAIL ($summ)" } else { lappend parts "bench $d ok" }
        if {$v in {tgate_m tgate_l} && [file exists $bo/results.txt]} {
            set fh [open $bo/spec_check.txt w]
            set src [::checker_run_spec $bo [file join $here tgate_spec.limits] $fh]
            close $fh
            set worst 0
            foreach l [split [flow::slurp $bo/results.txt] \n] { if {[lindex $l 0] eq "settle"} { set worst [expr {max($worst, [lindex $l 2])}] } }
            set line "SPEC $v $d: sampling-switch settling <= 6.25 mV: [expr {$src ? "FAIL" : "PASS"}] (worst [format %.2f [expr {$worst * 1e3}]] mV)"
            puts $line; lappend spec $line
        }
    }
    set line "TGATE $v: [expr {$ok ? "PASS" : "FAIL"}] ([join $parts {, }])"
    puts $line
    dict set res $v $ok
}
# CACE datasheet of tgate_m (schematic level, cells/tgate/cace/tgate_m.yaml), into the docs folder
if {$o(-docs) ne "none" && "tgate_m" in $variants} {
    if {$o(-cace) eq ""} {
        puts "make_tgate: CACE datasheet skipped (no -cace given)"
    } else {
        lassign [flow::bench::cace_variant [file join $here cace_flow.tcl] $out/cace_flow.log tgate_m $out/cace $o(-cace) $o(-docs)] crc cl
        puts "make_tgate: $cl"
        if {$crc} { dict set res cace 0 }
    }
}
if {$o(-docs) ne "none"} {
    flow::spit $out/spec_lines.txt [join $spec \n]
    lassign [run_tcl $out/datasheet.log [file join $here datasheet.tcl] -build $out -docs $o(-docs) -py $o(-py) -variants $variants] drc dtxt
    puts "make_tgate: datasheet [expr {$drc ? "FAILED (see $out/datasheet.log)" : "written to $o(-docs)"}]"
    if {$drc} { dict set res datasheet 0 }
}
set bad {}
dict for {k v} $res { if {!$v} { lappend bad $k } }
puts "TGATE: [expr {[llength $bad] ? "FAIL ($bad)" : "PASS"}] ([llength $variants] variants; sampling-switch spec: [llength [lsearch -all $spec *FAIL*]] of [llength $spec] checks fail, see SPEC lines; [expr {[clock seconds] - $t0}] s)"
exit [expr {[llength $bad] ? 1 : 0}]
