#!/usr/bin/env tclsh
# Build a patched copy of the kit's Magic tech for IHP SG13G2.
# usage: tclsh flow/magic_tech.tcl ?-kit DIR? ?-out DIR? ?-patch FILE?
#   -kit   kit Magic dir (default $PDK_ROOT/ihp-sg13g2/libs.tech/magic)
#   -out   output dir    (default <repo>/build/tech/magic)
#   -patch edit list     (default flow/magic_tech_patch.tcl)
# Copies ihp-sg13g2.magicrc, every *.tech the tech includes and every *.tcl the rc sources
# (the whole kit magic dir's *.tech and *.tcl), applies the edits (each must match exactly once,
# else exit 1 naming the edit) and writes <out>/ihp-sg13g2.magicrc loading the patched tech.
set here [file dirname [file normalize [info script]]]
set top  [file dirname $here]
array set opt [list -kit "" -out [file join $top build tech magic] -patch [file join $here magic_tech_patch.tcl]]
if {[info exists ::env(PDK_ROOT)]} { set opt(-kit) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic] }
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "magic_tech: unknown option $k"; exit 2 }
    set opt($k) $v
}
proc fail {msg} { puts stderr "magic_tech: FAIL: $msg"; exit 1 }
proc slurp {f} { set fh [open $f r]; fconfigure $fh -translation binary; set d [read $fh]; close $fh; return $d }
proc spit {f d} { set fh [open $f w]; fconfigure $fh -translation binary; puts -nonewline $fh $d; close $fh }

set kit $opt(-kit)
foreach f {ihp-sg13g2.tech ihp-sg13g2.magicrc ihp-sg13g2.tcl} {
    if {![file readable [file join $kit $f]]} { fail "kit file missing: [file join $kit $f]" }
}
source $opt(-patch)
if {![llength $::matchgrid_tech_edits]} { fail "no edits in $opt(-patch)" }

# Work in a temporary dir, move into place at the end (never leave a half-patched tech).
set out [file normalize $opt(-out)]
set tmp $out.tmp[pid]
file delete -force $tmp
file mkdir $tmp
set files {}
foreach f [glob -directory $kit -tails *.tech *.tcl ihp-sg13g2.magicrc] {
    set content($f) [slurp [file join $kit $f]]
    lappend files $f
}
set n 0
foreach e $::matchgrid_tech_edits {
    lassign $e name file find replace
    if {![info exists content($file)]} { file delete -force $tmp; fail "edit '$name': file $file not in kit" }
    set c $content($file)
    set hits 0; set i 0
    while {[set j [string first $find $c $i]] >= 0} { incr hits; set i [expr {$j + 1}] }
    if {$hits != 1} {
        file delete -force $tmp
        fail "edit '$name' on $file matched $hits times (must be exactly 1): kit changed or edit wrong"
    }
    set j [string first $find $c]
    set content($file) [string replace $c $j [expr {$j + [string length $find] - 1}] $replace]
    incr n
}
# The rc: load the patched tech next to it; the kit's device Tcl (copied alongside) as before.
set rc $content(ihp-sg13g2.magicrc)
set find "tech load \[file dirname \[file normalize \[info script\]\]\]/ihp-sg13g2.tech"
if {[string first $find $rc] < 0} { file delete -force $tmp; fail "edit 'rc-tech-load': no tech load line in magicrc" }
set content(ihp-sg13g2.magicrc) "# matchgrid: patched copy of the kit magicrc (flow/magic_tech.tcl, $n edits)\n$rc\nset ::matchgrid_tech_patched $n\n"
foreach f $files { spit [file join $tmp $f] $content($f) }
spit [file join $tmp PATCHED] "kit $kit\nedits $n\n[join [lmap e $::matchgrid_tech_edits {lindex $e 0}] \n]\n"
file delete -force $out
file mkdir [file dirname $out]
file rename $tmp $out
puts "magic_tech: $n edits applied, tech in $out"
