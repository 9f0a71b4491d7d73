# tile.tcl -- the slices of one converter channel as an array: N comparator slices stacked at
# the slice pitch (the height of the slice's outline), checked as one layout.
#
#   tclsh tile.tcl -signoff DIR -out DIR ?-n 15? ?-delta 0? ?-drc 1?
#   -signoff: a sign-off folder of cells/comparator (comparator.mag and magic_build.log with its
#             "MG_SLICE ... height H" line);
#   -delta:   added to the pitch in um (negative control: a gap breaks the shared straps);
#   -drc 0:   connectivity only (no Magic or KLayout DRC of the array).
# Checks:
#   1. Magic DRC (full style) and the kit's KLayout DRC deck on the array: no violation where
#      two slices abut (well, guard ring, strap and pin spacing across the seam);
#   2. connectivity of the extracted array: every net that the slices share (VDDH VDDL VSS INP
#      INN CKH IBIAS, on TopMetal1 straps edge to edge) is one net over all N instances, and every
#      per-slice net (REFP REFN OUT OUTB E1 E2) is N distinct nets (a tap or output shorted to a
#      neighbour's fails). The instance count must be N.
# Last line: "tile comparator xN: PASS|FAIL (...)"; exit 0 on PASS, 1 on FAIL, 2 on a tool error.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $here .. comparator.tcl]

array set o {-signoff "" -out "" -n 15 -delta 0 -drc 1}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "tile: unknown option $k"; exit 2 }
    set o($k) $v
}
foreach k {-signoff -out} { if {$o($k) eq ""} { puts stderr "tile: $k is required"; exit 2 } }
set so [file normalize $o(-signoff)]
set out [file normalize $o(-out)]
set n $o(-n)
proc die {m} { puts stderr "tile: $m"; puts "tile comparator: FAIL (error: $m)"; exit 2 }
if {![file exists $so/comparator.mag]} { die "$so/comparator.mag missing (run the sign-off first)" }
if {![regexp -line {^MG_SLICE .* height (\S+)} [flow::slurp $so/magic_build.log] -> H]} { die "no MG_SLICE height in $so/magic_build.log" }
set pitch [expr {$H + $o(-delta)}]
set cell comparator_x$n
file delete -force $out; file mkdir $out
foreach f [glob -directory $so *.mag] { file copy $f $out }

# ---- the array (Magic): N instances, instance k at y = k * pitch
set s "crashbackups stop\ndrc off\naddpath $out\ncd $out\nload $cell -silent\nbox values 0 0 0 0\n"
for {set k 0} {$k < $n} {incr k} {
    append s "box position 0um [format %.3f [expr {$k * $pitch}]]um\ngetcell comparator\n"
}
append s "select top cell\nwriteall force $cell\ngds write $cell.gds\n"
append s "extract all\next2spice lvs\next2spice\nputs TILE_DONE\nquit -noprompt\n"
flow::spit $out/tile.tcl $s
lassign [flow::magic $out/tile.tcl $out/tile.log] rc txt
if {![regexp {TILE_DONE} [flow::slurp $out/tile.log]] || ![file exists $out/$cell.gds] || ![file exists $out/$cell.spice]} {
    die "Magic did not build and extract the array (see $out/tile.log)"
}
puts "tile: $n slices at pitch $pitch um ([format %.1f [expr {$n * $pitch}]] um high)"

set fails {}
# ---- connectivity from the extracted top level
set inst {}
foreach l [flow::spice_lines $out/$cell.spice] {
    if {[regexp -nocase {^x\S*\s+(.*)\s+comparator\s*$} $l -> nets]} { lappend inst [regexp -all -inline {\S+} $nets] }
}
set ports $comparator::ports
if {[llength $inst] != $n} { lappend fails "extracted $cell has [llength $inst] comparator instances, expected $n" }
# Magic gives a subcell extra ports when paint of another instance overlaps and connects to it
set extra [lsort -unique [lmap x $inst {expr {[llength $x] != [llength $ports] ? [llength $x] : [continue]}}]]
if {[llength $extra]} { lappend fails "slices connect through overlapping paint (instances with $extra nets, expected [llength $ports])"; set ports {} }
set shared $comparator::straps
foreach p $ports {
    set i [lsearch -exact $ports $p]
    set nets [lsort -unique [lmap x $inst {lindex $x $i}]]
    if {$p in $shared} {
        if {[llength $nets] != 1} { lappend fails "$p is [llength $nets] nets over the array, expected 1" }
    } elseif {[llength $nets] != [llength $inst]} {
        lappend fails "$p is [llength $nets] nets over [llength $inst] slices (shorted between slices)"
    }
}
puts "tile: connectivity: [expr {[llength $fails] ? [join $fails {; }] : "shared nets one net each, per-slice nets distinct"}]"

# ---- DRC of the array
if {$o(-drc)} {
    set m [flow::magic_drc $out $cell]
    puts "tile: Magic DRC: [dict get $m reason]"
    if {![dict get $m pass]} { lappend fails "Magic DRC: [dict get $m reason]" }
    if {[catch {flow::klayout_drc $out/$cell.gds $cell $out/klayout_drc} k]} { die $k }
    puts "tile: KLayout DRC: [dict get $k reason]"
    if {![dict get $k pass]} { lappend fails "KLayout DRC: [dict get $k reason]" }
}
puts "tile comparator x$n: [expr {[llength $fails] ? "FAIL ([join $fails {; }])" : "PASS"}]"
exit [expr {[llength $fails] ? 1 : 0}]
