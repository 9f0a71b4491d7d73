# run_bench.tcl -- plain ngspice bench of one mirror variant, judged by flow/checker.tcl.
#
#   tclsh cells/mirror/bench/run_bench.tcl -variant mirror_n12 -out DIR
#       ?-dut sch|c|rc|<netlist file>?  (default sch: xschem netlist of xschem/<variant>.sch;
#                                        c/rc: Magic extraction of the built layout in -layout)
#       ?-layout DIR?      built layout (<variant>.mag) for -dut c|rc (default build/mirror/signoff/<v>)
#       ?-corners ci?      a set of spec/corners.tcl (mos, temp, vddl used)
#       ?-runs 30? ?-seed 1?   seeded mismatch Monte Carlo at tt/27 C (0: none)
#       ?-ratio {1 2}?     the ratio the bench expects (default: the variant's); a layout drawn
#                          with another ratio then fails the ratio limits
#       ?-limits FILE?     (default cells/mirror/bench/mirror.limits)
#
# Bias: reference current Iref = i_unit x (reference units), i_unit = 5 uA x W/L (n) or
# 2.5 uA x W/L (p) per unit (W = nf x w), a moderate inversion level (Vov ~ 0.1-0.2 V).
# All outputs are held at one swept voltage VO by 0 V ammeters; cascode gate VC = V(IN) + 0.3 V
# (n) / V(IN) - 0.3 V (p) from a behavioural source (bench only).
# Ratio error of output k: err_k = (I_k / Iref) / (ratio_k / ratio_0) - 1, in percent.
# Quantities written to DIR/results.txt (one line per output, corner or run):
#   err_op      at VO = V(IN) (equal drain voltages): the systematic error of the netlist
#   err_win     largest |err| for VO in the compliance window V(IN) -0.15 .. +0.25 V (n; mirrored for p)
#   err_mc      Monte Carlo err at VO = V(IN) (mos_tt_mismatch, 27 C), per run
#   sigma_mc    standard deviation of err_mc (per output)
#   vin         V(IN) at each corner (information; limits wide)
# Also writes DIR/sweep_<corner>.txt (VO, err per output) and DIR/mc.txt for the datasheet plots.
# DIR/raw_<corner>.txt also holds ngspice's own reduction of the same sweep (meas max/min of each
# output's err over the window: "RES win_max<k>", "RES win_min<k>"), a second code path for err_win
# that tests/mirror.test compares with the Tcl reduction (mbench::window_worst).
# Sourcing this file defines the procs and runs nothing (tests/mirror_kat.test).
# Exit 0 pass, 1 a limit failed, 2 a tool or input error.

set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $top flow checker.tcl]
source [file join $top spec corners.tcl]
namespace eval matchgrid {}
foreach f {tap place mos mirror} { source [file join $top lib matchgrid $f.tcl] }

namespace eval mbench {}

proc mbench::die {code msg} { puts stderr "mirror bench: $msg"; exit $code }

proc mbench::deck_head {p dut cell ports corner ratio lib} {
    set n [expr {[dict get $p type] eq "n"}]
    set vdd [dict get $corner vddl]
    set units [dict get [matchgrid::mirror_plan $p] counts]
    set wl [expr {[dict get $p w] * [dict get $p nf] / [dict get $p l]}]
    set iu [expr {($n ? 15e-6 : 5e-6) * $wl}]
    set iref [expr {$iu * [lindex $units 0]}]
    set s "* mirror bench [dict get $p name] [dict get $corner tag]\n"
    append s ".lib cornerMOSlv.lib $lib\n.include $dut\n.temp [dict get $corner temp]\n"
    # a DC path (1 Tohm) on every node: an extracted netlist can hold nodes that only capacitors
    # touch (mirror_p112_rc: an nwell piece). Without it the operating point is singular, ngspice
    # falls back to a transient op that stops short of the DC solution, and err_op came out
    # -0.21 % where the DC solution gives 0.0006 % (found by the second deck of tests/mirror.test).
    # 1 Tohm draws ~1 pA per node against >= 10 uA currents (1e-7).
    append s ".option rshunt=1e12\n"
    append s "Vdd vdd 0 $vdd\n"
    if {$n} { append s "Iref vdd in $iref\n" } else { append s "Iref in 0 $iref\n" }
    append s "Vsw vo 0 [expr {$n ? 0.6 : $vdd - 0.6}]\n"
    set conn {}
    foreach pt $ports {
        switch -glob -- $pt {
            IN { lappend conn in }
            OUT* { set k [string range $pt 3 end]; append s "Vm$k vo o$k 0\n"; lappend conn o$k }
            VC { lappend conn vc; append s "Bvc vc 0 V=v(in)[expr {$n ? "+" : "-"}]0.3\n" }
            VSS { lappend conn 0 }
            VDD { lappend conn vdd }
            default { error "unknown port $pt" }
        }
    }
    append s "X1 [join $conn] $cell\n"
    return [list $s $iref]
}

# ngspice expression of err_k (percent) for output k
proc mbench::errexpr {p k iref ratio} {
    set n [expr {[dict get $p type] eq "n"}]
    set r [expr {double([lindex $ratio $k]) / [lindex $ratio 0]}]
    set i [expr {$n ? "i(vm$k)" : "(-i(vm$k))"}]
    return "(100*($i/$iref/$r - 1))"
}

# err_win of each output: the err of largest magnitude (sign kept) over the sweep points with
# VO - vin in [lo, hi] (1 nV slack). file: the deck's wrdata, "VO err_1 VO err_2 .." per line.
# Returns a dict k -> err. A line that is not 2 x nout numbers is an error naming the line; so is
# an output without a point in the window.
proc mbench::window_worst {file vin nout lo hi} {
    set worst {}
    set n 0
    foreach line [split [flow::slurp $file] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 2 * $nout || [llength [lsearch -all -not -regexp $w {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}]]} {
            error "[file tail $file] line $n is not [expr {2 * $nout}] numbers: '$line'"
        }
        set vo [lindex $w 0]
        if {$vo - $vin < $lo - 1e-9 || $vo - $vin > $hi + 1e-9} continue
        for {set k 1} {$k <= $nout} {incr k} {
            set e [lindex $w [expr {2 * $k - 1}]]
            if {![dict exists $worst $k] || abs($e) > abs([dict get $worst $k])} { dict set worst $k $e }
        }
    }
    for {set k 1} {$k <= $nout} {incr k} {
        if {![dict exists $worst $k]} { error "[file tail $file] has no point of OUT$k in the window V(IN) $lo .. $hi V" }
    }
    return $worst
}

proc mbench::main {argv} {
    array set o {-variant "" -out "" -dut sch -layout "" -corners ci -runs 30 -seed 1 -ratio "" -limits ""}
    foreach {k v} $argv {
        if {![info exists o($k)]} { die 2 "unknown option '$k'" }
        set o($k) $v
    }
    if {$o(-variant) eq "" || $o(-out) eq ""} { die 2 "-variant and -out are required" }
    set mirror_params {}
    source [file join $::here .. cell.tcl]
    if {![dict exists $mirror_params $o(-variant)]} { die 2 "no variant $o(-variant) in cells/mirror/cell.tcl" }
    set v $o(-variant)
    set p [matchgrid::mirror_check [dict get $mirror_params $v]]
    dict set p name $v
    set ratio [expr {$o(-ratio) ne "" ? $o(-ratio) : [dict get $p ratio]}]
    set out [file normalize $o(-out)]
    file delete -force $out; file mkdir $out
    set t0 [clock milliseconds]
    # ---- DUT netlist
    if {[catch {
        set dut [flow::bench::dut_netlist $o(-dut) mirror $v [file join $::here .. xschem] $out $o(-layout)]
        set ports [flow::subckt_ports $dut $v]
        set cnt [flow::count_devices $dut $v]
        if {![dict size $cnt]} { error "DUT $dut has no devices" }
    } err]} { die 2 $err }
    puts "mirror bench: $v DUT $dut ([flow::devsum $cnt]) ports $ports ratio [join $ratio :]"
    set nout [expr {[llength $ratio] - 1}]
    set n [expr {[dict get $p type] eq "n"}]
    set res {}
    # ---- corners: op at VO = V(IN), then a VO sweep written to a file
    set corners [matchgrid::corners::set_of $o(-corners)]
    set ci 0
    foreach c $corners {
        incr ci
        set tag [dict get $c tag]
        puts "mirror bench: corner $ci of [llength $corners] $tag"
        lassign [deck_head $p $dut $v $ports $c $ratio mos_[dict get $c mos]] s iref
        set vdd [dict get $c vddl]
        append s ".control\nop\nlet vin0 = v(in)\nset vin_s = \$&vin0\nalter vsw dc = \$&vin0\nop\necho RES vin \$vin_s >> [file join $out raw_$tag.txt]\n"
        for {set k 1} {$k <= $nout} {incr k} {
            append s "let e$k = [errexpr $p $k $iref $ratio]\necho RES err_op$k \$&e$k >> [file join $out raw_$tag.txt]\n"
        }
        append s "dc vsw 0.05 $vdd 0.01\n"
        set cols {}
        for {set k 1} {$k <= $nout} {incr k} { append s "let s$k = [errexpr $p $k $iref $ratio]\n"; lappend cols s$k }
        append s "wrdata [file join $out sweep_$tag.txt] [join $cols]\n"
        # ngspice's own reduction of the window (second code path, compared by tests/mirror.test)
        lassign [expr {$n ? {-0.15 0.25} : {-0.25 0.15}}] lo hi
        append s "let wlo = \$vin_s + ($lo)\nlet whi = \$vin_s + ($hi)\n"
        for {set k 1} {$k <= $nout} {incr k} {
            append s "meas dc wmax$k max s$k from=\$&wlo to=\$&whi\nmeas dc wmin$k min s$k from=\$&wlo to=\$&whi\n"
            append s "echo RES win_max$k \$&wmax$k >> [file join $out raw_$tag.txt]\necho RES win_min$k \$&wmin$k >> [file join $out raw_$tag.txt]\n"
        }
        append s "quit\n.endc\n.end\n"
        flow::spit [file join $out tb_$tag.spice] $s
        if {[catch {flow::ngspice [file join $out tb_$tag.spice] $out} log]} { die 2 $log }
        set log [flow::slurp [file join $out raw_$tag.txt]]
        if {![regexp {RES vin (\S+)} $log -> vin]} { die 2 "no V(IN) in the $tag run (see $out)" }
        lappend res [list vin $tag $vin]
        for {set k 1} {$k <= $nout} {incr k} {
            if {![regexp "RES err_op$k (\\S+)" $log -> e]} { die 2 "no err_op$k in the $tag run" }
            lappend res [list err_op $tag/OUT$k $e]
        }
        # window: VO - V(IN) in [-0.15, +0.25] (n) or [-0.25, +0.15] (p)
        if {[catch {window_worst [file join $out sweep_$tag.txt] $vin $nout $lo $hi} worst]} { die 2 "$tag: $worst" }
        for {set k 1} {$k <= $nout} {incr k} {
            lappend res [list err_win $tag/OUT$k [dict get $worst $k]]
        }
    }
    # ---- Monte Carlo
    if {$o(-runs) > 0} {
        set c [lindex [matchgrid::corners::set_of nominal] 0]
        lassign [deck_head $p $dut $v $ports $c $ratio mos_tt_mismatch] s iref
        set body "  op\n  let vin0 = v(in)\n  alter vsw dc = \$&vin0\n  op\n"
        for {set k 1} {$k <= $nout} {incr k} { append body "  let e$k = [errexpr $p $k $iref $ratio]\n  echo RES mc$k run \$&mc_k \$&e$k >> [file join $out raw_mc.txt]\n" }
        append s [flow::mc_control $o(-seed) $o(-runs) $body] ".end\n"
        flow::spit [file join $out tb_mc.spice] $s
        puts "mirror bench: Monte Carlo seed $o(-seed), $o(-runs) runs (one ngspice process)"
        if {[catch {flow::ngspice [file join $out tb_mc.spice] $out} log]} { die 2 $log }
        if {![regexp "MC done: (\\d+) runs, seed (\\S+)" $log -> nr sd]} { die 2 "Monte Carlo did not finish (see $out/tb_mc.log)" }
        set log [flow::slurp [file join $out raw_mc.txt]]
        set fh [open [file join $out mc.txt] w]
        puts $fh "# seed $o(-seed) runs $o(-runs): run err_OUT1 .. (percent, VO = V(IN), tt 27 C)"
        set rows {}
        for {set k 1} {$k <= $nout} {incr k} {
            set vals {}
            foreach {- r e} [regexp -all -inline "RES mc$k run (\\S+) (\\S+)" $log] {
                lappend vals $e
                lappend res [list err_mc run$r/OUT$k $e]
                dict lappend rows $r $e
            }
            if {[llength $vals] != $o(-runs)} { die 2 "Monte Carlo: [llength $vals] results for OUT$k, expected $o(-runs)" }
            set m [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
            set sd [flow::bench::sample_sigma $vals]
            lappend res [list sigma_mc OUT$k [format %.5g $sd]]
            lappend res [list mean_mc OUT$k [format %.5g $m]]
            puts "mirror bench: MC OUT$k mean [format %.3f $m] % sigma [format %.3f $sd] % ($o(-runs) runs, seed $o(-seed))"
        }
        dict for {r es} $rows { puts $fh "$r [join $es]" }
        close $fh
    }
    set fh [open [file join $out results.txt] w]
    foreach r $res { puts $fh [join $r] }
    close $fh
    # ---- limits: the variant's line of mirror.limits (counts from the run)
    set lf [expr {$o(-limits) ne "" ? $o(-limits) : [file join $::here mirror.limits]}]
    set lim [limits_for $lf $v [llength $corners] $nout $o(-runs)]
    flow::spit [file join $out limits.txt] $lim
    puts "mirror bench: ngspice done in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    return [::checker::run [file join $out results.txt] [file join $out limits.txt]]
}

# mirror.limits: "<variant|*> <quantity> <min> <max>"; the variant's own line wins over '*'.
proc mbench::limits_for {file v ncorners nout runs} {
    set l {}
    foreach line [split [flow::slurp $file] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "#"} continue
        lassign $w who q mn mx
        if {$who eq $v || ($who eq "*" && ![dict exists $l $q,own])} {
            dict set l $q [list $mn $mx]
            if {$who eq $v} { dict set l $q,own 1 }
        }
    }
    set counts [dict create vin $ncorners err_op [expr {$ncorners * $nout}] err_win [expr {$ncorners * $nout}] \
                    err_mc [expr {$runs * $nout}] sigma_mc $nout mean_mc $nout]
    set s "# limits of $v from [file tail $file]\n"
    dict for {q c} $counts {
        if {$c == 0} continue
        if {![dict exists $l $q]} { error "no limit for $q ($v) in $file" }
        append s "$q [join [dict get $l $q]] $c\n"
    }
    return $s
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [mbench::main $::argv]
}
