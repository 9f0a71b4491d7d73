# spec/run.tcl -- runs the spec decks (one ngspice process per deck and corner) and writes
# build/spec/results.txt ("name value unit" lines) and build/spec/mc/<name>.txt (raw MC samples).
# usage: tclsh spec/run.tcl ?-nmc N? ?-out DIR? ?deck ...?
# A deck is spec/<deck>.cir with placeholders @MOS@ @HBT@ @RES@ @CAP@ @TEMP@ @VDDL@ @VDDH@
# @TAG@ @SEED@ @NMC@, and prints lines
#   RESULT <name> <value> <unit>      (one number)
#   MC <name> <run> <value> <unit>    (one Monte Carlo sample; statistics computed here)
# Exit 1 when ngspice fails, a deck prints no RESULT/MC line, a measurement failed, or a deck
# with `setseed` (Monte Carlo) loads a library section that is not a _mismatch one.
set here [file dirname [file normalize [info script]]]
set top  [file dirname $here]
source [file join $here corners.tcl]
source [file join $here decks.tcl]
source [file join $top flow flow.tcl]

set nmc 200 ; set out [file join $top build spec] ; set only {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -nmc { set nmc [lindex $argv [incr i]] }
        -out { set out [lindex $argv [incr i]] }
        default { lappend only $a }
    }
}
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
file mkdir $out [file join $out mc] [file join $out run]

proc run_deck {deck corner nmc seed} {
    global here out spiceinit
    set tag [dict get $corner tag]
    set f [open [file join $here $deck.cir]]; set txt [read $f]; close $f
    set map [list @MOS@ [dict get $corner mos] @HBT@ [dict get $corner hbt] @RES@ [dict get $corner res] \
        @CAP@ [dict get $corner cap] @TEMP@ [dict get $corner temp] @VDDL@ [dict get $corner vddl] \
        @VDDH@ [dict get $corner vddh] @TAG@ $tag @SEED@ $seed @NMC@ $nmc]
    set dir [file join $out run ${deck}_$tag]
    file mkdir $dir
    file copy -force $spiceinit [file join $dir .spiceinit]
    set txt [string map $map $txt]
    set f [open [file join $dir deck.cir] w]; puts -nonewline $f $txt; close $f
    # a Monte Carlo deck on a plain library section would give every sigma as zero
    set why [flow::mc_deck_problem $txt]
    if {$why ne ""} { error "$deck $tag: $why" }
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b deck.cir" 2>@1} log]
    set f [open [file join $dir ngspice.log] w]; puts $f $log; close $f
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    if {$rc} { error "$deck $tag: ngspice failed (see $dir/ngspice.log): [lindex [split $log \n] end]" }
    set res {}; set mc {}; set seen {}
    foreach line [split $log \n] {
        if {[regexp {^Error:} $line]} { error "$deck $tag: ngspice reported: $line" }
        if {[regexp {^RESULT\s+(\S+)} $line -> n]} {
            if {[dict exists $seen $n]} { error "$deck $tag: result name $n repeated" }
            dict set seen $n 1
        }
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*(\S*)} $line -> n v u]} {
            if {![string is double -strict $v]} { error "$deck $tag: $n has no number ($v): a measurement failed" }
            lappend res $n $v $u
        } elseif {[regexp {^MC\s+(\S+)\s+(\S+)\s+(\S+)\s*(\S*)} $line -> n k v u]} {
            if {![string is double -strict $v]} { error "$deck $tag: MC $n run $k has no number ($v)" }
            dict lappend mc $n $v
            dict set mcunit $n $u
        } elseif {[regexp {^MCINFO\s+(.*)} $line -> info]} { puts "  $deck $tag: $info"
        } elseif {[regexp {^(RESULT|MC)\M} $line]} { error "$deck $tag: a RESULT or MC line that cannot be read: '$line'" }
    }
    if {![llength $res] && ![dict size $mc]} { error "$deck $tag: no RESULT or MC line (see $dir/ngspice.log)" }
    puts [format "  %-10s %-40s %6.1f s  %d results %d MC series" $deck $tag $dt [expr {[llength $res]/3}] [dict size $mc]]
    foreach {n vals} $mc {
        set f [open [file join $out mc $n.txt] w]; puts $f [join $vals \n]; close $f
        foreach {k v} [mc_stats $vals] { lappend res $n.$k $v [expr {$k eq "n" ? "runs" : [string match yield* $k] ? "fraction" : [dict get $mcunit $n]}] }
    }
    return $res
}
proc mc_stats {vals} {
    set n [llength $vals]
    set m [expr {[tcl::mathop::+ {*}$vals]/double($n)}]
    set s 0.0; foreach v $vals { set s [expr {$s+($v-$m)**2}] }
    set s [expr {sqrt($s/($n-1))}]
    set mx 0.0; foreach v $vals { if {abs($v) > $mx} { set mx [expr {abs($v)}] } }
    set r [list n $n mean $m sigma $s absmax $mx]
    # yield against offset limits (the paper's method): fraction of runs with |x| <= limit
    foreach lim {0.002 0.003 0.005 0.010 0.015} {
        set ok 0; foreach v $vals { if {abs($v) <= $lim} { incr ok } }
        lappend r yield_[expr {int($lim*1000)}]m [format %.4f [expr {double($ok)/$n}]]
    }
    return $r
}

set seed 1
file mkdir [file join $out results]
set failed 0
foreach {deck sets} $::spec_decks {
    if {[llength $only] && $deck ni $only} continue
    set all {}
    if {[catch {
        foreach s $sets {
            foreach c [deck_corners $s] { lappend all {*}[run_deck $deck $c $nmc $seed] }
        }
    } err]} { puts "FAIL: $err"; incr failed; continue }
    set f [open [file join $out results $deck.txt] w]
    foreach {n v u} $all { puts $f [format "%-50s %-14s %s" $n $v $u] }
    close $f
}
# results.txt = all per-deck files, then the derived (hand-analysis) numbers
set f [open [file join $out results.txt] w]
set count 0
foreach rf [lsort [glob -nocomplain [file join $out results *.txt]]] {
    set g [open $rf]; set t [read $g]; close $g
    puts -nonewline $f $t; incr count [llength [split [string trim $t] \n]]
}
close $f
puts "spec: $count numbers in [file join $out results.txt]"
if {$failed} { puts "spec: $failed deck(s) FAILED"; exit 1 }
