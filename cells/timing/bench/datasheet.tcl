# datasheet.tcl -- writes cells/<cell>/docs/<cell>.md for the digital blocks from the build
# results of digital.tcl (sign-off verdicts, layout size, bench results per corner with their
# limits and checker verdicts). Sourced by digital.tcl: datasheet::write cell build benches corners ext
namespace eval datasheet {}

# Leading comment block of a file (the gate list's description).
proc datasheet::header {file} {
    set out {}
    foreach l [split [flow::slurp $file] \n] {
        if {![string match "#*" $l]} break
        lappend out [string trimleft [string range $l 1 end] " "]
    }
    return [join $out "\n"]
}

# results.txt -> {order {corners} data {corner {q v}} quantities {q ...}}
proc datasheet::results {file} {
    set data [dict create]; set order {}; set qs {}
    foreach l [split [flow::slurp $file] \n] {
        if {[string match "#*" $l] || [string trim $l] eq ""} continue
        lassign [regexp -all -inline {\S+} $l] q c v
        if {$c ni $order} { lappend order $c }
        if {$q ni $qs} { lappend qs $q }
        dict set data $c $q $v
    }
    return [dict create order $order data $data quantities $qs]
}

proc datasheet::limits {file} {
    set lim [dict create]
    foreach l [split [flow::slurp $file] \n] {
        if {[string match "#*" $l] || [string trim $l] eq ""} continue
        lassign [regexp -all -inline {\S+} $l] q mn mx
        dict set lim $q [list $mn $mx]
    }
    return $lim
}

# Markdown table of one bench: rows = corners, columns = quantities; failed values in bold.
proc datasheet::table {dir limfile} {
    set rf [file join $dir results.txt]
    if {![file exists $rf]} { return "(no results: the bench did not run)\n" }
    set r [results $rf]
    set lim [limits $limfile]
    set fails {}
    set log [glob -nocomplain [file join [file dirname $dir] [file tail $dir].log]]
    if {[llength $log]} {
        foreach l [split [flow::slurp [lindex $log 0]] \n] {
            if {[regexp {^FAIL (\S+) (\S+)} $l -> q c]} { lappend fails "$q $c" }
        }
    }
    set qs [dict get $r quantities]
    set s "| corner | [join $qs { | }] |\n|---|[string repeat ---| [llength $qs]]\n"
    append s "| limits | [join [lmap q $qs {expr {[dict exists $lim $q] ? "[lindex [dict get $lim $q] 0] .. [lindex [dict get $lim $q] 1]" : "-"}}] { | }] |\n"
    foreach c [dict get $r order] {
        set row {}
        foreach q $qs {
            set v "-"
            if {[dict exists [dict get $r data] $c $q]} { set v [dict get [dict get $r data] $c $q] }
            if {"$q $c" in $fails} { set v "**$v**" }
            lappend row $v
        }
        append s "| $c | [join $row { | }] |\n"
    }
    set summ ""
    if {[llength $log]} { set summ [lindex [regexp -all -inline -line {^checker: .*$} [flow::slurp [lindex $log 0]]] end] }
    append s "\n$summ\n"
    return $s
}

proc datasheet::write {cell build tb corners ext} {
    set top [flow::root]
    set cdir [file join $top cells $cell]
    set bdir [file join $build $cell]
    set s "# $cell\n\n"
    append s "Written by `make digital` (cells/timing/bench/digital.tcl, datasheet.tcl) from the build in\n"
    append s "build/digital/$cell: do not edit by hand. Static CMOS on sg13_lv, drawn by\n"
    append s "lib/matchgrid/logic.tcl from the gate list cells/$cell/gates.tcl.\n\n"
    append s "## Function\n\n```\n[header [file join $cdir gates.tcl]]\n```\n\n"
    # layout size, devices
    set bb ""
    if {[file exists [file join $bdir magic_build.log]] && [regexp {MG_BBOX (\S+) (\S+) (\S+) (\S+) tracks (\d+)} [flow::slurp [file join $bdir magic_build.log]] -> x1 y1 x2 y2 nt]} {
        set bb [format "%.1f x %.1f um (%.0f um^2), %d routing tracks" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] $nt]
    }
    set dev ""
    if {[file exists [file join $bdir ${cell}_lvs.spice]]} { set dev [flow::devsum [flow::count_devices [file join $bdir ${cell}_lvs.spice] $cell]] }
    append s "## Layout\n\n- size: $bb\n- devices (extracted): $dev\n\n"
    append s "## Sign-off (flow/signoff.tcl)\n\n| step | verdict | time | detail |\n|---|---|---|---|\n"
    if {[file exists [file join $bdir signoff.txt]]} {
        foreach l [split [string trim [flow::slurp [file join $bdir signoff.txt]]] \n] {
            if {[regexp {^(\S+) (\S+) (\S+) s: (.*)$} $l -> st v t why]} { append s "| $st | $v | $t s | $why |\n" }
        }
    }
    append s "\n## Benches (extracted netlist ${cell}_$ext.spice)\n\n"
    switch -- $cell {
        timing {
            append s "Timing check, cells/timing/bench/tb_timing.tcl, corners `$corners`: P/PB loaded by four of the\n"
            append s "drawn sampling switch tgate_m as extracted (tgate_m_$ext.spice of cells/tgate: n and p 32/0.13 um, a\n"
            append s "half-size dummy switch on each side, its wiring), each into 150 fF; times in ps, power in mW.\n\n"
            append s "!\[timing\](timing.png)\n\n"
            if {[dict exists $tb timing]} { append s [table [dict get $tb timing] [file join $top cells timing bench timing.limits]] }
        }
        encoder - abbar {
            append s "Truth table of abbar + encoder (cells/encoder/bench/tb_encoder.tcl), one code per 800 ps.\n\n"
            append s "### All 16 codes and all 210 single-bubble codes, corners `ci`\n\n"
            if {[dict exists $tb encoder_all]} { append s [table [dict get $tb encoder_all] [file join $top cells encoder bench encoder.limits]] }
            append s "\n### 16 codes and the 28 bubbles next to the transition, corners `$corners`\n\n"
            if {[dict exists $tb encoder_near]} { append s [table [dict get $tb encoder_near] [file join $top cells encoder bench encoder.limits]] }
        }
        mux {
            append s "Channel order, output margins and data set-up/hold at 5 GS/s (cells/mux/bench/tb_mux.tcl).\n\n"
            if {[dict exists $tb mux]} { append s [table [dict get $tb mux] [file join $top cells mux bench mux.limits]] }
        }
    }
    set f [file join $cdir docs $cell.md]
    file mkdir [file dirname $f]
    flow::spit $f $s
    return "wrote cells/$cell/docs/$cell.md"
}
