package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# sg13_lv current mirrors (issue 5): parameter checks, patterns, sign-off of three sizes (Magic +
# KLayout DRC, KLayout + netgen LVS, parasitics), matched-group checker, the dummies in both LVS
# tools, the bench on the schematic and on the extracted RC netlist (ci corners, seeded MC), and
# the negative controls: a dummy finger removed (checker fails), a ratio drawn wrong (bench fails
# its limit), dummies missing from the schematic (both LVS tools fail).
# Output: build/mirror/test/.  About 2 minutes.

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow signoff.tcl]
namespace eval matchgrid {}
foreach f {tap place mos mirror checker} { source [file join $TOP lib matchgrid $f.tcl] }
set B [flow::build mirror test]
file delete -force $B
file mkdir $B
set CELL [file join $TOP cells mirror]
set mirror_params {}
source [file join $CELL cell.tcl]

proc ok_steps {res} {
    set bad {}
    dict for {k v} $res { if {![dict get $v pass]} { lappend bad "$k: [dict get $v reason]" } }
    return [expr {[llength $bad] ? $bad : "ok"}]
}
proc bench {args} {
    return [flow::run [file join $::B bench_[clock clicks].log] [info nameofexecutable] \
                [file join $::CELL bench run_bench.tcl] {*}$args]
}

# ---------------------------------------------------------------- parameters
foreach {name params pat} {
    ratio-zero     {ratio {1 0}}             {*ratio entries must be >= 1*}
    ratio-negative {ratio {1 -2}}            {*ratio entries must be >= 1*}
    ratio-fraction {ratio {1 1.5}}           {*whole numbers of units*}
    ratio-single   {ratio 1}                 {*at least 2 integers*}
    w-below-rule   {w 0.3}                   {*w=0.3 is below the minimum 0.45*}
    l-below-rule   {l 0.1}                   {*l=0.1 is below the minimum 0.13*}
    unknown-key    {ratio {1 2} colour red}  {*unknown parameter 'colour'*}
    off-grid       {w 1.0013}                {*not on the 0.005 um grid*}
    ring-kind      {type p ring psub}        {*pmos mirror needs ring nwell*}
    rows-too-many  {ratio {1 1} rows 7}      {*rows=7 is above the maximum 6*}
} {
    test mirror-check-$name "mirror_check rejects $params" -body {
        list [catch {matchgrid::mirror_check $params} e] $e
    } -match glob -result [list 1 $pat]
}

test mirror-check-no-cell {invalid parameters: the layout script writes no cell} -body {
    set d [file join $B bad]
    set r [catch {flow::magic_build [file join $CELL mag mirror.tcl] $d mirror_bad [list MG_CELL mirror_bad MG_PARAMS {ratio {1 0}}]} e]
    list $r [file exists [file join $d mirror_bad.mag]] [file exists [file join $d mirror_bad.gds]] \
        [regexp {MG_BUILD_ERROR matchgrid::mirror: ratio entries must be >= 1} [flow::slurp [file join $d magic_build.log]]]
} -result {1 0 0 1}

test mirror-patterns {required ratios: common centroid, dummy at both ends of every row} -body {
    set out {}
    foreach {r rows} {{1 1} 1 {1 2} 1 {1 4} 2 {2 3} 1 {1 1 2} 2 {1 1 2} 1} {
        set pl [matchgrid::mirror_plan [list ratio $r rows $rows]]
        set pat [dict get $pl pattern]
        set units {}
        foreach row $pat { foreach ch [split $row ""] { dict incr units $ch } }
        # units per letter proportional to the ratio
        set k [dict get $pl k]
        set prop [expr {[lmap l [dict get $pl letters] x $r {expr {[dict get $units $l] == $x * $k}}] eq [lrepeat [llength $r] 1]}]
        lappend out [list [join $r :] [matchgrid::pattern_is_cc [lmap row $pat {string range $row 1 end-1}]] \
                         [expr {[matchgrid::pattern_sides_ok $pat lr] eq ""}] $prop]
    }
    set out
} -result {{1:1 1 1 1} {1:2 1 1 1} {1:4 1 1 1} {2:3 1 1 1} {1:1:2 1 1 1} {1:1:2 1 1 1}}

test mirror-schematics-current {committed schematics equal the generator's output} -body {
    lassign [flow::run $B/gen.log [info nameofexecutable] [file join $CELL bench gen_sch.tcl] $B/sch] rc txt
    set diff {}
    foreach v [dict keys $mirror_params] {
        foreach ext {sch sym} {
            if {[flow::slurp [file join $CELL xschem $v.$ext]] ne [flow::slurp [file join $B sch $v.$ext]]} { lappend diff $v.$ext }
        }
    }
    list $rc $diff
} -result {0 {}}

# ---------------------------------------------------------------- sign-off of three sizes
foreach v {mirror_n12 mirror_p112 mirror_nc12} {
    test mirror-signoff-$v "$v: every sign-off step passes (DRC both decks, LVS both tools, parasitics)" -body {
        ok_steps [signoff::run $CELL [file join $B $v] {} $v]
    } -result ok
    test mirror-groups-$v "$v: the matched-group checker accepts the layout" -body {
        lassign [lindex [matchgrid::check_groups [file join $B $v $v.mag]] 0] n verdict why
        list $n $verdict [string match "*common centroid*" $why]
    } -result {mirror PASS 1}
}

test mirror-lvs-dummies {dummies counted by both LVS tools: dropping them from the schematic fails both} -body {
    set v mirror_n12
    set d [file join $B $v]
    set sp [flow::slurp [file join $d ${v}_sch.spice]]
    regsub -all -line {^XMDUM .*$} $sp {} sp2
    flow::spit [file join $B nodum.spice] $sp2
    flow::spice_to_cdl [file join $B nodum.spice] [file join $B nodum.cdl]
    set k [flow::klayout_lvs [file join $d $v.gds] [file join $B nodum.cdl] $v [file join $B klvs_nodum] [flow::layout_ports [file join $d $v.gds] $v]]
    set n [flow::netgen_lvs [file join $d ${v}_lvs.spice] [file join $B nodum.spice] $v [file join $B netgen_nodum.out]]
    list [regexp {XMDUM} $sp] [dict get $k pass] [dict get $n pass] [dict get $k layout]
} -result {1 0 0 {sg13_lv_nmos 3}}

test mirror-lvs-size {the output device XMB 2 % wide or 2 % long in the schematic (the kit's netgen setup allows 1 %): both LVS steps FAIL, netgen on a property error} -body {
    set v mirror_n12
    set d [file join $B $v]
    set sp [flow::slurp [file join $d ${v}_sch.spice]]
    set r {}
    foreach {tag re} {w {^(XMB .* w=)(\S+)} l {^(XMB .* l=)(\S+)}} {
        if {![regexp -line $re $sp -> - val]} { error "no XMB $tag in the schematic" }
        set val [expr {[string map {u e-6} $val] * 1.02}]
        regsub -line $re $sp "\\1$val" bad
        flow::spit [file join $B size_$tag.spice] $bad
        flow::spice_to_cdl [file join $B size_$tag.spice] [file join $B size_$tag.cdl]
        set k [flow::klayout_lvs [file join $d $v.gds] [file join $B size_$tag.cdl] $v [file join $B klvs_size_$tag] [flow::layout_ports [file join $d $v.gds] $v]]
        set n [flow::netgen_lvs [file join $d ${v}_lvs.spice] [file join $B size_$tag.spice] $v [file join $B netgen_size_$tag.out]]
        puts "  $tag +2 %: netgen [dict get $n reason]"
        lappend r [dict get $k pass] [dict get $n pass] [string match *property* [dict get $n reason]]
    }
    set r
} -result {0 0 1 0 0 1}

# ---------------------------------------------------------------- benches
test mirror-bench-sch {mirror_n12 schematic bench: ci corners, 30-run seeded MC, all limits pass} -body {
    lassign [bench -variant mirror_n12 -dut sch -out $B/bench_sch -runs 30 -seed 1] rc txt
    list $rc [regexp {MC OUT1 mean \S+ % sigma \S+ % \(30 runs, seed 1\)} $txt] [regexp {checker: (\d+) checked, \1 passed, 0 failed} $txt]
} -result {0 1 1}

test mirror-bench-rc {mirror_p112 extracted RC re-simulation: all limits pass, systematic error below 0.5 %} -body {
    lassign [bench -variant mirror_p112 -dut rc -layout $B/mirror_p112 -out $B/bench_rc -runs 20 -seed 2] rc txt
    set worst 0
    foreach l [split [flow::slurp $B/bench_rc/results.txt] \n] {
        if {[lindex $l 0] eq "err_op"} { set worst [expr {max($worst, abs([lindex $l 2]))}] }
    }
    list $rc [expr {$worst > 0 && $worst < 0.5}] [regexp {MC done: 20 runs, seed 2} [flow::slurp $B/bench_rc/tb_mc.spice]]
} -result {0 1 1}

# ---------------------------------------------------------------- second methods (issue 28)
# 1. err_op and V(IN): a second deck on the bench's DUT at each ci corner: no alter, the outputs
#    held at V(IN) by a VCVS (VO = V(IN) exactly), the reference current read by an ammeter in
#    series with the current source (not the bench's constant), the rail current by another
#    (Kirchhoff: rail = reference + outputs), values printed to 12 digits. err2_k = (I_k / I_ref)
#    / (ratio_k / ratio_0) - 1 with the currents' own signs (n and p alike, no sign handling).
#    Tolerances: V(IN) 0.5 mV (the bench reads V(IN) with the outputs at 0.6 V, the second deck at
#    V(IN): the extracted p112's supply track moves it by 10 uV); err_op 2e-4 %-point + 2 % (the
#    bench holds VO at V(IN) to 6 digits: 1e-5 V x ~10 %/V = 1e-4 %). A doubled or sign-flipped
#    err_op of the extracted p112 (0.0005 .. 0.004 %) is rejected; the schematic's err_op (< 1e-4
#    %) is zero within that tolerance, and a factor 2 of it cannot be told from zero.
# 2. err_win: ngspice's meas max/min of each output's err over the window in the bench's own deck
#    (raw_<corner>.txt) against the Tcl reduction (mbench::window_worst): the one of larger
#    magnitude, sign kept; 1e-3 %-point + 1e-4 (6-digit echo). The figures are 1.5 .. 6.5 %:
#    doubled, sign-flipped, the other extreme (the smaller of max and |min|) and the window
#    mirrored (the n window on the p mirror) all move it by > 0.1 %.
# 3. the Monte Carlo: mean and sample sigma recomputed from the per-run values (raw_mc.txt) by this
#    file's own arithmetic (1e-4); the sigma against the kit's mismatch law (Pelgrom): per um^2 of
#    gate, sigma_I^2 = (gm/Id x delvto_mm)^2 + factuo_mm^2 (sg13g2_moslv_mismatch.lib), err_k:
#    sigma^2 (1/A_ref + 1/A_k), A = the summed m w l of the side's devices in the DUT netlist;
#    gm/Id = ln(1.02) / dV(IN) for 2 % more reference current (second deck, tt). Against 300-run
#    sigmas the law is within 0.96 .. 1.08 (n12, p112); the per-instance W and L draws (4 and
#    2 nm, < 0.8 % in quadrature) are left out. Band 0.7 .. 1.43 for a 20- or 30-run sample
#    sigma (outside with probability ~2 % at 20 runs for a random seed; the seeds are fixed):
#    twice or half the sigma falls outside.
source [file join $TOP spec corners.tcl]
proc spice_val {t} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk])?$} $t -> v sfx]} { error "not a SPICE number: '$t'" }
    return [expr {$v * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} [string tolower $sfx]]}]
}
# the DUT netlist a bench run used (its tt deck's .include)
proc bench_dut {dir} {
    set f [lindex [glob -directory $dir tb_tt_*.spice] 0]
    if {![regexp -line {^\.include (\S+)$} [flow::slurp $f] -> dut]} { error "no .include in $f" }
    return $dut
}
# results.txt of a bench run: dict "quantity condition" -> value
proc bench_results {dir} {
    set r {}
    foreach l [split [flow::slurp [file join $dir results.txt]] \n] { if {[llength $l] == 3} { dict set r "[lindex $l 0] [lindex $l 1]" [lindex $l 2] } }
    return $r
}
# the second deck at one corner: dict vin, ir, irail, i (k -> I_k), and vin2 (2 % more reference current)
proc second_op {v dut corner dir} {
    set p [matchgrid::mirror_check [dict get $::mirror_params $v]]
    set n [expr {[dict get $p type] eq "n"}]
    set units [dict get [matchgrid::mirror_plan $p] counts]
    set iref [expr {($n ? 15e-6 : 5e-6) * [dict get $p w] * [dict get $p nf] / [dict get $p l] * [lindex $units 0]}]
    set s "* second deck of $v: VO = V(IN) by a VCVS, reference current by an ammeter\n.lib cornerMOSlv.lib mos_[dict get $corner mos]\n"
    append s ".include $dut\n.temp [dict get $corner temp]\n.option rshunt=1e12\nVdd vdd 0 [dict get $corner vddl]\n"
    append s [expr {$n ? "Iref vdd r $iref\n" : "Iref r 0 $iref\n"}] "Vr r in 0\nEo vo 0 in 0 1\n"
    set conn {}; set vecs {v(in) i(vr) i(vrail)}
    foreach pt [flow::subckt_ports $dut $v] {
        switch -glob -- $pt {
            IN { lappend conn in }
            OUT* { set k [string range $pt 3 end]; append s "Vm$k vo o$k 0\n"; lappend conn o$k; lappend vecs i(vm$k) }
            VC { lappend conn vc; append s "Bvc vc 0 V=v(in)[expr {$n ? "+" : "-"}]0.3\n" }
            VSS { lappend conn rail; append s "Vrail rail 0 0\n" }
            VDD { lappend conn rail; append s "Vrail vdd rail 0\n" }
            default { error "port $pt" }
        }
    }
    append s "X1 [join $conn] $v\n.control\nset numdgt=12\nop\nprint [join $vecs]\nalter iref dc = [expr {$iref * 1.02}]\nop\nlet vin2 = v(in)\nprint vin2\nquit\n.endc\n.end\n"
    file mkdir $dir
    set f [file join $dir second_[dict get $corner tag].spice]
    flow::spit $f $s
    set log [flow::ngspice $f $dir]
    if {[regexp {Transient op} $log]} { error "second deck $f: no DC operating point (transient op)" }
    set r {}
    foreach {- name val} [regexp -all -inline -line {^(\S+) = (\S+)$} $log] {
        switch -regexp -matchvar m -- $name {
            {^v\(in\)$} { dict set r vin $val }
            {^i\(vr\)$} { dict set r ir $val }
            {^i\(vrail\)$} { dict set r irail $val }
            {^i\(vm(\d+)\)$} { dict set r i [lindex $m 1] $val }
            {^vin2$} { dict set r vin2 $val }
        }
    }
    foreach q {vin ir irail i vin2} { if {![dict exists $r $q]} { error "second deck $f: no $q in its output" } }
    return $r
}
proc err2 {v r k} {
    set ratio [dict get $::mirror_params $v ratio]
    return [expr {100 * ([dict get $r i $k] / [dict get $r ir] / (double([lindex $ratio $k]) / [lindex $ratio 0]) - 1)}]
}
proc agree_op {bench second} { expr {abs($bench - $second) <= 2e-4 + 0.02 * abs($second)} }
proc agree_vin {bench second} { expr {abs($bench - $second) <= 5e-4} }
proc agree_win {bench meas} { expr {abs($bench - $meas) <= 1e-3 + 1e-4 * abs($meas)} }
proc agree_sigma {sigma law} { expr {$sigma / $law >= 0.7 && $sigma / $law <= 1.43} }
# ngspice's worst over the window: the meas max or min of larger magnitude
proc meas_worst {dir tag k} {
    set raw [flow::slurp [file join $dir raw_$tag.txt]]
    if {![regexp -line "^RES win_max$k (\\S+)\$" $raw -> mx] || ![regexp -line "^RES win_min$k (\\S+)\$" $raw -> mn]} { error "no meas of the window in $dir/raw_$tag.txt" }
    return [expr {abs($mx) >= abs($mn) ? $mx : $mn}]
}
# the kit's Pelgrom law for output k of a simple (not cascode) mirror: sigma of err_k in %
proc law_sigma {v dut gmid k} {
    set p [matchgrid::mirror_check [dict get $::mirror_params $v]]
    if {[dict get $p casc]} { error "law_sigma: no law here for a cascode mirror" }
    set t [expr {[dict get $p type] eq "n" ? "nmos" : "pmos"}]
    set mm [flow::slurp [file join [flow::kit] libs.tech ngspice models sg13g2_moslv_mismatch.lib]]
    foreach q {delvto factuo} { if {![regexp "\\.param sg13g2_lv_${t}_${q}_mm\\s*=\\s*(\\S+)" $mm -> c($q)]} { error "no ${q}_mm for $t in the kit" } }
    set area {}
    foreach l [flow::spice_lines $dut] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* [lindex $w 0]] || [lindex $w 5] ne "sg13_lv_$t"} continue
        set pr [dict create m 1]
        foreach kv [lrange $w 6 end] { lassign [split $kv =] a b; dict set pr $a $b }
        set a [expr {[spice_val [dict get $pr m]] * [spice_val [dict get $pr w]] * [spice_val [dict get $pr l]] * 1e12}]
        set side ""
        foreach term [list [lindex $w 1] [lindex $w 3]] { set base [lindex [split $term .] 0]; if {$base eq "IN" || [string match OUT* $base]} { set side $base } }
        if {$side ne ""} { dict set area $side [expr {[dict exists $area $side] ? [dict get $area $side] + $a : $a}] }
    }
    set su2 [expr {($gmid * $c(delvto)) ** 2 + $c(factuo) ** 2}]
    return [expr {100 * sqrt($su2 * (1.0 / [dict get $area IN] + 1.0 / [dict get $area OUT$k]))}]
}
# mean and sample sigma of output k's Monte Carlo errors, by this file's own reading of raw_mc.txt
proc mc_stats {dir k} {
    set x {}; set n 0
    foreach l [split [flow::slurp [file join $dir raw_mc.txt]] \n] {
        incr n
        if {$l eq ""} continue
        if {![regexp {^RES mc(\d+) run (\d+) (\S+)$} $l -> kk run e] || ![string is double -strict $e]} { error "raw_mc.txt line $n: '$l'" }
        if {$kk == $k} { lappend x $e }
    }
    set m 0.0; foreach e $x { set m [expr {$m + $e / [llength $x]}] }
    set q 0.0; foreach e $x { set q [expr {$q + ($e - $m) * ($e - $m)}] }
    return [list $m [expr {sqrt($q / ([llength $x] - 1))}] [llength $x]]
}
set SECOND {}   ;# variant dir -> corner tag -> second deck values
foreach {v dir} [list mirror_n12 $B/bench_sch mirror_p112 $B/bench_rc] {
    foreach c [matchgrid::corners::set_of ci] {
        if {[catch {second_op $v [bench_dut $dir] $c [file join $B second_$v]} r]} { set r [list error $r] }
        dict set SECOND $v [dict get $c tag] $r
    }
}
test mirror-second-op {second deck (VO = V(IN) by a VCVS, measured reference current) at the three ci corners: V(IN), each output's err_op and the rail current (Kirchhoff) agree with the bench, mirror_n12 schematic and mirror_p112 extracted} -body {
    set out {}
    foreach {v dir} [list mirror_n12 $B/bench_sch mirror_p112 $B/bench_rc] {
        set b [bench_results $dir]
        set nout [expr {[llength [dict get $mirror_params $v ratio]] - 1}]
        dict for {tag r} [dict get $SECOND $v] {
            if {[dict exists $r error]} { lappend out "$v $tag: [dict get $r error]"; continue }
            set line "$v $tag: vin bench [dict get $b "vin $tag"] second [format %.6f [dict get $r vin]]"
            if {![agree_vin [dict get $b "vin $tag"] [dict get $r vin]]} { lappend out "$v $tag vin" }
            set sum [dict get $r ir]
            for {set k 1} {$k <= $nout} {incr k} {
                set e [err2 $v $r $k]
                append line "; err_op OUT$k bench [dict get $b "err_op $tag/OUT$k"] second [format %.6g $e]"
                if {![agree_op [dict get $b "err_op $tag/OUT$k"] $e]} { lappend out "$v $tag err_op OUT$k" }
                set sum [expr {$sum + [dict get $r i $k]}]
            }
            if {abs(abs($sum) - abs([dict get $r irail])) > 1e-5 * abs([dict get $r irail])} { lappend out "$v $tag rail [dict get $r irail] vs $sum" }
            puts "  $line"
        }
    }
    set out
} -result {}
test mirror-second-win {err_win at the three ci corners: the Tcl reduction of the sweep (results) equals ngspice's meas max/min over the same window in the same deck} -body {
    set out {}
    foreach {v dir} [list mirror_n12 $B/bench_sch mirror_p112 $B/bench_rc] {
        set b [bench_results $dir]
        set nout [expr {[llength [dict get $mirror_params $v ratio]] - 1}]
        foreach c [matchgrid::corners::set_of ci] {
            set tag [dict get $c tag]
            for {set k 1} {$k <= $nout} {incr k} {
                set m [meas_worst $dir $tag $k]
                puts "  $v $tag OUT$k: err_win bench [dict get $b "err_win $tag/OUT$k"] meas $m"
                if {![agree_win [dict get $b "err_win $tag/OUT$k"] $m]} { lappend out "$v $tag OUT$k" }
            }
        }
    }
    set out
} -result {}
test mirror-second-mc {Monte Carlo: mean and sigma equal this file's recomputation from the per-run values; each output's sigma within 0.7 .. 1.43 of the kit's mismatch law (gm/Id from the second deck at tt)} -body {
    set out {}
    foreach {v dir} [list mirror_n12 $B/bench_sch mirror_p112 $B/bench_rc] {
        set b [bench_results $dir]
        set dut [bench_dut $dir]
        set r [dict get $SECOND $v tt_typ_typ_T27_Lnom_Hnom]
        set gmid [expr {log(1.02) / abs([dict get $r vin2] - [dict get $r vin])}]
        set nout [expr {[llength [dict get $mirror_params $v ratio]] - 1}]
        for {set k 1} {$k <= $nout} {incr k} {
            lassign [mc_stats $dir $k] m sd nr
            set law [law_sigma $v $dut $gmid $k]
            set sg [dict get $b "sigma_mc OUT$k"]
            puts [format "  %s OUT%d: mean %.4f (own %.4f), sigma %.4f (own %.4f, %d runs), law %.3f %% (gm/Id %.2f /V): ratio %.2f" $v $k [dict get $b "mean_mc OUT$k"] $m $sg $sd $nr $law $gmid [expr {$sg / $law}]]
            lappend out [expr {abs([dict get $b "mean_mc OUT$k"] - $m) <= 1e-4 * $sd}] [expr {abs($sg - $sd) <= 1e-4 * $sd}] [agree_sigma $sg $law]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}
test mirror-second-faults {planted faults: each comparison rejects the bench's figure doubled and sign-flipped (err_op of the extracted p112, V(IN), err_win, the Monte Carlo mean; the sigma doubled, halved against the law, with n for n - 1 against the recomputation), err_win's other extreme (the smaller of max and |min|) and err_win of the mirrored window (the n window on the p mirror)} -body {
    set out {}
    set v mirror_p112; set dir $B/bench_rc
    set b [bench_results $dir]
    interp create mbk
    mbk eval [list set argv {}]
    mbk eval [list source [file join $CELL bench run_bench.tcl]]
    foreach c [matchgrid::corners::set_of ci] {
        set tag [dict get $c tag]
        set r [dict get $SECOND $v $tag]
        foreach k {1 2} {
            set x [dict get $b "err_op $tag/OUT$k"]; set e [err2 $v $r $k]
            lappend out [agree_op [expr {2 * $x}] $e] [agree_op [expr {-$x}] $e]
            set w [dict get $b "err_win $tag/OUT$k"]; set m [meas_worst $dir $tag $k]
            set raw [flow::slurp [file join $dir raw_$tag.txt]]
            regexp -line "^RES win_max$k (\\S+)\$" $raw -> mx; regexp -line "^RES win_min$k (\\S+)\$" $raw -> mn
            set other [expr {abs($mx) >= abs($mn) ? $mn : $mx}]
            set mirrored [dict get [mbk eval [list mbench::window_worst [file join $dir sweep_$tag.txt] [dict get $b "vin $tag"] 2 -0.15 0.25]] $k]
            lappend out [agree_win [expr {2 * $w}] $m] [agree_win [expr {-$w}] $m] [agree_win $other $m] [agree_win $mirrored $m]
        }
        set vin [dict get $b "vin $tag"]
        lappend out [agree_vin [expr {2 * $vin}] [dict get $r vin]] [agree_vin [expr {-$vin}] [dict get $r vin]]
    }
    interp delete mbk
    set r [dict get $SECOND $v tt_typ_typ_T27_Lnom_Hnom]
    set gmid [expr {log(1.02) / abs([dict get $r vin2] - [dict get $r vin])}]
    foreach k {1 2} {
        set law [law_sigma $v [bench_dut $dir] $gmid $k]
        set sg [dict get $b "sigma_mc OUT$k"]
        lappend out [agree_sigma [expr {2 * $sg}] $law] [agree_sigma [expr {0.5 * $sg}] $law]
        # the recomputation: mean doubled / sign-flipped, sigma doubled or with n for n - 1
        lassign [mc_stats $dir $k] m sd nr
        set bm [dict get $b "mean_mc OUT$k"]
        lappend out [expr {abs(2 * $bm - $m) <= 1e-4 * $sd}] [expr {abs(-$bm - $m) <= 1e-4 * $sd}] \
                    [expr {abs(2 * $sg - $sd) <= 1e-4 * $sd}] [expr {abs($sg * sqrt(($nr - 1.0) / $nr) - $sd) <= 1e-4 * $sd}]
    }
    set out
} -result [lrepeat 54 0]

# 4. the datasheet's ring box (datasheet.tcl bbox_of: the union of the mg_ring marks) against the
#    bounding box of the ring's own tap diffusion paint in the built layout (psubdiff for nmos,
#    nwell ring: nsubdiff), this file's reading; 0.01 um (both on the 5 nm grid). Planted: width
#    doubled, width and height swapped, the ring's inner box (less two ring widths) rejected.
proc tap_box {mag type} {
    set m [matchgrid::read_mag $mag]
    if {![dict exists [dict get $m paint] $type]} { error "$mag has no $type paint" }
    set xs {}; set ys {}
    foreach r [dict get $m paint $type] { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -real $xs]; set ys [lsort -real $ys]
    return [list [expr {[lindex $xs end] - [lindex $xs 0]}] [expr {[lindex $ys end] - [lindex $ys 0]}]]
}
proc agree_box {a b} { expr {abs([lindex $a 0] - [lindex $b 0]) <= 0.01 && abs([lindex $a 1] - [lindex $b 1]) <= 0.01} }
test mirror-second-ringbox {the datasheet's ring box of mirror_n12, mirror_p112, mirror_nc12 equals the bounding box of the ring's tap diffusion; planted faults rejected} -body {
    interp create dsi
    dsi eval [list set argv {}]
    dsi eval [list source [file join $CELL bench datasheet.tcl]]
    set out {}
    foreach v {mirror_n12 mirror_p112 mirror_nc12} {
        set mag [file join $B $v $v.mag]
        set ds [dsi eval [list bbox_of $mag]]
        set t [tap_box $mag [expr {[dict get $mirror_params $v type] eq "n" ? "psubdiff" : "nsubdiff"}]]
        puts "  $v: datasheet [format {%.2f x %.2f} {*}$ds] um, tap diffusion [format {%.2f x %.2f} {*}$t] um"
        lassign $ds w h
        lappend out [agree_box $ds $t] [agree_box [list [expr {2 * $w}] $h] $t] [agree_box [list $h $w] $t] \
            [agree_box [list [expr {$w - 0.6}] [expr {$h - 0.6}]] $t]
    }
    interp delete dsi
    set out
} -result {1 0 0 0 1 0 0 0 1 0 0 0}

# ---------------------------------------------------------------- negative controls
test mirror-ctl-dummy-removed {a dummy finger removed: the matched-group checker fails} -body {
    set v mirror_n12
    set d [file join $B ctl_dummy]
    file delete -force $d; file mkdir $d
    foreach ext {mag gds} { file copy [file join $B $v $v.$ext] $d }
    set ok [lindex [matchgrid::check_groups [file join $d $v.mag]] 0 1]
    # the site of the left dummy (row 0, col 0), from its mark
    set m [matchgrid::read_mag [file join $d $v.mag]]
    foreach lb [dict get $m labels] { if {[lindex $lb end] eq "mg_unit:mirror:D:0:0"} { lassign $lb - x1 y1 x2 y2 } }
    flow::magic_edit $d $v "box values ${x1}um ${y1}um ${x2}um ${y2}um\nerase nfet\nerase ndiff\nerase ndc\n"
    set r [lindex [matchgrid::check_groups [file join $d $v.mag]] 0]
    list $ok [lindex $r 1] [string match "*unit D row 0 col 0: no nmos device paint*" [lindex $r 2]]
} -result {PASS FAIL 1}

test mirror-ctl-ratio-wrong {a 1:2 mirror drawn as 1:3: the extracted bench fails its ratio limit} -body {
    set v mirror_n12
    set d [file join $B ctl_ratio]
    set p [dict replace [dict get $mirror_params $v] ratio {1 3}]
    flow::magic_build [file join $CELL mag mirror.tcl] $d $v [list MG_CELL $v MG_PARAMS $p]
    lassign [bench -variant $v -dut rc -layout $d -out $B/bench_wrong -runs 20] rc txt
    set e ""
    regexp {FAIL err_op tt\S+/OUT1 (\S+) limits} $txt -> e
    list $rc [expr {$e ne "" && $e > 40 && $e < 60}]
} -result {1 1}

cleanupTests
