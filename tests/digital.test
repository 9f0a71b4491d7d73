package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

# Digital blocks (issue 8): the logic-cell library (lib/matchgrid/logic.tcl), sign-off of the four
# blocks, and their benches on the extracted netlists at the three corners of the spec's `ci` set
# (tt/27 C/1.2 V, ss/85 C/1.08 V, ff/-40 C/1.32 V: the columns of spec/ledger.tcl, which `make
# ledger` fills from tb_timing, tb_encoder and tb_mux below), each with a negative control at the
# nominal corner: an opened gate connection in the decoder is caught by LVS, a swapped pair of
# timing outputs and a swapped mux select break the order checks, a missing ROM transistor breaks
# the truth table. The full corner sweeps run behind `make digital`. Scratch: build/tests/digital/.
# The six benches run as background processes, started once the extracted netlists exist and
# collected by their tests.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow signoff.tcl]
source [file join $root flow ledger.tcl]
namespace eval matchgrid {}
source [file join $root lib matchgrid tap.tcl]
source [file join $root lib matchgrid logic.tcl]
set env(PDK) ihp-sg13g2
set work [file join $root build tests digital]
file delete -force $work
file mkdir $work
set tclsh [info nameofexecutable]
# ngspice 45 evaluates the models in two OpenMP threads; with the default (spinning) wait policy
# two ngspice sharing two cores crawl (measured: two copies of a 29 s mux deck had not finished
# after 9 min). Passive waiting: the two take 46 s together, 58 s one after the other.
set env(OMP_WAIT_POLICY) PASSIVE
# Benches run as background processes, as many at a time as there are cores (nproc), in the order
# started; bench_wait name returns {exit-status output seconds} once the bench has ended (its
# output also goes to $work/<name>.log).
set jobs_max [expr {[catch {exec nproc} jobs_max] || ![string is integer -strict $jobs_max] ? 2 : max(1, $jobs_max)}]
set jobs_queue {}; set jobs_names {}; set jobs_running 0; set jobs_ended 0
proc bench_start {name script args} {
    global jobs_queue jobs_names
    lappend jobs_queue [list $name $script $args]; lappend jobs_names $name
    jobs_pump
}
proc jobs_pump {} {
    global jobs_queue jobs_running jobs_max tclsh jobs_out
    while {$jobs_running < $jobs_max && [llength $jobs_queue]} {
        set jobs_queue [lassign $jobs_queue j]
        lassign $j name script args
        set ch [open |[list $tclsh $script {*}$args 2>@1] r]
        fconfigure $ch -blocking 0
        set jobs_out($name) [list [clock milliseconds] ""]
        incr jobs_running
        fileevent $ch readable [list jobs_read $name $ch]
    }
}
proc jobs_read {name ch} {
    global jobs_out jobs_running done work
    lassign $jobs_out($name) t0 txt
    append txt [read $ch]
    set jobs_out($name) [list $t0 $txt]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $err"}]
    }
    flow::spit [file join $work $name.log] $txt
    incr jobs_running -1
    set done($name) [list $rc $txt [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]]
    incr ::jobs_ended
    jobs_pump
}
# 1 if tcltest runs one of these tests (-match / -skip): a bench starts only for its tests
proc selected {args} {
    foreach t $args {
        set m 0
        foreach p [::tcltest::match] { if {[string match $p $t]} { set m 1 } }
        foreach p [::tcltest::skip] { if {[string match $p $t]} { set m 0 } }
        if {$m} { return 1 }
    }
    return 0
}
proc bench_wait {name} {
    global done
    while {![info exists done($name)]} { vwait ::jobs_ended }
    return $done($name)
}
# The value of quantity q in dir/results.txt (the first one, or the one of condition cond).
proc value {dir q {cond ""}} {
    foreach l [split [flow::slurp [file join $dir results.txt]] \n] {
        lassign [regexp -all -inline {\S+} $l] lq lc lv
        if {$lq eq $q && ($cond eq "" || $lc eq $cond)} { return $lv }
    }
    return ""
}
# The checker's FAIL lines of a corner (its tag one `/`-separated segment of the condition).
proc fails_at {out tag} {
    lmap l [split $out \n] {expr {[string match FAIL* $l] && $tag in [split [lindex [regexp -all -inline {\S+} $l] 2] /] ? $l : [continue]}}
}
# One line for the test log: run time and the failed limits.
proc report {name rc out secs} {
    set f [lsearch -all -inline [split $out \n] FAIL*]
    puts "$name: exit $rc, $secs s, [llength $f] FAIL lines[expr {[llength $f] ? ":\n  [join $f "\n  "]" : ""}]"
}
set ci_tags [lmap c [matchgrid::logic_corners ci] {dict get $c tag}]

# ---------------------------------------------------------------- library
test logic-1.1 {a nand2 is two NMOS in series to VSS and two PMOS in parallel to VDD} {
    set d [matchgrid::logic_devices [matchgrid::logic_expand {{nand2 g {a A b B y Y}}}]]
    lmap x $d {lrange $x 1 4}
} {{n VSS B g__s0c1} {n g__s0c1 A Y} {p VDD A Y} {p Y B VDD}}
test logic-1.2 {an unconnected pin is an error} -body {
    matchgrid::logic_expand {{nor2 g {a A y Y}}}
} -returnCodes error -match glob -result {*pin b of g (nor2) is not connected*}
test logic-1.3 {nets differing only in case are an error (SPICE and KLayout merge them)} -body {
    matchgrid::logic_spice t {VDD A VSS} {{inv i {a A y a}}}
} -returnCodes error -match glob -result {*differ only in case*}
test logic-1.4 {unknown gate type and unknown parameter are errors} {
    list [catch {matchgrid::logic_expand {{xor2 g {a A b B y Y}}}}] \
         [catch {matchgrid::logic_expand {{inv g {a A y Y} {wx 1}}}}]
} {1 1}
test logic-1.5 {routing plan: at most one pin per slot and side, every net on a track} {
    source [file join $root cells timing gates.tcl]
    set p [matchgrid::logic_plan $timing_insts]
    set seen {}; set dup 0
    foreach pin [dict get $p pins] {
        lassign $pin net side kind sl
        if {[dict exists $seen $side,$sl]} { incr dup }
        dict set seen $side,$sl 1
        if {![dict exists [dict get $p tracks] $net]} { incr dup }
    }
    set dup
} 0
test logic-1.6 {the toggle flip-flop and the JK flip-flop expand to their documented devices} {
    list [llength [matchgrid::logic_devices [matchgrid::logic_expand {{tff f {clk C clkb CB q Q qn QN}}}]]] \
         [llength [matchgrid::logic_devices [matchgrid::logic_expand {{jkff f {j J kb K clk C clkb CB q Q qn QN}}}]]]
} {22 26}

test logic-1.7 {the JK-bar flip-flop sets, holds, resets and toggles (schematic level, tt, 1 GHz)} {
    set d [file join $work jkff]; file mkdir $d
    set net [matchgrid::logic_spice jk {VDD J KB CLK CLKB Q QN VSS} {{jkff f {j J kb KB clk CLK clkb CLKB q Q qn QN}}}]
    # per cycle (1 ns, rising edge at 0.5 ns): J, KB; expected Q after the edge
    set seq {{1 1} {0 1} {0 0} {0 1} {1 0} {1 0} {1 0}}
    set s "* jkff check\n.lib cornerMOSlv.lib mos_tt\n$net\nVDD vdd 0 1.2\n"
    append s "VC clk 0 PULSE(0 1.2 0.5n 20p 20p 480p 1n)\nVCB clkb 0 PULSE(1.2 0 0.5n 20p 20p 480p 1n)\n"
    foreach {n col} {J 0 KB 1} {
        set pwl "0 [expr {[lindex $seq 0 $col] * 1.2}]"
        for {set i 1} {$i < [llength $seq]} {incr i} {
            append pwl " ${i}n [expr {[lindex $seq [expr {$i-1}] $col] * 1.2}] [expr {$i}].03n [expr {[lindex $seq $i $col] * 1.2}]"
        }
        append s "V$n [string tolower $n] 0 PWL($pwl)\n"
    }
    append s "X1 vdd j kb clk clkb q qn 0 jk\n.control\ntran 5p [llength $seq].2n\n"
    for {set i 0} {$i < [llength $seq]} {incr i} { append s "meas tran q$i find v(q) at=[expr {$i}].95n\necho \"RESULT q$i \$&q$i\"\n" }
    append s "quit\n.endc\n.end\n"
    flow::spit [file join $d jk.cir] $s
    set log [flow::ngspice [file join $d jk.cir] $d]
    set q {}
    for {set i 0} {$i < [llength $seq]} {incr i} { regexp "RESULT q$i (\\S+)" $log -> v; lappend q [expr {$v > 0.6}] }
    set q
} {1 1 0 0 1 0 1}

# ---------------------------------------------------------------- sign-off
set res {}
foreach cell {abbar encoder mux timing} {
    dict set res $cell [signoff::run [file join $root cells $cell] [file join $work $cell]]
}
# the timing block's load: the drawn sampling switch (cells/tgate, variant tgate_m), signed off and
# extracted here; the timing bench is loaded by four of its extracted netlist (issue 23)
set tgm [file join $work tgate_m]
set res_tgm [signoff::run [file join $root cells tgate] $tgm {} tgate_m]
set tgm_c [file join $tgm tgate_m_c.spice]

# the benches on the extracted (Magic C) netlists start here, in the background (the longest
# first): at the ci corners into the folders the ledger reads, the negative controls at the
# nominal corner
set tbt [file join $root cells timing bench tb_timing.tcl]
set tbe [file join $root cells encoder bench tb_encoder.tcl]
set tbm [file join $root cells mux bench tb_mux.tcl]
# a ROM without the C5 pull-down on bit line 0 (schematic-level encoder)
source [file join $root cells encoder gates.tcl]
set rom_broken {}
foreach in $encoder_insts {
    if {[lindex $in 1] eq "rom0"} {
        set pins [lsearch -all -inline -not [dict values [lindex $in 2]] C5]
        set pm {}; set i 0
        foreach p [lrange $pins 0 end-1] { lappend pm i$i $p; incr i }
        lappend pm y L0
        set in [list npar rom0 $pm [dict replace [lindex $in 3] n $i]]
    }
    lappend rom_broken $in
}
flow::spit [file join $work encoder_broken.spice] [matchgrid::logic_spice encoder $encoder_ports $rom_broken]
if {[selected digital-5.1 digital-5.3 digital-5.4 digital-5.5]} {
    bench_start tb_encoder $tbe -out [file join $work tb_encoder] -corners ci -codes near \
        -abbar [file join $work abbar abbar_c.spice] -encoder [file join $work encoder encoder_c.spice]
}
if {[selected digital-6.1 digital-6.3 digital-6.4 digital-6.5]} {
    bench_start tb_mux $tbm -out [file join $work tb_mux] -corners ci -netlist [file join $work mux mux_c.spice]
}
if {[selected digital-4.1 digital-4.3]} {
    bench_start tb_timing $tbt -out [file join $work tb_timing] -corners ci -netlist [file join $work timing timing_c.spice] \
        -switch $tgm_c
}
if {[selected digital-6.2]} {
    bench_start tb_mux_swap $tbm -out [file join $work tb_mux_swap] -corners nominal -swap {0 1} \
        -netlist [file join $work mux mux_c.spice]
}
if {[selected digital-5.2]} {
    bench_start tb_encoder_broken $tbe -out [file join $work tb_encoder_broken] -corners nominal -codes near \
        -encoder [file join $work encoder_broken.spice]
}
if {[selected digital-4.2]} {
    bench_start tb_timing_swap $tbt -out [file join $work tb_timing_swap] -corners nominal -swap {1 2} \
        -netlist [file join $work timing timing_c.spice] -switch $tgm_c
}

foreach cell {abbar encoder mux timing} {
    test digital-2.$cell "$cell signs off: DRC (Magic, KLayout), LVS (KLayout, netgen), extraction" {
        signoff::summary $cell [dict get $res $cell]
    } "SIGNOFF $cell: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)"
}
test digital-2.6 {the timing block's load, the drawn sampling switch tgate_m, signs off} {
    signoff::summary tgate_m $res_tgm
} "SIGNOFF tgate_m: PASS (build ok, extract ok, netlist ok, klayout_drc ok, klayout_lvs ok, netgen_lvs ok, parasitics ok, magic_drc ok)"
test digital-2.5 {the committed schematics are the ones the gate lists write now} {
    set stale {}
    foreach cell {abbar encoder mux timing} {
        set d [file join $work sch_$cell]; file mkdir $d
        exec $tclsh [file join $root cells $cell xschem gen_sch.tcl] $d
        if {[flow::slurp [file join $d $cell.sch]] ne [flow::slurp [file join $root cells $cell xschem $cell.sch]]} { lappend stale $cell }
    }
    set stale
} {}

# The committed datasheets' layout lines by a second method (issue 28): the size that Magic's
# drawing reported (MG_BBOX) against KLayout's bounding box of the GDS this run wrote (all layers:
# 0.03 um of well below the drawn box), within 0.15 um (0.05 of rounding); the extracted device
# counts against the schematic netlist written from the gate list.
proc gds_bbox {gds} {
    set py [file join $::work bbox.py]
    flow::spit $py "import klayout.db as db, sys\nly = db.Layout(); ly.read(sys.argv\[1\])\nb = ly.top_cell().dbbox()\nprint('%.4f %.4f' % (b.width(), b.height()))\n"
    lassign [lindex [split [string trim [exec $::env(PYTHON_EXE) $py $gds]] \n] end] w h
    return [list $w $h]
}
# the layout lines of a datasheet text: {w h {type count ...}}
proc sheet_layout {txt} {
    if {![regexp -line {^- size: (\S+) x (\S+) um} $txt -> w h]} { return "" }
    if {![regexp -line {^- devices \(extracted\): (.*)$} $txt -> dl]} { return "" }
    set d [dict create]
    foreach x [split $dl ,] { lassign [string trim $x] n t; dict set d $t $n }
    return [list $w $h $d]
}
# disagreements of a datasheet's layout lines with the GDS box {w h} and the device counts (dict)
proc layout_disagree {txt box counts} {
    set l [sheet_layout $txt]
    if {$l eq ""} { return "no size or device line" }
    lassign $l w h d
    lassign $box gw gh
    set bad {}
    if {abs($w - $gw) > 0.15 || abs($h - $gh) > 0.15} { lappend bad "size $w x $h um, GDS [format %.2f $gw] x [format %.2f $gh]" }
    foreach t [lsort -unique [concat [dict keys $d] [dict keys $counts]]] {
        set a [expr {[dict exists $d $t] ? [dict get $d $t] : 0}]; set b [expr {[dict exists $counts $t] ? [dict get $counts $t] : 0}]
        if {$a != $b} { lappend bad "$t: $a in the datasheet, $b in the schematic" }
    }
    return $bad
}
test digital-2.7 {second method for the committed datasheets' layout lines: the size within 0.15 um of KLayout's box of the GDS, the device counts those of the schematic netlist (four cells)} {
    set bad {}
    foreach cell {abbar encoder mux timing} {
        set box [gds_bbox [file join $work $cell $cell.gds]]
        set counts [flow::count_devices [file join $work $cell ${cell}_sch.spice] $cell]
        set txt [flow::slurp [file join $root cells $cell docs $cell.md]]
        puts "$cell: datasheet [lrange [sheet_layout $txt] 0 1], GDS $box; schematic $counts"
        foreach x [layout_disagree $txt $box $counts] { lappend bad "$cell: $x" }
    }
    set bad
} {}
test digital-2.8 {planted faults: width and height swapped, a doubled width, a device count off by one, a device type missing: each fails the layout check} {
    set txt [flow::slurp [file join $root cells mux docs mux.md]]
    set box [gds_bbox [file join $work mux mux.gds]]
    set counts [flow::count_devices [file join $work mux mux_sch.spice] mux]
    lassign [sheet_layout $txt] w h
    regexp -line {^- devices \(extracted\): .*$} $txt dline
    set out [llength [layout_disagree $txt $box $counts]]
    foreach plant [list [list "size: $w x $h" "size: $h x $w"] [list "size: $w x" "size: [expr {2 * $w}] x"] \
                       [list $dline [regsub {(\d+) sg13_lv_nmos} $dline {41 sg13_lv_nmos}]] \
                       [list $dline [regsub {, (\d+) sg13_lv_nmos} $dline {}]]] {
        lappend out [expr {[llength [layout_disagree [string map $plant $txt] $box $counts]] > 0}]
    }
    set out
} {0 1 1 1 1}

# negative control: the decoder's slot-1 NOR loses its clock-input gate connection (via1 erased)
test digital-3.1 {an opened gate connection in the decoder is caught by KLayout and netgen LVS} {
    source [file join $root cells timing gates.tcl]
    set d [file join $work timing_open]
    file delete -force $d; file copy [file join $work timing] $d
    lassign [matchgrid::logic_gate_via $timing_insts s1 0] x1 y1 x2 y2
    flow::magic_edit $d timing "box values ${x1}um ${y1}um ${x2}um ${y2}um\nerase via1"
    set r [signoff::run [file join $root cells timing] $d {extract netlist klayout_lvs netgen_lvs}]
    list [dict get $r klayout_lvs pass] [dict get $r netgen_lvs pass]
} {0 0}

# ---------------------------------------------------------------- benches (extracted, ci corners)
# Each ci run: its met figures at tt (every limit met there), then what the ledger needs (every
# quantity measured at the three corners, every failed limit one a ledger row judges; the ledger
# fails the run when that row is met on main, spec/met_rows.txt).
set tt tt_T27_Lnom
test digital-4.1 {four non-overlapping sampling pulses in order at tt (extracted timing block, every limit met at tt)} {
    lassign [bench_wait tb_timing] rc out secs
    report tb_timing $rc $out $secs
    set d [file join $work tb_timing]
    list [fails_at $out $tt] [value $d order_ok $tt] [expr {[value $d gap_sw $tt] > 5}] [expr {[value $d skew $tt] < 5}] [value $d sel_ok $tt]
} {{} 1 1 1 1}
test digital-4.2 {negative control: two swapped outputs fail the order check} {
    lassign [bench_wait tb_timing_swap] rc out
    list $rc [value [file join $work tb_timing_swap] order_ok] [regexp {FAIL order_ok} $out]
} {1 0 1}
test digital-4.3 {timing bench at the ci corners: every quantity measured at all three, no failed limit outside the ledger (pulse_*, channel_skew, np_skew)} {
    lassign [bench_wait tb_timing] rc out
    list [ledger::incomplete $rc $out [file join $work tb_timing] [file join $root cells timing bench timing.limits] $ci_tags] \
        [ledger::foreign_fails $out tests/digital/tb_timing/results.txt]
} {{} {}}

# ---- the timing bench's load (issue 23, case shared/cases/c-timing-load): the drawn switch, not
# a lighter stand-in. The problems of a bench deck's load against the drawn switch's netlist sw:
# the deck must include sw and connect four tgate_m by sw's own port names (CLK = Pk, CLKB = PBk,
# OUT = the hold node hk, IN = in, VDD = vdds, VSS = 0), and carry no MOS of its own.
proc load_problems {deck sw} {
    set p {}
    set lines [split [flow::slurp $deck] \n]
    if {[lsearch -exact $lines ".include $sw"] < 0} { lappend p "no .include $sw" }
    set ports [flow::subckt_ports $sw tgate_m]
    foreach k {0 1 2 3} {
        set want [dict create IN in OUT h$k CLK p$k CLKB pb$k VDD vdds VSS 0]
        set l [lsearch -inline -regexp $lines "^XSW$k\\s"]
        set t [regexp -all -inline {\S+} $l]
        if {[lindex $t end] ne "tgate_m" || [llength $t] != [llength $ports] + 2} { lappend p "channel $k: no tgate_m instance"; continue }
        foreach port $ports net [lrange $t 1 end-1] {
            if {$net ne [dict get $want [string toupper $port]]} { lappend p "channel $k: $port on $net" }
        }
    }
    foreach l $lines { if {[regexp -nocase {^x\S*\s.*\ssg13_lv_[np]mos\s} $l]} { lappend p "MOS in the bench: [lindex $l 0]" } }
    return $p
}
# The stand-in the bench used before issue 23: n and p 32/0.13 um and one pair of 16 um dummies
# on the hold side, no wiring.
set standin [file join $work standin_switch.spice]
flow::spit $standin ".subckt tgate_m IN OUT CLK CLKB VDD VSS
XSN IN CLK OUT VSS sg13_lv_nmos w=32u l=0.13u ng=8
XSP IN CLKB OUT VDD sg13_lv_pmos w=32u l=0.13u ng=8
XDN OUT CLKB OUT VSS sg13_lv_nmos w=16u l=0.13u ng=4
XDP OUT CLK OUT VDD sg13_lv_pmos w=16u l=0.13u ng=4
.ends
"
# Second way (independent of the timing bench): the charge a switch netlist takes from CLK and
# from CLKB on complementary 0 -> VDD / VDD -> 0 ramps of 20 ps at ss, 85 C, VDDL 1.08 V (IN at
# 1.0 V, OUT to 150 fF), integrated over 650 ps; returns {fF_clk fF_clkb} (charge / 1.08 V).
proc gate_charge {sw dir} {
    set ports [string toupper [flow::subckt_ports $sw tgate_m]]
    set s "* gate charge of $sw\n.lib cornerMOSlv.lib mos_ss\n.temp 85\n.include $sw\n"
    append s "VDD vdds 0 1.08\nVIN in 0 1.0\nVA clk 0 PWL(0 0 100p 0 120p 1.08)\nVB clkb 0 PWL(0 1.08 100p 1.08 120p 0)\n"
    append s "XSW [join [flow::port_nets $ports {IN in OUT h CLK clk CLKB clkb VDD vdds VSS 0}]] tgate_m\nCH h 0 150f\n"
    append s ".control\ntran 0.5p 700p\nmeas tran qa integ i(VA) from=50p to=700p\nmeas tran qb integ i(VB) from=50p to=700p\n"
    append s "echo \"RESULT qa \$&qa\"\necho \"RESULT qb \$&qb\"\nquit\n.endc\n.end\n"
    file mkdir $dir
    flow::spit [file join $dir q.cir] $s
    set log [flow::ngspice [file join $dir q.cir] $dir]
    if {![regexp {RESULT qa (\S+)} $log -> qa] || ![regexp {RESULT qb (\S+)} $log -> qb]} { error "gate_charge: no result in $dir" }
    return [list [expr {-$qa / 1.08e-15}] [expr {$qb / 1.08e-15}]]
}
set ss ss_T85_Llow
test digital-4.4 {the timing bench's load is the drawn switch: four extracted tgate_m connected by port name, no MOS of the bench's own} {
    lassign [bench_wait tb_timing] rc out
    set deck [file join $work tb_timing $ss tb_timing.cir]
    list [regexp {load 4 x tgate_m \S+: ports IN OUT CLK CLKB VDD VSS, 20 sg13_lv_nmos, 20 sg13_lv_pmos} $out] \
        [load_problems $deck $tgm_c]
} {1 {}}
test digital-4.5 {negative control: a deck loaded by the old stand-in, or with its own MOS, or with CLK and CLKB swapped, is not the drawn load} {
    set deck [file join $work tb_timing $ss tb_timing.cir]
    set txt [flow::slurp $deck]
    set bad [file join $work deck_bad.cir]
    flow::spit $bad [string map [list ".include $tgm_c" ".include $standin"] $txt]
    set a [llength [load_problems $bad $tgm_c]]
    flow::spit $bad [string map [list "XSW0 " "XSN0 in p0 h0 0 sg13_lv_nmos w=32u l=0.13u ng=8\nXSW0 "] $txt]
    set b [load_problems $bad $tgm_c]
    regexp -line {^XSW1 .*$} $txt l1
    set l2 [join [lmap t [regexp -all -inline {\S+} $l1] {expr {$t eq "p1" ? "pb1" : $t eq "pb1" ? "p1" : $t}}]]
    flow::spit $bad [string map [list $l1 $l2] $txt]
    set c [load_problems $bad $tgm_c]
    list [expr {$a > 0}] [lindex $b 0] $c
} {1 {MOS in the bench: XSN0} {{channel 1: CLK on pb1} {channel 1: CLKB on p1}}}
test digital-4.6 {the bench refuses to run without the switch, and on a switch netlist with other ports} {
    set a [catch {exec $tclsh $tbt -out [file join $work tb_noswitch] -netlist [file join $work timing timing_c.spice]} ea]
    set f [file join $work switch_ports.spice]
    flow::spit $f [string map {"CLKB VDD VSS" "CLKB VDD GND"} [flow::slurp $standin]]
    set b [catch {exec $tclsh $tbt -out [file join $work tb_badports] -netlist [file join $work timing timing_c.spice] -switch $f} eb]
    list $a [string match "*-switch FILE*required*" $ea] $b [string match "*expected CLK CLKB IN OUT VDD VSS*" $eb]
} {1 1 1 1}
test digital-4.7 {second way: the gate charge of the drawn switch (extracted) is the case's 140/141 fF (+-10 %), three times the stand-in's 45/51 fF} {
    lassign [gate_charge $tgm_c [file join $work qgate_drawn]] qa qb
    lassign [gate_charge $standin [file join $work qgate_standin]] sa sb
    puts "gate charge at ss/85 C/1.08 V: drawn tgate_m CLK [format %.1f $qa] fF, CLKB [format %.1f $qb] fF; stand-in [format %.1f $sa] / [format %.1f $sb] fF"
    list [expr {abs($qa - 140) <= 14}] [expr {abs($qb - 141) <= 14.1}] [expr {abs($sa - 45) <= 4.5}] [expr {abs($sb - 51) <= 5.1}] \
        [expr {$qa > 2.5 * $sa && $qb > 2.5 * $sb}]
} {1 1 1 1 1}
test digital-4.8 {case c-timing-load: on the drawn switch at speed_worst the shortest window is 103.5 ps (+-3) and the skew 7.0 ps (+-1), and the ledger judges pulse_window and channel_skew NOT MET there} {
    bench_wait tb_timing
    set d [file join $work tb_timing]
    set w [value $d width_min $ss]; set k [value $d skew $ss]
    puts "case c-timing-load: width_min $w ps, skew $k ps at $ss"
    set st {}
    foreach id {pulse_window channel_skew} {
        set r [lsearch -inline -index 1 [ledger::load] $id]
        set f [ledger::fill $r [file join $root build] ""]
        lappend st [dict get $f status] [string match "*speed_worst: * past the limit*" [dict get $f reason]]
    }
    list [expr {abs($w - 103.5) <= 3}] [expr {abs($k - 7.0) <= 1}] $st
} {1 1 {{NOT MET} 1 {NOT MET} 1}}

# ---- the timing figures by a second method (issue 28): tb_timing.tcl also measures every figure
# with ngspice's own measures on the raw waves of the same run (second_deck: its own crossings,
# pairing and reductions in the control language), writes them to second.txt and compares
# (second_disagree): order_ok and sel_ok at every corner, power within 1 %, and where both methods
# find the train in order every time within 0.5 ps; a disagreement is a FAIL line of the bench
# (digital-4.3 fails on it too). At ss, 85 C, VDDL low the train is out of order (PB0 stays high in
# most cycles): its other figures are those of a broken train and are not compared there.
proc compare_files {first second} {
    set rc [catch {exec $::tclsh $::tbt -compare [list $first $second] 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc [lsearch -all -inline [split $out \n] "FAIL second method:*"]]
}
test digital-4.9 {second method: at every ci corner the ngspice measures of the raw waves agree with the bench's figures (all figures at the corners in order, order_ok and sel_ok everywhere)} {
    lassign [bench_wait tb_timing] rc out
    set d [file join $work tb_timing]
    foreach l [split [flow::slurp [file join $d second.txt]] \n] { if {![string match #* $l]} { puts "second method: $l (bench: [value $d [lindex $l 0] [lindex $l 1]])" } }
    list [regexp {second method \(ngspice measures of the raw waves\): 0 disagreements at 3 corners \(every figure compared at the 2 in order\)} $out] \
        [compare_files [file join $d results.txt] [file join $d second.txt]]
} {1 {0 {}}}
test digital-4.10 {second method, negative control: with two timing outputs swapped it too finds the train out of order} {
    lassign [bench_wait tb_timing_swap] rc out
    list [value [file join $work tb_timing_swap] order_ok] [regexp {second method .*: 0 disagreements at 1 corners} $out] \
        [lindex [regexp -all -inline -line "^order_ok $tt (\\S+)" [flow::slurp [file join $work tb_timing_swap second.txt]]] 1]
} {0 1 0}
test digital-4.11 {planted faults: the comparison fails a doubled gap, a skew of the wrong sign, the shortest window reported as the longest, a P rise taken for its fall, a nan, a missing figure and another order verdict, at tt and at ff} {
    bench_wait tb_timing
    set d [file join $work tb_timing]
    set lines [split [string trim [flow::slurp [file join $d results.txt]]] \n]
    set out {}
    foreach tag {tt_T27_Lnom ff_T-40_Lhigh} {
        set v [dict create]
        foreach l $lines { lassign $l q c x; if {$c eq $tag} { dict set v $q $x } }
        foreach plant [list \
            [list gap_sw [expr {2 * [dict get $v gap_sw]}]] \
            [list skew [expr {-[dict get $v skew]}]] \
            [list width_max [dict get $v width_min]] \
            [list gap_p [expr {[dict get $v gap_p] + [dict get $v width_min]}]] \
            [list np_skew nan] \
            [list gap_pb ""] \
            [list order_ok 0]] {
            lassign $plant q x
            set bad [file join $work planted_results.txt]
            set t [lmap l $lines {expr {[lindex $l 0] eq $q && [lindex $l 1] eq $tag ? ($x eq "" ? [continue] : "$q $tag $x") : $l}}]
            flow::spit $bad [join $t \n]\n
            lassign [compare_files $bad [file join $d second.txt]] rc f
            lappend out [list $rc [llength $f] [string match "*$tag $q*" [lindex $f 0]]]
        }
    }
    lsort -unique $out
} {{1 1 1}}

test digital-5.1 {truth table at speed at tt: 16 codes and the 28 near-transition bubbles (extracted, every limit met at tt)} {
    lassign [bench_wait tb_encoder] rc out secs
    report tb_encoder $rc $out $secs
    set d [file join $work tb_encoder]
    list [fails_at $out $tt] [value $d codes_bad $tt] [value $d valid_bad $tt] [value $d bubble_err $tt]
} {{} 0 0 1}
test digital-5.2 {negative control: a ROM without the C5 pull-down on bit line 0 fails the truth table} {
    lassign [bench_wait tb_encoder_broken] rc out
    list $rc [expr {[value [file join $work tb_encoder_broken] codes_bad] > 0}]
} {1 1}
test digital-5.3 {encoder bench at the ci corners: every quantity measured at all three, no failed limit outside the ledger (encoder_*)} {
    lassign [bench_wait tb_encoder] rc out
    list [ledger::incomplete $rc $out [file join $work tb_encoder] [file join $root cells encoder bench encoder.limits] $ci_tags] \
        [ledger::foreign_fails $out tests/digital/tb_encoder/results.txt]
} {{} {}}

# ---- second methods (issue 28): each bench writes its figures a second way into second.txt
# (ngspice `meas` lines of the same deck reduced in its .control, a Tcl trapezoid of the supply
# currents of the same run, for istatic also the DC operating point with code 15 held); the
# bench's own cross-check (-agree, its tolerance table and why each rejects a factor 2, a sign,
# the other edge and the best case for the worst) compares them with results.txt at every ci
# corner. The planted faults: each figure x2 and sign-flipped, and the bench's analysis re-run on
# the corner's own waves with -fault edge (the other edge / read instant) and -fault min (the best
# case for the worst): the cross-check must reject every one. Known answers without the DUT:
# tests/digital_kat.test.
# The value of q at corner cond in dir/second.txt
proc value2 {dir q cond} {
    foreach l [split [flow::slurp [file join $dir second.txt]] \n] {
        lassign [regexp -all -inline {\S+} $l] lq lc lv
        if {$lq eq $q && $lc eq $cond} { return $lv }
    }
    return ""
}
# the bench's -agree verdicts on {q a b} triples: the lines that are not "ok" (all: every line)
proc agree_lines {tb triples {all 0}} {
    set out [split [exec $::tclsh $tb -agree $triples] \n]
    if {[llength $out] != [llength $triples]} { return [list "-agree gave [llength $out] lines for [llength $triples] triples"] }
    if {$all} { return $out }
    return [lmap l $out {expr {[lindex $l 0] eq "ok" ? [continue] : $l}}]
}
# the -analyse figures of a corner's wave file, with a planted fault
proc fault_run {tb dir tag vdd fault args} {
    set d [dict create]
    foreach l [split [exec $::tclsh $tb -analyse [file join $dir $tag wave_$tag.txt] -vdd $vdd -fault $fault {*}$args] \n] {
        if {[regexp {^(\S+) (\S+)$} $l -> q v]} { dict set d $q $v } elseif {![regexp {^(\s|$)} $l]} { error "fault_run: cannot read '$l'" }
    }
    return $d
}
# the planted faults {q faulty-value second-value} that the bench's cross-check does NOT reject
# (with its verdict): empty when every one is rejected
proc faults_pass {tb triples} {
    set out [agree_lines $tb $triples 1]
    set pass {}
    foreach l $out t $triples { if {[lindex $l 0] ne "REJECT"} { lappend pass "$t: $l" } }
    return $pass
}
set ci_vdd {}
foreach c [matchgrid::logic_corners ci] { dict set ci_vdd [dict get $c tag] [dict get $c vdd] }

test digital-5.4 {encoder: every figure agrees with its second method at the three ci corners (meas/.control for the truth table and settle, Tcl trapezoid for power and istatic, DC operating point for istatic)} {
    lassign [bench_wait tb_encoder] rc out
    set d [file join $work tb_encoder]
    set tr {}
    foreach tag $ci_tags {
        foreach q {codes_bad valid_bad bubble_err settle power_abbar power_encoder istatic} {
            lappend tr [list $q [value $d $q $tag] [value2 $d $q $tag]]
        }
        lappend tr [list istatic_op [value $d istatic $tag] [value2 $d istatic_op $tag]]
    }
    set lines [agree_lines $tbe $tr 1]
    puts "encoder cross-check: [join [lmap t $tr l $lines {string cat "[lindex $t 0] [lindex $t 1]/[lindex $t 2] [lindex $l 0]"}] {; }]"
    list [llength $tr] [lmap l $lines {expr {[lindex $l 0] eq "ok" ? [continue] : $l}}]
} {24 {}}
test digital-5.5 {encoder planted faults at the ci corners: x2, sign, the other edge, the best code for the worst, code 0's static current for code 15's: the cross-check rejects each} {
    bench_wait tb_encoder
    set d [file join $work tb_encoder]
    set tr {}
    foreach tag $ci_tags {
        set vdd [dict get $ci_vdd $tag]
        foreach q {settle power_abbar power_encoder istatic} {
            set a [value $d $q $tag]; set b [value2 $d $q $tag]
            lappend tr [list $q [expr {2 * $a}] $b] [list $q [expr {-$a}] $b]
        }
        set a [value $d istatic $tag]
        lappend tr [list istatic_op [expr {2 * $a}] [value2 $d istatic_op $tag]] [list istatic_op [expr {-$a}] [value2 $d istatic_op $tag]]
        set e [fault_run $tbe $d $tag $vdd edge -codes near]
        foreach q {codes_bad valid_bad bubble_err settle} { lappend tr [list $q [dict get $e $q] [value2 $d $q $tag]] }
        # the best code for the worst: settle (the bubble error of every near bubble is 1 by the
        # majority model, its min-for-max: tests/digital_kat.test kat-4.1)
        set m [fault_run $tbe $d $tag $vdd min -codes near]
        lappend tr [list settle [dict get $m settle] [value2 $d settle $tag]]
        # code 0 (no bit line low) held: the end of the first period, i(VDDE) averaged by samples
        set w [matchgrid::logic_wave_read [file join $d $tag iwave_$tag.txt] {ia ie}]
        set s 0; set k 0
        foreach t [dict get $w t] i [dict get $w ie] { if {$t >= 560e-12 && $t <= 800e-12} { set s [expr {$s + $i}]; incr k } }
        set i0 [expr {abs($s / $k) * 1e6}]
        lappend tr [list istatic $i0 [value2 $d istatic $tag]] [list istatic_op $i0 [value2 $d istatic_op $tag]]
    }
    list [llength $tr] [faults_pass $tbe $tr]
} {51 {}}

test digital-6.1 {mux: channel order and data at 5 GS/s at tt (extracted, every limit met at tt)} {
    lassign [bench_wait tb_mux] rc out secs
    report tb_mux $rc $out $secs
    set d [file join $work tb_mux]
    list [fails_at $out $tt] [value $d order_bad $tt] [expr {[value $d setup_margin $tt] > 10 && [value $d hold_margin $tt] > 10}]
} {{} 0 1}
test digital-6.2 {negative control: a swapped select makes the mux order check fail} {
    lassign [bench_wait tb_mux_swap] rc out
    list $rc [expr {[value [file join $work tb_mux_swap] order_bad] > 0}]
} {1 1}
test digital-6.3 {mux bench at the ci corners: every quantity measured at all three, no failed limit outside the ledger (mux_setup, mux_hold)} {
    lassign [bench_wait tb_mux] rc out
    list [ledger::incomplete $rc $out [file join $work tb_mux] [file join $root cells mux bench mux.limits] $ci_tags] \
        [ledger::foreign_fails $out tests/digital/tb_mux/results.txt]
} {{} {}}

test digital-6.4 {mux: every figure agrees with its second method at the three ci corners (meas/.control for order, margins, latency and the data window, Tcl trapezoid for the power)} {
    lassign [bench_wait tb_mux] rc out
    set d [file join $work tb_mux]
    set tr {}
    foreach tag $ci_tags {
        foreach q {order_bad latency setup_margin hold_margin data_tsu data_th power} {
            lappend tr [list $q [value $d $q $tag] [value2 $d $q $tag]]
        }
    }
    set lines [agree_lines $tbm $tr 1]
    puts "mux cross-check: [join [lmap t $tr l $lines {string cat "[lindex $t 0] [lindex $t 1]/[lindex $t 2] [lindex $l 0]"}] {; }]"
    list [llength $tr] [lmap l $lines {expr {[lindex $l 0] eq "ok" ? [continue] : $l}}]
} {21 {}}
test digital-6.5 {mux planted faults at the ci corners: x2, sign, the other edge, the best slot for the worst: the cross-check rejects each} {
    bench_wait tb_mux
    set d [file join $work tb_mux]
    set tr {}
    foreach tag $ci_tags {
        set vdd [dict get $ci_vdd $tag]
        foreach q {latency setup_margin hold_margin data_tsu data_th power} {
            set a [value $d $q $tag]; set b [value2 $d $q $tag]
            lappend tr [list $q [expr {2 * $a}] $b] [list $q [expr {-$a}] $b]
        }
        set e [fault_run $tbm $d $tag $vdd edge]
        set m [fault_run $tbm $d $tag $vdd min]
        foreach q {order_bad latency setup_margin hold_margin data_tsu data_th} { lappend tr [list $q [dict get $e $q] [value2 $d $q $tag]] }
        foreach q {latency setup_margin hold_margin data_tsu data_th} { lappend tr [list $q [dict get $m $q] [value2 $d $q $tag]] }
    }
    list [llength $tr] [faults_pass $tbm $tr]
} {69 {}}

# a selection of tests (-match) leaves benches running: collect them all before the end
foreach name $jobs_names { bench_wait $name }
cleanupTests
