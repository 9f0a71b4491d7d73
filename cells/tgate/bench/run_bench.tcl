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

proc tbench::ctl_tran {raw prefix} {
    # settling both directions, pedestal at three inputs, feedthrough
    set s ""
    foreach {d vp vi} {up 0.8 1.2 dn 1.2 0.8} {
        append s "alterparam vpre=$vp\nalterparam vin=$vi\nalterparam vstep=0\nreset\ntran 1p 2.4n\n"
        append s "meas tran vend find v(out) at=1.69n\nlet e = vend - $vi\necho RES ${prefix}settle_$d \$&e >> $raw\ndestroy all\n"
    }
    foreach v {0.8 1.0 1.2} {
        append s "alterparam vpre=$v\nalterparam vin=$v\nalterparam vstep=0\nreset\ntran 1p 2.4n\n"
        append s "meas tran vh find v(out) at=1.95n\nlet e = vh - $v\necho RES ${prefix}ped_$v \$&e >> $raw\ndestroy all\n"
    }
    append s "alterparam vpre=0.8\nalterparam vin=0.8\nalterparam vstep=0.4\nreset\ntran 1p 2.4n\n"
    append s "meas tran va find v(out) at=1.95n\nmeas tran vb find v(out) at=2.35n\nlet e = (vb - va)/0.4\necho RES ${prefix}ft \$&e >> $raw\ndestroy all\n"
    return $s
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
        # transients, with and without dummies
        foreach {net pre} [list $dut "" $nodum nodum_] {
            set s [deck $net $v $ports $c $o(-chold) $raw $tag]
            append s ".control\n[ctl_tran $raw $pre]quit\n.endc\n.end\n"
            flow::spit [file join $out tb_${pre}tran_$tag.spice] $s
            if {[catch {flow::ngspice [file join $out tb_${pre}tran_$tag.spice] $out} log]} { die 2 $log }
        }
        set r {}
        foreach line [split [flow::slurp $raw] \n] {
            if {[regexp {^RES (\S+) (\S+)} $line -> q val]} { dict set r $q $val }
        }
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
    foreach line [split [flow::slurp $lf] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "#"} continue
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
