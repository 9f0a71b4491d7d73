# run_bench.tcl -- plain ngspice bench of one transmission-gate variant, judged by flow/checker.tcl.
#
#   tclsh cells/tgate/bench/run_bench.tcl -variant tgate_m -out DIR
#       ?-dut sch|c|rc|<netlist file>?  (sch: xschem netlist; c/rc: Magic extraction of -layout)
#       ?-layout DIR?   built layout (default build/tgate/signoff/<variant>)
#       ?-corners ci?   a set of spec/corners.tcl (mos, temp, vddl)
#       ?-chold 150f?   hold capacitor (docs/spec.md: hold node <= 150 fF incl. the preamp inputs)
#       ?-limits FILE?  (default cells/tgate/bench/tgate.limits)
#
# Conditions follow docs/spec.md section 3 (spec/tgate.cir): supply VDDL of the corner, CLK
# high = track, CLKB its complement, 20 ps edges, input common mode 1.0 V, +-0.2 V per side.
# Quantities (DIR/results.txt), per corner:
#   ron_max    largest on-resistance (ohm) for IN in 0.8 .. 1.2 V (10 mV forced across the
#              closed switch, DC); ron_1v0 at IN = 1.0 V. DIR/ron_<corner>.txt: IN, Ron over 0..VDD
#   settle     |error| (V) at the end of a 200 ps track window (1.5 .. 1.7 ns, edges included)
#              after a 0.4 V input step (0.8 -> 1.2 V and back), worst of both directions
#   ped        pedestal (V): hold value minus the settled input at IN = 0.8, 1.0, 1.2 V
#   ped_nodum  the same with the dummy switches removed from the netlist (schematic or
#              extraction: devices with source = drain on IN/OUT are dropped)
#   ped_gain   |ped(1.2) - ped(0.8)| / 0.4 V: the input-dependent part (a gain error)
#   ft         hold feedthrough: change of OUT / change of IN for a 0.8 -> 1.2 V input step
#              during hold (sample taken at 0.8 V)
# Exit 0 pass, 1 a limit failed, 2 a tool or input error.
#
# Second methods (issue 28), used by the tests (tests/tgate.test, tests/tgate_kat.test), not by
# the bench's own figures. The bench writes, per corner, the waves of every transient (wrdata of
# v(in) v(out) v(ck): DIR/wave_<prefix><run>_<corner>.txt, run = settle_up settle_dn ped_0.8
# ped_1.0 ped_1.2 ft) and runs one more deck: Ron from DC operating points (tb_ronop_<corner>:
# IN and OUT each held by a grounded source 10 mV apart, switch closed, one `op` per IN from 0.8
# to 1.2 V in 10 mV, the node voltages and the current of OUT's source written to
# DIR/ronop_<corner>.txt). tbench::second reduces them in Tcl: Ron = (V(in) - V(out)) / I at
# each point (max over the points, the point at 1.0 V), settle = v(out) - v(in) 20 ps before the
# clock's last falling edge crosses VDD/2 (found on the ck wave), worst |.| of both directions,
# ped = the mean of v(out) - v(in) over 80 .. 280 ps after that edge, ft = the change of the mean
# of v(out) over the 200 ps before and after IN's step during hold over that of v(in).

set here [file dirname [file normalize [info script]]]
set top  [file normalize [file join $here .. .. ..]]
source [file join $top flow flow.tcl]
source [file join $top flow bench.tcl]
source [file join $top flow checker.tcl]
source [file join $top spec corners.tcl]

namespace eval tbench {}
proc tbench::die {code msg} { puts stderr "tgate bench: $msg"; exit $code }

# Copy of a netlist without the dummy switches: MOS lines (X or M) of cell whose drain and
# source are the same net, that net being IN or OUT, and whose gate is a clock. (In an RC
# netlist the dropped dummy leaves its wire pieces: their capacitance stays.)
proc tbench::strip_dummies {in out cell} {
    set txt ""; set cur ""; set n 0
    foreach l [flow::spice_lines $in] {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt"} { set cur [string tolower [lindex $t 1]] }
        if {$cur eq [string tolower $cell] && [string index $k 0] in {x m} && [llength $t] >= 6} {
            lassign $t name d g s b
            # extracted RC netlists name the pieces of a net <net>.t<k>
            foreach x {d g s} { regsub {\.t?\d+$} [set $x] {} $x }
            if {$d eq $s && [string toupper $d] in {IN OUT} && [string toupper $g] in {CLK CLKB}} { incr n; continue }
        }
        if {$k eq ".ends"} { set cur "" }
        append txt $l \n
    }
    if {$n == 0} { error "strip_dummies: no dummy switch found in $in" }
    flow::spit $out $txt
    return $n
}

proc tbench::deck {dut cell ports c chold raw tag} {
    set vdd [dict get $c vddl]
    set s "* tgate bench $cell $tag\n.lib cornerMOSlv.lib mos_[dict get $c mos]\n.include $dut\n.temp [dict get $c temp]\n"
    append s ".param vpre=0.8 vin=1.2 vstep=0 tr=20p vdd=$vdd\n"
    append s "VDD vdd 0 $vdd\n"
    # input: vpre, step to vin at 1.2 ns, step by vstep at 2.0 ns (hold feedthrough)
    append s "VIN in 0 PWL(0 {vpre} 1.2n {vpre} 1.22n {vin} 2.0n {vin} 2.02n {vin+vstep})\n"
    # clocks: track 0.1-1.1 ns (first sample) and 1.5-1.7 ns (the measured window)
    append s "VCK ck 0 PWL(0 0 0.1n 0 '0.1n+tr' {vdd} 1.1n {vdd} '1.1n+tr' 0 1.5n 0 '1.5n+tr' {vdd} 1.7n {vdd} '1.7n+tr' 0)\n"
    append s "VCKB ckb 0 PWL(0 {vdd} 0.1n {vdd} '0.1n+tr' 0 1.1n 0 '1.1n+tr' {vdd} 1.5n {vdd} '1.5n+tr' 0 1.7n 0 '1.7n+tr' {vdd})\n"
    append s "CH out 0 $chold\n"
    append s "X1 [join [flow::port_nets $ports {IN in OUT out CLK ck CLKB ckb VDD vdd VSS 0}]] $cell\n"
    return $s
}

proc tbench::ctl_tran {raw prefix {wdir ""} {tag ""}} {
    # settling both directions, pedestal at three inputs, feedthrough; with wdir, the waves of
    # each run (wrdata v(in) v(out) v(ck), one time column) for the second method
    set s [expr {$wdir ne "" ? "set wr_singlescale\n" : ""}]
    set wr [list apply {{wdir prefix run tag} {
        if {$wdir eq ""} { return "" }
        return "wrdata [file join $wdir wave_${prefix}${run}_$tag.txt] v(in) v(out) v(ck)\n"
    }} $wdir $prefix]
    foreach {d vp vi} {up 0.8 1.2 dn 1.2 0.8} {
        append s "alterparam vpre=$vp\nalterparam vin=$vi\nalterparam vstep=0\nreset\ntran 1p 2.4n\n[{*}$wr settle_$d $tag]"
        append s "meas tran vend find v(out) at=1.69n\nlet e = vend - $vi\necho RES ${prefix}settle_$d \$&e >> $raw\ndestroy all\n"
    }
    foreach v {0.8 1.0 1.2} {
        append s "alterparam vpre=$v\nalterparam vin=$v\nalterparam vstep=0\nreset\ntran 1p 2.4n\n[{*}$wr ped_$v $tag]"
        append s "meas tran vh find v(out) at=1.95n\nlet e = vh - $v\necho RES ${prefix}ped_$v \$&e >> $raw\ndestroy all\n"
    }
    append s "alterparam vpre=0.8\nalterparam vin=0.8\nalterparam vstep=0.4\nreset\ntran 1p 2.4n\n[{*}$wr ft $tag]"
    append s "meas tran va find v(out) at=1.95n\nmeas tran vb find v(out) at=2.35n\nlet e = (vb - va)/0.4\necho RES ${prefix}ft \$&e >> $raw\ndestroy all\n"
    return $s
}

# The second Ron deck: DC operating points, switch closed (clocks DC), IN held by VIN and OUT by
# a grounded VOUT 10 mV below it, one op per IN from 0.8 to 1.2 V (10 mV): "RONOP v(in) v(out)
# i(VOUT)" lines to file.
proc tbench::ron_op_deck {dut cell ports c chold tag file} {
    set s [deck $dut $cell $ports $c $chold "" $tag]
    set s [regsub -line {^VIN .*$} $s "VIN in 0 DC 1.0"]
    set s [regsub -line {^VCK .*$} $s "VCK ck 0 DC {vdd}"]
    set s [regsub -line {^VCKB .*$} $s "VCKB ckb 0 DC 0"]
    append s "VOUT out 0 DC 0.99\n.control\n"
    for {set i 0} {$i <= 40} {incr i} {
        set x [format %.2f [expr {0.8 + 0.01 * $i}]]
        append s "alter VIN dc = $x\nalter VOUT dc = [format %.2f [expr {$x - 0.01}]]\nop\n"
        append s "let vi = v(in)\nlet vo = v(out)\nlet io = i(VOUT)\necho RONOP \$&vi \$&vo \$&io >> $file\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

# ---------------------------------------------------------------- second methods (issue 28)
# A wrdata file of v(in) v(out) v(ck) on one time column: {t vin vout vck ...}; a line that is
# not four numbers stops with an error naming it.
proc tbench::wave_read {f} {
    set w {}; set i 0
    foreach l [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $l] eq ""} continue
        set x [regexp -all -inline {\S+} $l]
        if {[llength $x] != 4 || [lsearch -not -inline [lmap y $x {string is double -strict $y}] 1] ne ""} {
            error "$f line $i cannot be read: '$l'"
        }
        lappend w {*}$x
    }
    if {[llength $w] < 8} { error "$f: fewer than two points" }
    return $w
}
# column col (1 in, 2 out, 3 ck) of a wave at time t, linear between samples
proc tbench::at {w col t} {
    set pt ""; set pv ""
    foreach {t1 a b c} $w {
        set v [lindex [list $t1 $a $b $c] $col]
        if {$t1 >= $t} {
            if {$pt eq "" || $t1 == $pt} { return $v }
            return [expr {$pv + ($v - $pv) * ($t - $pt) / ($t1 - $pt)}]
        }
        set pt $t1; set pv $v
    }
    error "time $t after the wave's end"
}
# mean of column col (or of out - in with col "d") over [ta, tb] (trapezoids on the samples)
proc tbench::mean {w col ta tb} {
    set s 0.0; set pt ""
    foreach {t a b c} $w {
        set v [switch -- $col { d { expr {$b - $a} } 1 { set a } 2 { set b } 3 { set c } }]
        if {$pt ne "" && $t > $ta && $pt < $tb} {
            set t0 [expr {max($pt, $ta)}]; set t1 [expr {min($t, $tb)}]
            set v0 [expr {$pv + ($v - $pv) * ($t0 - $pt) / ($t - $pt)}]
            set v1 [expr {$pv + ($v - $pv) * ($t1 - $pt) / ($t - $pt)}]
            set s [expr {$s + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set pt $t; set pv $v
    }
    return [expr {$s / ($tb - $ta)}]
}
# the time of the last falling crossing of VDD/2 by the clock (the end of the measured window)
proc tbench::last_fall {w vdd} {
    set tf ""; set pt ""
    foreach {t a b c} $w {
        if {$pt ne "" && $pc > $vdd / 2.0 && $c <= $vdd / 2.0} { set tf [expr {$pt + ($t - $pt) * ($pc - $vdd / 2.0) / ($pc - $c)}] }
        set pt $t; set pc $c
    }
    if {$tf eq ""} { error "the clock never falls" }
    return $tf
}
# the first time after t0 that IN moves by more than 1 mV from its value at t0
proc tbench::in_edge {w t0} {
    set v0 [at $w 1 $t0]
    foreach {t a b c} $w { if {$t > $t0 && abs($a - $v0) > 1e-3} { return $t } }
    error "IN does not move after $t0"
}
# The second method's figures of one corner from its waves and RONOP lines (wdir, prefix "" or
# "nodum_"): dict settle_up settle_dn settle ped_0.8 ped_1.0 ped_1.2 ped_gain ft (and ron_1v0,
# ron_max for prefix ""), by the reductions described in the header.
proc tbench::second {wdir tag vdd {prefix ""}} {
    set r {}
    foreach d {up dn} {
        set w [wave_read [file join $wdir wave_${prefix}settle_${d}_$tag.txt]]
        set ts [expr {[last_fall $w $vdd] - 20e-12}]
        dict set r settle_$d [expr {[at $w 2 $ts] - [at $w 1 $ts]}]
    }
    dict set r settle [lindex [lsort -real -decreasing [list [expr {abs([dict get $r settle_up])}] [expr {abs([dict get $r settle_dn])}]]] 0]
    foreach v {0.8 1.0 1.2} {
        set w [wave_read [file join $wdir wave_${prefix}ped_${v}_$tag.txt]]
        set tf [last_fall $w $vdd]
        dict set r ped_$v [mean $w d [expr {$tf + 80e-12}] [expr {$tf + 280e-12}]]
        dict set r in_$v [mean $w 1 [expr {$tf + 80e-12}] [expr {$tf + 280e-12}]]
    }
    dict set r ped_gain [expr {abs(([dict get $r ped_1.2] - [dict get $r ped_0.8]) / ([dict get $r in_1.2] - [dict get $r in_0.8]))}]
    set w [wave_read [file join $wdir wave_${prefix}ft_$tag.txt]]
    set tf [last_fall $w $vdd]
    set te [in_edge $w [expr {$tf + 80e-12}]]
    set end [lindex $w end-3]
    set b0 [expr {$te - 210e-12}]; set b1 [expr {$te - 10e-12}]
    set a0 [expr {$end - 210e-12}]; set a1 [expr {$end - 10e-12}]
    dict set r ft [expr {abs(([mean $w 2 $a0 $a1] - [mean $w 2 $b0 $b1]) / ([mean $w 1 $a0 $a1] - [mean $w 1 $b0 $b1]))}]
    if {$prefix eq ""} { set r [dict merge $r [ron_second [file join $wdir ronop_$tag.txt]]] }
    return $r
}
# ron_1v0 and ron_max from the RONOP lines of the second Ron deck: (V(in) - V(out)) / I(VOUT) at
# each point (no abs: a current the wrong way gives a negative Ron), the largest, the one at 1.0 V
proc tbench::ron_second {f} {
    set i 0; set rons {}; set r {}
    foreach l [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $l] eq ""} continue
        if {![regexp {^RONOP (\S+) (\S+) (\S+)$} $l -> vi vo io] || ![string is double -strict $vi] || ![string is double -strict $vo] || ![string is double -strict $io]} {
            error "$f line $i cannot be read: '$l'"
        }
        set ron [expr {($vi - $vo) / $io}]
        lappend rons $ron
        if {abs($vi - 1.0) < 1e-6} { dict set r ron_1v0 $ron }
    }
    if {[llength $rons] != 41 || ![dict exists $r ron_1v0]} { error "$f: [llength $rons] operating points, expected 41 from 0.8 to 1.2 V" }
    dict set r ron_max [lindex [lsort -real $rons] end]
    return $r
}

# The RES lines of a raw file as a dict; a line of another form stops with an error naming it.
proc tbench::read_raw {f} {
    set r {}; set i 0
    foreach line [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $line] eq ""} continue
        if {![regexp {^RES (\S+) (\S+)$} $line -> q val]} { error "$f line $i cannot be read: '$line'" }
        dict set r $q $val
    }
    return $r
}

proc tbench::main {argv} {
    array set o {-variant "" -out "" -dut sch -layout "" -corners ci -chold 150f -limits ""}
    foreach {k v} $argv {
        if {![info exists o($k)]} { die 2 "unknown option '$k'" }
        set o($k) $v
    }
    if {$o(-variant) eq "" || $o(-out) eq ""} { die 2 "-variant and -out are required" }
    set tgate_params {}
    source [file join $::here .. cell.tcl]
    if {![dict exists $tgate_params $o(-variant)]} { die 2 "no variant $o(-variant) in cells/tgate/cell.tcl" }
    set v $o(-variant)
    set out [file normalize $o(-out)]
    file delete -force $out; file mkdir $out
    set t0 [clock milliseconds]
    if {[catch {
        set dut [flow::bench::dut_netlist $o(-dut) tgate $v [file join $::here .. xschem] $out $o(-layout)]
        set ports [flow::subckt_ports $dut $v]
        set cnt [flow::count_devices $dut $v]
        if {![dict size $cnt]} { error "DUT $dut has no devices" }
        set nodum [file join $out ${v}_nodummy.spice]
        set ndum [strip_dummies $dut $nodum $v]
        set cnt2 [flow::count_devices $nodum $v]
    } err]} { die 2 $err }
    puts "tgate bench: $v DUT $dut ([flow::devsum $cnt]); without dummies: [flow::devsum $cnt2] ($ndum dropped)"
    set res {}
    set corners [matchgrid::corners::set_of $o(-corners)]
    set ci 0
    foreach c $corners {
        incr ci
        set tag [dict get $c tag]
        set vdd [dict get $c vddl]
        puts "tgate bench: corner $ci of [llength $corners] $tag"
        set raw [file join $out raw_$tag.txt]
        file delete -force $raw
        # Ron: DC, switch closed, OUT forced 10 mV below IN by a source in parallel
        set s [deck $dut $v $ports $c $o(-chold) $raw $tag]
        set s [string map [list "VCK ck 0 PWL" "VCK ck 0 DC {vdd} PWL" "VCKB ckb 0 PWL" "VCKB ckb 0 DC 0 PWL"] $s]
        append s "VOFS in out DC 0.01\n.control\n"
        append s "dc VIN 0 $vdd 0.01\nlet ron = 0.01/abs(i(vofs))\nwrdata [file join $out ron_$tag.txt] ron\n"
        append s "meas dc r10 find ron at=1.0\necho RES ron_1v0 \$&r10 >> $raw\n"
        append s "meas dc rmax max ron from=0.8 to=1.2\necho RES ron_max \$&rmax >> $raw\ndestroy all\nquit\n.endc\n.end\n"
        flow::spit [file join $out tb_ron_$tag.spice] $s
        if {[catch {flow::ngspice [file join $out tb_ron_$tag.spice] $out} log]} { die 2 $log }
        # the second Ron deck (operating points), for the tests
        set rf [file join $out ronop_$tag.txt]
        file delete -force $rf
        flow::spit [file join $out tb_ronop_$tag.spice] [ron_op_deck $dut $v $ports $c $o(-chold) $tag $rf]
        if {[catch {flow::ngspice [file join $out tb_ronop_$tag.spice] $out} log]} { die 2 $log }
        # transients, with and without dummies
        foreach {net pre} [list $dut "" $nodum nodum_] {
            set s [deck $net $v $ports $c $o(-chold) $raw $tag]
            append s ".control\n[ctl_tran $raw $pre $out $tag]quit\n.endc\n.end\n"
            flow::spit [file join $out tb_${pre}tran_$tag.spice] $s
            if {[catch {flow::ngspice [file join $out tb_${pre}tran_$tag.spice] $out} log]} { die 2 $log }
        }
        if {[catch {read_raw $raw} r]} { die 2 "$tag: $r" }
        foreach q {ron_1v0 ron_max settle_up settle_dn ped_0.8 ped_1.0 ped_1.2 nodum_ped_0.8 nodum_ped_1.0 nodum_ped_1.2 ft} {
            if {![dict exists $r $q] || ![string is double -strict [dict get $r $q]]} { die 2 "$tag: no value for $q (see $raw)" }
        }
        lappend res [list ron_1v0 $tag [dict get $r ron_1v0]] [list ron_max $tag [dict get $r ron_max]]
        set se [expr {max(abs([dict get $r settle_up]), abs([dict get $r settle_dn]))}]
        lappend res [list settle $tag [format %.6g $se]]
        foreach x {0.8 1.0 1.2} {
            lappend res [list ped $tag/in$x [dict get $r ped_$x]] [list ped_nodum $tag/in$x [dict get $r nodum_ped_$x]]
        }
        lappend res [list ped_gain $tag [format %.6g [expr {abs([dict get $r ped_1.2] - [dict get $r ped_0.8]) / 0.4}]]]
        lappend res [list ft $tag [format %.6g [expr {abs([dict get $r ft])}]]]
        puts [format "tgate bench: %s Ron(1.0 V) %.1f ohm, max %.1f ohm; settle %.2f mV; pedestal %.2f/%.2f/%.2f mV (no dummies %.2f/%.2f/%.2f mV); feedthrough %.4f" \
                  $tag [dict get $r ron_1v0] [dict get $r ron_max] [expr {$se * 1e3}] \
                  [expr {[dict get $r ped_0.8] * 1e3}] [expr {[dict get $r ped_1.0] * 1e3}] [expr {[dict get $r ped_1.2] * 1e3}] \
                  [expr {[dict get $r nodum_ped_0.8] * 1e3}] [expr {[dict get $r nodum_ped_1.0] * 1e3}] [expr {[dict get $r nodum_ped_1.2] * 1e3}] \
                  [expr {abs([dict get $r ft])}]]
    }
    set fh [open [file join $out results.txt] w]
    foreach r $res { puts $fh [join $r] }
    close $fh
    set lf [expr {$o(-limits) ne "" ? $o(-limits) : [file join $::here tgate.limits]}]
    set lim ""
    set nc [llength $corners]
    set counts [dict create ron_1v0 $nc ron_max $nc settle $nc ped [expr {3 * $nc}] ped_nodum [expr {3 * $nc}] ped_gain $nc ft $nc]
    set l {}
    set i 0
    foreach line [split [flow::slurp $lf] \n] {
        incr i
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "#"} continue
        if {[llength $w] != 4} { die 2 "$lf line $i cannot be read (not '<variant|*> quantity min max'): '$line'" }
        lassign $w who q mn mx
        if {$who eq $v || ($who eq "*" && ![dict exists $l $q,own])} {
            dict set l $q [list $mn $mx]
            if {$who eq $v} { dict set l $q,own 1 }
        }
    }
    dict for {q n} $counts {
        if {![dict exists $l $q]} { die 2 "no limit for $q ($v) in $lf" }
        append lim "$q [join [dict get $l $q]] $n\n"
    }
    flow::spit [file join $out limits.txt] $lim
    puts "tgate bench: ngspice done in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    return [::checker::run [file join $out results.txt] [file join $out limits.txt]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tbench::main $::argv]
}
