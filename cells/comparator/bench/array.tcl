# array.tcl -- the comparator array of one converter channel: N slices abutted at the pitch with
# the array's end rows and one guard ring (mag/comparator.tcl, MG_SLICES N), checked as one layout.
#
#   tclsh array.tcl -out DIR ?-n 15? ?-area FILE? ?-env {NAME value ...}?
# Checks:
#   1. Magic DRC (full style) and the kit's KLayout DRC deck on the array: no violation where two
#      slices abut (rows of npn units, wells, taps, straps across every seam);
#   2. LVS of the array in both tools against comparator::stack_devices N (device counts and
#      sizes, every slice's own nets distinct, the straps one net): netgen on Magic's extraction
#      and the kit's KLayout deck on the GDS;
#   3. the slice's area, pitch x width plus its share of the end rows of a 15-slice channel,
#      against bench/comparator.limits area_slice; -area FILE writes it as "area_slice array/<N>
#      <m^2>" (flow/checker.tcl format); width and pitch come from the layout's MG_SLICE line.
# -env: extra environment for the layout script (negative controls, e.g. MG_PITCH_DELTA -0.5).
# Last line: "array comparator xN: PASS|FAIL (...)"; exit 0 on PASS, 1 on FAIL, 2 on a tool error.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow datasheet.tcl]
source [file join $here .. comparator.tcl]

array set o {-out "" -n 15 -area "" -env {}}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "array: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-out) eq ""} { puts stderr "array: -out is required"; exit 2 }
set n $o(-n)
if {![string is integer -strict $n] || $n < 1 || $n > 15} { puts stderr "array: -n must be 1..15"; exit 2 }
set out [file normalize $o(-out)]
set cell comparator_stack$n
set ok 1; set parts {}
proc verdict {name r} {
    puts "array: $name [expr {[dict get $r pass] ? "PASS" : "FAIL"}] [dict get $r reason]"
    lappend ::parts "$name [expr {[dict get $r pass] ? "ok" : "FAIL"}]"
    if {![dict get $r pass]} { set ::ok 0 }
}
if {[catch {
    set gds [flow::magic_build [file join $here .. mag comparator.tcl] $out $cell \
                 [concat [list MG_CELL $cell MG_SLICES $n MG_ENDS 1] $o(-env)]]
    set log [flow::slurp [file join $out magic_build.log]]
    if {![regexp -line {^MG_SLICE width (\S+) pitch (\S+) endrow (\S+)} $log -> w h er]} { error "no MG_SLICE line in the build log" }
    set sp [flow::magic_extract $out $cell lvs]
    set sch [file join $out ${cell}_sch.spice]
    flow::spit $sch [comparator::spice "" $cell [comparator::stack_devices $n] [comparator::stack_ports $n]]
    flow::spice_to_cdl $sch [file join $out ${cell}_sch.cdl]
    verdict netgen_lvs [flow::netgen_lvs $sp $sch $cell [file join $out netgen_lvs.out]]
    verdict klayout_lvs [flow::klayout_lvs $gds [file join $out ${cell}_sch.cdl] $cell [file join $out klayout_lvs] [flow::layout_ports $gds $cell]]
    verdict klayout_drc [flow::klayout_drc $gds $cell [file join $out klayout_drc]]
    verdict magic_drc [flow::magic_drc $out $cell]
    # area of one slice in a 15-slice channel: its pitch x width, plus 2/15 of an end row
    set a [expr {($h * $w + 2.0 * $er * $w / 15.0) * 1e-12}]
    puts [format "array: slice %.2f x %.2f um, end rows %.2f um: %.1f um^2 per slice (15-slice channel)" $w $h $er [expr {$a * 1e12}]]
    if {$o(-area) ne ""} { flow::spit $o(-area) "area_slice array/$n $a\nslice_width array/$n [expr {$w * 1e-6}]\nslice_pitch array/$n [expr {$h * 1e-6}]\n" }
    # judged against bench/comparator.limits area_slice (its maximum)
    set rec [lsearch -inline -index 0 -exact [datasheet::read_limits [file join $here comparator.limits]] area_slice]
    set amax [lindex $rec 2]
    if {$rec eq "" || $amax eq "-"} { error "no area_slice maximum in comparator.limits" }
    verdict area [dict create pass [expr {$a <= $amax}] reason [format "%.1f um^2 per slice, limit %.0f um^2" [expr {$a * 1e12}] [expr {$amax * 1e12}]]]
} msg]} {
    puts "array: $msg"
    puts "array comparator x$n: FAIL (error)"
    exit 2
}
puts "array comparator x$n: [expr {$ok ? "PASS" : "FAIL"}] ([join $parts {, }])"
exit [expr {!$ok}]
