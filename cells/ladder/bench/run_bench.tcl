# run_bench.tcl -- plain ngspice bench of an rppd ladder (issue 6), judged by flow/checker.tcl.
#
#   tclsh run_bench.tcl -cell ladder16 -netlist FILE -out DIR ?-kind sch|rc? ?-set ci?
#                       ?-runs 30? ?-seed 1? ?-limits FILE? ?-vrb 0.8? ?-vrt 1.2?
#                       ?-ib 1.26e-6? ?-q 2e-15? ?-ctap 20e-15? ?-lsb 0.05?
#
# The DUT netlist is the schematic netlist (xschem, -kind sch) or the extracted one
# (Magic, -kind rc: R network + C of the layout). Ends pinned by ideal sources: T0 = vrb,
# Tn = vrt (0.8 / 1.2 V: the 0.4 V span of docs/spec.md section 6). Per corner of the set
# (spec/corners.tcl; the resistor library and temperature are what a ladder sees):
#   tap_err    max |V(Tk) - ideal| over taps, taps unloaded, in LSB        (systematic)
#   tap_errl   same with every inner tap loaded by ib (two preamp bases at 85 C wcs, spec 6)
#   step_min / step_max   smallest / largest V(Tk+1)-V(Tk) over the ideal step (vrt-vrb)/n
#   tap_sigma  max over taps of the Monte Carlo sigma of the tap voltage, in LSB (mismatch
#              library of the corner; setseed/reset, `runs` runs in one ngspice process)
#   tap_sigma_rel  per inner tap (<kind>/<tag>/Tk): that sample sigma over the kit's mismatch law,
#              (vrt - vrb) sigma_seg sqrt(k (n - k) / n^3), sigma_seg = flow::bench::rppd_sigma of
#              the variant's w x l strip (cells/ladder/cell.tcl) / sqrt(s): 1 when the Monte Carlo
#              draws what the kit gives, 0 when it draws nothing (plain section, no re-draw)
#   t_kick     time for the middle tap to settle within 0.01 LSB after a kickback charge q
#              (20 ps pulse) into it; every inner tap carries ctap (comparator input, ideal)
#   t_load     same after every inner tap's load steps 0 -> ib (preamps switching on)
# LSB: 2 (vrt - vrb) / n, i.e. 50 mV for the converter's 16 segments (0.8 Vpp differential / 16);
# one tap's error moves one differential threshold by the same voltage (docs/spec.md 1, 6).
# -tranonly 1 skips the Monte Carlo (quick checks, negative controls).
# Writes DIR/results.txt ("<quantity> <kind>/<corner tag> <value>") and, with -limits, runs
# flow/checker.tcl on it. Exit 0 pass, 1 a check failed, 2 a tool/input error.

set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $top spec corners.tcl]

array set o {-cell ladder16 -netlist "" -out "" -kind sch -set ci -runs 30 -seed 1 -limits ""
             -vrb 0.8 -vrt 1.2 -ib 1.26e-6 -q 2e-15 -ctap 20e-15 -lsb "" -tranonly 0}
foreach {k v} $argv {
    if {![info exists o($k)]} { puts stderr "run_bench: unknown option $k"; exit 2 }
    set o($k) $v
}
if {$o(-netlist) eq "" || $o(-out) eq ""} { puts stderr "usage: run_bench.tcl -cell C -netlist F -out DIR ..."; exit 2 }
set ::env(PDK) ihp-sg13g2

proc die {msg} { puts stderr "run_bench: $msg"; exit 2 }

# subckt ports of the DUT, by name
proc dut_ports {file cell} {
    foreach l [flow::spice_lines $file] {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $cell} { return [lrange $t 2 end] }
    }
    die "no .subckt $cell in $file"
}

set net [file normalize $o(-netlist)]
if {![file exists $net]} { die "netlist $net not found" }
set ports [dut_ports $net $o(-cell)]
set taps [lsearch -all -inline -regexp $ports {^T\d+$}]
set n [expr {[llength $taps] - 1}]
if {$n < 2 || "VSS" ni $ports} { die "$o(-cell): ports '$ports' are not T0..Tn VSS" }
for {set k 0} {$k <= $n} {incr k} { if {"T$k" ni $ports} { die "$o(-cell): port T$k missing" } }
set ndev [dict size [flow::count_devices $net $o(-cell)]]
if {!$ndev} { die "netlist $net has no devices in $o(-cell)" }
set mid [expr {$n / 2}]
# the variant's strips (cell.tcl): the kit's mismatch law for one segment of s parallel w x l strips
source [file join $here .. cell.tcl]
if {![dict exists $ladder_params $o(-cell)]} { die "no variant $o(-cell) in cells/ladder/cell.tcl" }
set prm [dict get $ladder_params $o(-cell)]
if {[dict get $prm n] != $n} { die "$o(-cell): $n segments in the netlist, [dict get $prm n] in cell.tcl" }
set sigma_seg [expr {[flow::bench::rppd_sigma [dict get $prm w] [dict get $prm l]] / sqrt([dict get $prm s])}]
# LSB: the differential step of an n-segment ladder over the span (50 mV for n = 16)
if {$o(-lsb) eq ""} { set o(-lsb) [expr {2.0 * ($o(-vrt) - $o(-vrb)) / $n}] }
set out [file normalize $o(-out)]
file mkdir $out
set xline "XDUT [join $ports] $o(-cell)"

# the common part of every deck; loads are VCCS driven by node ctl (1 V = ib per tap)
proc deck_head {corner mc} {
    global o n xline net
    set lib "res_[dict get $corner res][expr {$mc ? "_mismatch" : ""}]"
    set s "* ladder bench $o(-cell) [dict get $corner tag]\n.lib cornerRES.lib $lib\n.include $net\n"
    append s ".temp [dict get $corner temp]\n.options savecurrents=0\n$xline\nVSS VSS 0 0\n"
    append s "VRB T0 0 $o(-vrb)\nVRT T$n 0 $o(-vrt)\n"
    for {set k 1} {$k < $n} {incr k} {
        append s "GL$k T$k 0 ctl 0 $o(-ib)\nCT$k T$k 0 $o(-ctap)\n"
    }
    return $s
}
# The values go to a file of their own (vf), not to the log: ngspice's warnings (the open dummy
# ends of an extracted ladder make the matrix singular until gmin stepping) are written unbuffered
# and land in the middle of a stdout line, which then no longer reads as a value.
proc echo_taps {tag vf} {
    global n
    set s ""
    for {set k 0} {$k <= $n} {incr k} { append s "let tv$k = v(T$k)\necho $tag $k \$&tv$k >> $vf\n" }
    return $s
}
# the lines of a values file, the file removed first by the caller
proc values {vf} { return [expr {[file exists $vf] ? [flow::slurp $vf] : ""}] }

set res {}
set t0 [clock milliseconds]
set vstep [expr {($o(-vrt) - $o(-vrb)) / double($n)}]
foreach c [matchgrid::corners::set_of $o(-set)] {
    set tag [dict get $c tag]
    set cdir [file join $out $tag]
    file mkdir $cdir
    puts "run_bench: $o(-cell) $o(-kind) corner $tag"; flush stdout
    # --- DC (unloaded, loaded) and the two transients
    set d [deck_head $c 0]
    set ik [expr {$o(-q) / 20e-12}]
    set tol [expr {0.01 * $o(-lsb)}]
    append d "Vctl ctl 0 dc 0 pwl(0 0 1.5n 0 1.502n 1)\nIK T$mid 0 dc 0 pulse(0 $ik 100p 2p 2p 18p 1)\n"
    set vf [file join $cdir dc_values.txt]
    file delete $vf
    append d ".control\nop\n[echo_taps DC0 $vf]alter Vctl dc=1\nop\n[echo_taps DC1 $vf]alter Vctl dc=0\ntran 1p 3n 0 2p\n"
    append d "meas tran vf1 find v(T$mid) at=1.45n\nmeas tran vf2 find v(T$mid) at=3n\n"
    append d "let dev1 = abs(v(T$mid) - vf1)\nlet dev2 = abs(v(T$mid) - vf2)\n"
    # settling: last crossing of the tolerance band; a node that never leaves it settled at once
    append d "meas tran dm1 max dev1 from=100p to=1.45n\nmeas tran dm2 max dev2 from=1.5n\n"
    append d "let tk = 100p\nlet tl = 1.5n\n"
    append d "if dm1 > $tol\n  meas tran tk when dev1=$tol cross=LAST to=1.45n\nend\necho TKICK \$&tk >> $vf\n"
    append d "if dm2 > $tol\n  meas tran tl when dev2=$tol cross=LAST from=1.5n\nend\necho TLOAD \$&tl >> $vf\nquit\n.endc\n.end\n"
    flow::spit [file join $cdir dc.cir] $d
    flow::ngspice [file join $cdir dc.cir] $cdir
    set log [values $vf]
    foreach {q var} {DC0 v0 DC1 v1} {
        set $var {}
        foreach {- k v} [regexp -all -inline -line "^$q (\\d+) (\\S+)" $log] { dict set $var $k $v }
        if {[dict size [set $var]] != $n + 1} { die "$tag: $q: [dict size [set $var]] tap voltages read, expected [expr {$n+1}] (log $cdir/dc.log)" }
    }
    foreach {q var} {TKICK tk TLOAD tl} {
        if {![regexp -line "^$q (\\S+)" $log -> $var] || ![string is double -strict [set $var]]} { die "$tag: no $q measurement (log $cdir/dc.log)" }
    }
    # tap errors in LSB; steps over the ideal step
    foreach {var q} {v0 tap_err v1 tap_errl} {
        set e 0.0
        for {set k 1} {$k < $n} {incr k} {
            set ideal [expr {$o(-vrb) + $k * $vstep}]
            set e [expr {max($e, abs([dict get [set $var] $k] - $ideal) / $o(-lsb))}]
        }
        lappend res [list $q $o(-kind)/$tag $e]
    }
    set smin 1e9; set smax -1e9
    for {set k 0} {$k < $n} {incr k} {
        set st [expr {([dict get $v0 [expr {$k+1}]] - [dict get $v0 $k]) / $vstep}]
        set smin [expr {min($smin, $st)}]; set smax [expr {max($smax, $st)}]
    }
    lappend res [list step_min $o(-kind)/$tag $smin] [list step_max $o(-kind)/$tag $smax]
    lappend res [list t_kick $o(-kind)/$tag [expr {$tk - 100e-12}]] [list t_load $o(-kind)/$tag [expr {$tl - 1.5e-9}]]
    if {$o(-tranonly)} continue
    # --- Monte Carlo, mismatch library of the corner, unloaded
    set d [deck_head $c 1]
    append d "Vctl ctl 0 0\n"
    set vf [file join $cdir mc_values.txt]
    file delete $vf
    append d [flow::mc_control $o(-seed) $o(-runs) "  op\n[echo_taps MC $vf]"]
    append d ".end\n"
    flow::spit [file join $cdir mc.cir] $d
    set log [flow::ngspice [file join $cdir mc.cir] $cdir]
    if {![regexp -line "^MC done: (\\d+) runs, seed (\\d+)" $log -> nr sd] || $nr != $o(-runs)} { die "$tag: Monte Carlo did not finish (log $cdir/mc.log)" }
    set sums {}
    foreach {- k v} [regexp -all -inline -line {^MC (\d+) (\S+)} [values $vf]] {
        dict lappend sums $k $v
    }
    set smax 0.0; set kmax 0
    for {set k 1} {$k < $n} {incr k} {
        set vs [dict get $sums $k]
        if {[llength $vs] != $o(-runs)} { die "$tag: tap $k has [llength $vs] MC values, expected $o(-runs)" }
        set sg [expr {[flow::bench::sample_sigma $vs] / $o(-lsb)}]
        if {$sg > $smax} { set smax $sg; set kmax $k }
        # against the kit's law: segment sums S_k / S_n of n equal segments
        set est [expr {($o(-vrt) - $o(-vrb)) * $sigma_seg * sqrt($k * ($n - $k) / double($n) ** 3) / $o(-lsb)}]
        lappend res [list tap_sigma_rel $o(-kind)/$tag/T$k [expr {$sg / $est}]]
    }
    lappend res [list tap_sigma $o(-kind)/$tag $smax]
    puts "run_bench: $tag MC seed $sd, $nr runs, worst tap T$kmax"
}
if {!$o(-tranonly)} { lappend res [list mc_runs $o(-kind) $o(-runs)] }
flow::bench::results_exit $out $res $t0 $o(-limits)
