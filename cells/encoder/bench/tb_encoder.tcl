# tb_encoder.tcl -- truth table of the AB-bar row + PLA-ROM encoder at speed, judged by
# flow/checker.tcl.
#
#   tclsh tb_encoder.tcl -out DIR ?-abbar FILE? ?-encoder FILE? ?-corners ci? ?-codes all|near?
#                        ?-limits FILE? ?-period 800e-12? ?-tags {corner tags}?
#   -abbar/-encoder: SPICE files with .subckt abbar / .subckt encoder (ports as in gates.tcl);
#                    default: the schematic-level netlists written from the gate lists.
#   -codes all:  the 16 thermometer codes and every single-bubble code (one input flipped that
#                differs from both neighbours: 210 codes), 226 in all;
#          near: the 16 codes and the two bubbles next to each transition (44 codes).
# The thermometer inputs come from ideal sources (30 ps edges), one code per channel period
# (800 ps at 1.25 GS/s); D0..D3 are read 50 ps before the next code. Expected output: the
# majority model of gates.tcl (Mk = maj(T[k-1],Tk,T[k+1]), Ck = Mk.!M[k+1], wired-OR ROM).
# Per corner (results.txt):
#   codes_bad   codes whose output differs from the model (must be 0)
#   valid_bad   valid thermometer codes not encoded as their number of ones (must be 0)
#   bubble_err  largest |output - number of ones of the valid code| over single bubbles (<= 1)
#   settle      ps from the input change to the last output crossing of VDD/2, worst code
#   power_abbar, power_encoder   mW at speed (separate supplies)
#   istatic     uA from the encoder supply with code 15 held (all four bit lines pulled low)
# Exit status: 0 pass, 1 a check failed, 2 a tool or input error.
set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow checker.tcl]
namespace eval matchgrid {}
source [file join $top lib matchgrid tap.tcl]
source [file join $top lib matchgrid logic.tcl]
source [file join $top cells abbar gates.tcl]
source [file join $top cells encoder gates.tcl]

set opt [dict create -out "" -abbar "" -encoder "" -corners ci -tags "" -iref $encoder_iref -codes all \
             -limits [file join $here encoder.limits] -period 800e-12]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "tb_encoder: unknown option $k"; exit 2 }
    dict set opt $k $v
}
# a value for results.txt: numbers formatted (integers as they are), anything else (nan) as is
proc fmtv {v fmt} {
    if {[catch {expr {double($v) == double($v)}} same] || !$same} { return nan }
    if {[string is integer -strict $v]} { return $v }
    if {$fmt ne "%.4g" && $v == int($v)} { return $v }
    return [format $fmt $v]
}
proc die {msg} { puts stderr "tb_encoder: $msg"; exit 2 }
set out [dict get $opt -out]
if {$out eq ""} { die "-out DIR is required" }
file mkdir $out
set out [file normalize $out]
set Tc [dict get $opt -period]

# DUT netlists
foreach {cell ports insts} [list abbar $abbar_ports $abbar_insts encoder $encoder_ports $encoder_insts] {
    set f [dict get $opt -$cell]
    if {$f eq ""} {
        set f [file join $out ${cell}_sch.spice]
        flow::spit $f [matchgrid::logic_spice $cell $ports $insts]
    }
    set f [file normalize $f]
    if {![file exists $f]} { die "netlist $f not found" }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" [join [flow::spice_lines $f] \n] -> pl]} { die "$f has no .subckt $cell" }
    if {[string tolower [regexp -all -inline {\S+} $pl]] ne [string tolower $ports]} { die "$f: ports differ from gates.tcl" }
    set net($cell) $f
    puts "tb_encoder: $cell [file tail $f]: [flow::devsum [flow::count_devices $f $cell]]"
}

# ---- codes: list of {bits(1..15) truth name}; bits is a list of 15 values, T1 first
proc therm {k} { set b {}; for {set i 1} {$i <= 15} {incr i} { lappend b [expr {$i <= $k}] }; return $b }
set codes {}
for {set k 0} {$k <= 15} {incr k} { lappend codes [list [therm $k] $k valid$k] }
set mode [dict get $opt -codes]
for {set k 0} {$k <= 15} {incr k} {
    for {set j 1} {$j <= 15} {incr j} {
        if {$j == $k || $j == $k + 1} continue
        if {$mode eq "near" && $j != $k - 1 && $j != $k + 2} continue
        set b [therm $k]
        lset b [expr {$j - 1}] [expr {1 - [lindex $b [expr {$j - 1}]]}]
        lappend codes [list $b $k bub${k}_$j]
    }
}
# end with code 15 held for the static current
lappend codes [list [therm 15] 15 hold15]
# the majority model
proc model {bits} {
    set t [concat 1 $bits 0]
    set m {}
    for {set k 1} {$k <= 15} {incr k} {
        set s [expr {[lindex $t [expr {$k-1}]] + [lindex $t $k] + [lindex $t [expr {$k+1}]]}]
        lappend m [expr {$s >= 2}]
    }
    lappend m 0
    set out 0
    for {set k 1} {$k <= 15} {incr k} {
        if {[lindex $m [expr {$k-1}]] && ![lindex $m $k]} { set out [expr {$out | $k}] }
    }
    return $out
}
set n [llength $codes]
puts "tb_encoder: [expr {$n - 1}] codes ($mode) + hold, [format %.0f [expr {$Tc * 1e12}]] ps each"

proc deck {c} {
    global codes Tc net n
    set vdd [dict get $c vdd]
    set tr 30e-12
    set s "* abbar + encoder truth table [dict get $c tag]\n.lib cornerMOSlv.lib mos_[dict get $c mos]\n.temp [dict get $c temp]\n"
    append s ".include $net(abbar)\n.include $net(encoder)\n"
    append s "VDDA vdda 0 $vdd\nVDDE vdde 0 $vdd\n"
    for {set i 1} {$i <= 15} {incr i} {
        set pwl "0 [expr {[lindex $codes 0 0 [expr {$i-1}]] * $vdd}]"
        set prev [lindex $codes 0 0 [expr {$i-1}]]
        for {set c2 1} {$c2 < $n} {incr c2} {
            set v [lindex $codes $c2 0 [expr {$i-1}]]
            if {$v != $prev} {
                set t [expr {$c2 * $Tc}]
                append pwl " [format %.5g $t] [expr {$prev * $vdd}] [format %.5g [expr {$t + $tr}]] [expr {$v * $vdd}]"
                set prev $v
            }
        }
        append s "VT$i t$i 0 PWL($pwl)\n"
    }
    set tl {}; for {set i 1} {$i <= 15} {incr i} { lappend tl t$i }
    set cl {}; for {set i 1} {$i <= 15} {incr i} { lappend cl c$i }
    append s "XA vdda [join $tl] [join $cl] 0 abbar\n"
    append s "XE vdde [join $cl] d0 d1 d2 d3 vb 0 encoder\nIREF vb 0 DC [dict get $::opt -iref]\n"
    # output load: a latch / register input, about 5 fF
    foreach j {0 1 2 3} { append s "CD$j d$j 0 5f\n" }
    set tend [expr {$n * $Tc}]
    append s ".control\nset wr_singlescale\ntran 5p [format %.5g $tend]\n"
    set pe [expr {($n - 1) * $Tc}]
    append s "meas tran ia avg i(VDDA) from=0 to=[format %.5g $pe]\n"
    append s "meas tran ie avg i(VDDE) from=0 to=[format %.5g $pe]\n"
    append s "meas tran is avg i(VDDE) from=[format %.5g [expr {$tend - 0.3 * $Tc}]] to=[format %.5g $tend]\n"
    append s "echo \"RESULT ia \$&ia\"\necho \"RESULT ie \$&ie\"\necho \"RESULT is \$&is\"\n"
    append s "linearize v(d0) v(d1) v(d2) v(d3)\n"
    append s "wrdata wave_[dict get $c tag].txt v(d0) v(d1) v(d2) v(d3)\nquit\n.endc\n.end\n"
    return $s
}

proc analyse {c wfile log} {
    global codes Tc n
    set vdd [dict get $c vdd]; set th [expr {$vdd / 2.0}]
    set w [matchgrid::logic_wave_read $wfile {d0 d1 d2 d3}]
    set t [dict get $w t]
    set bad 0; set vbad 0; set berr 0; set badlist {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $codes $i] bits k name
        set ts [expr {($i + 1) * $Tc - 50e-12}]
        set o 0
        foreach j {0 1 2 3} { if {[matchgrid::logic_at $t [dict get $w d$j] $ts] > $th} { set o [expr {$o | (1 << $j)}] } }
        set exp [model $bits]
        if {$o != $exp} { incr bad; lappend badlist "$name:$o/$exp" }
        if {[string match valid* $name] && $o != $k} { incr vbad }
        if {[string match bub* $name]} { set berr [expr {max($berr, abs($o - $k))}] }
    }
    # settle: last crossing inside each code period, relative to its start
    set settle 0
    foreach j {0 1 2 3} {
        foreach x [matchgrid::logic_cross $t [dict get $w d$j] $th] {
            set tc [lindex $x 0]
            set rel [expr {$tc - floor($tc / $Tc) * $Tc}]
            set settle [expr {max($settle, $rel)}]
        }
    }
    foreach q {ia ie is} { if {![regexp "RESULT $q (\\S+)" $log -> v($q)]} { set v($q) nan } }
    set r [dict create codes_bad $bad valid_bad $vbad bubble_err $berr settle [expr {$settle * 1e12}] \
               power_abbar [expr {abs($v(ia)) * $vdd * 1e3}] power_encoder [expr {abs($v(ie)) * $vdd * 1e3}] \
               istatic [expr {abs($v(is)) * 1e6}]]
    if {[llength $badlist]} { puts "  wrong codes: [lrange $badlist 0 9]" }
    return $r
}

if {[catch {matchgrid::logic_corners [dict get $opt -corners] [dict get $opt -tags]} corners]} { die $corners }
set res [open [file join $out results.txt] w]
set i 0
foreach c $corners {
    incr i
    set tag [dict get $c tag]
    puts "tb_encoder: corner $i of [llength $corners]: $tag"; flush stdout
    set d [file join $out $tag]
    file mkdir $d
    flow::spit [file join $d tb_encoder.cir] [deck $c]
    if {[catch {flow::ngspice [file join $d tb_encoder.cir] $d} log]} { die $log }
    if {[catch {analyse $c [file join $d wave_$tag.txt] $log} r]} { die "analysis of $tag: $r" }
    set line "  "
    dict for {q v} $r {
        puts $res "$q $tag [fmtv $v %.3f]"
        append line "$q=[fmtv $v %.4g] "
    }
    puts $line
}
puts $res "# codes [expr {$n - 1}] ($mode) per corner"
close $res
exit [::checker::run [file join $out results.txt] [dict get $opt -limits]]
