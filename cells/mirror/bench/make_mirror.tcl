# make_mirror.tcl -- everything `make mirror` does, for every variant of cells/mirror/cell.tcl:
#   1. regenerates the schematics into the build dir and checks the committed
#      cells/mirror/xschem/<variant>.sch are identical (the schematic follows the parameters);
#   2. signs off every variant (flow/signoff.tcl: Magic build, extraction, KLayout DRC/LVS,
#      netgen, C and RC parasitics, Magic DRC);
#   3. runs the matched-group checker on every layout;
#   4. runs the bench on the schematic and on the extracted RC netlist (corners `ci`, seeded MC);
#   5. writes the datasheet cells/mirror/docs/mirror.md and its plots (-docs).
# One line per variant "MIRROR <variant>: PASS|FAIL (...)" and a last line "MIRROR: PASS|FAIL".
#   tclsh cells/mirror/bench/make_mirror.tcl ?-runs 60? ?-seed 1? ?-variants {..}? ?-docs DIR|none?
#                                            ?-py PYTHON? ?-out DIR?
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
namespace eval matchgrid {}
foreach f {tap place mos mirror} { source [file join $top lib matchgrid $f.tcl] }

array set o [list -runs 60 -seed 1 -variants "" -docs [file join $here .. docs] -py python3 -cace "" -out [flow::build mirror]]
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "make_mirror: unknown option $k"; exit 2 }
    set o($k) $v
}
set mirror_params {}
source [file join $here .. cell.tcl]
set variants [expr {$o(-variants) ne "" ? $o(-variants) : [dict keys $mirror_params]}]
set out [file normalize $o(-out)]
file mkdir $out
set t0 [clock seconds]

proc run_tcl {log args} {
    lassign [flow::run $log [info nameofexecutable] {*}$args] rc txt
    return [list $rc $txt]
}

# 1. schematics up to date
lassign [run_tcl $out/gen_sch.log [file join $here gen_sch.tcl] $out/sch_check] rc txt
set stale [flow::bench::sch_stale $out/sch_check [file join $here .. xschem] $variants]
puts "make_mirror: schematics [expr {[llength $stale] ? "STALE: $stale (run tclsh cells/mirror/bench/gen_sch.tcl)" : "up to date"}]"

# 2. sign-off (all variants in one run of flow/signoff.tcl)
puts "make_mirror: sign-off of [llength $variants] variants ..."; flush stdout
lassign [run_tcl $out/signoff.log [file join $top flow signoff.tcl] [file join $here ..] $out/signoff] rc txt
set so [flow::bench::signoff_lines $txt]
foreach l [split $txt \n] { if {[regexp {^SIGNOFF \S+: (PASS|FAIL) } $l]} { puts $l } }
set res {}
foreach v $variants {
    set parts {}; set ok 1
    if {"$v.sch" in $stale || "$v.sym" in $stale} { set ok 0; lappend parts "schematic stale" }
    if {![dict exists $so $v]} { set ok 0; lappend parts "signoff: no verdict" } else {
        lassign [dict get $so $v] verdict why
        if {$verdict ne "PASS"} { set ok 0 }
        lappend parts "signoff [string tolower $verdict]"
    }
    # 3. matched-group checker
    set mag [file join $out signoff $v $v.mag]
    lassign [run_tcl $out/checker_$v.log [file join $top lib matchgrid checker.tcl] $mag] crc ctxt
    puts "make_mirror: $v checker: [string trim $ctxt]"
    if {$crc != 0} { set ok 0; lappend parts "groups FAIL" } else { lappend parts "groups ok" }
    # 4. benches
    foreach d {sch rc} {
        puts "make_mirror: $v bench $d ..."; flush stdout
        lassign [run_tcl $out/bench_${v}_$d.log [file join $here run_bench.tcl] -variant $v -dut $d \
                     -layout [file join $out signoff $v] -out [file join $out bench ${v}_$d] -runs $o(-runs) -seed $o(-seed)] brc btxt
        set summ "no checker line"
        regexp {checker: [^\n]*} $btxt summ
        foreach l [split $btxt \n] { if {[string match "mirror bench: MC*" $l] || [string match FAIL* $l]} { puts "  $l" } }
        if {$brc != 0} { set ok 0; lappend parts "bench $d FAIL ($summ)" } else { lappend parts "bench $d ok" }
    }
    set line "MIRROR $v: [expr {$ok ? "PASS" : "FAIL"}] ([join $parts {, }])"
    puts $line
    dict set res $v $ok
}
# CACE datasheet of mirror_n12 (schematic level, cells/mirror/cace/mirror_n12.yaml), into the docs folder
if {$o(-docs) ne "none" && "mirror_n12" in $variants} {
    if {$o(-cace) eq ""} {
        puts "make_mirror: CACE datasheet skipped (no -cace given)"
    } else {
        lassign [flow::bench::cace_variant [file join $here cace_flow.tcl] $out/cace_flow.log mirror_n12 $out/cace $o(-cace) $o(-docs)] crc cl
        puts "make_mirror: $cl"
        if {$crc} { dict set res cace 0 }
    }
}
# 5. datasheet
if {$o(-docs) ne "none"} {
    lassign [run_tcl $out/datasheet.log [file join $here datasheet.tcl] -build $out -docs $o(-docs) -py $o(-py) -variants $variants] drc dtxt
    puts "make_mirror: datasheet [expr {$drc ? "FAILED (see $out/datasheet.log)" : "written to $o(-docs)"}]"
    if {$drc} { dict set res datasheet 0 }
}
set bad [lmap {k v} $res {expr {$v ? [continue] : $k}}]
puts "MIRROR: [expr {[llength $bad] ? "FAIL ($bad)" : "PASS"}] ([llength $variants] variants, MC $o(-runs) runs seed $o(-seed), [expr {[clock seconds] - $t0}] s)"
exit [expr {[llength $bad] ? 1 : 0}]
