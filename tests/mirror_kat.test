package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# Known-answer tests of the mirror bench's reductions to a worst value (issue 28): err_win, the
# err of largest magnitude over the compliance window (the Tcl reduction mbench::window_worst and
# ngspice's meas max/min in the bench's deck), and the datasheet's worst err_win over the corners
# (datasheet.tcl worst_win). Planted inputs with the worst value first and last, a negative worst
# beside a smaller positive one (a plain max or a min gives another answer), larger values just
# outside the window (they must not count), a garbled line (an error naming it). The whole bench
# (its real deck text) also runs on stub mirrors of ideal sources whose err is a planted function
# of VO - V(IN). About 5 s.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set ::env(PDK) ihp-sg13g2
set bench [file join $root cells mirror bench run_bench.tcl]
set work [file join $root build tests mirror_kat]
file delete -force $work
file mkdir $work
interp create mb
mb eval [list set argv {}]
mb eval [list source $bench]
interp create ds
ds eval [list set argv {}]
ds eval [list source [file join $root cells mirror bench datasheet.tcl]]

# a sweep file in the bench's wrdata form: "VO err_1 VO err_2 .." from rows {vo e1 e2 ..}
proc sweep {name rows} {
    set f [file join $::work $name]
    set s ""
    foreach r $rows {
        set vo [lindex $r 0]
        foreach e [lrange $r 1 end] { append s [format " %.8e  %.8e" $vo $e] }
        append s " \n"
    }
    flow::spit $f $s
    return $f
}
proc worst {f vin nout lo hi} {
    set d [mb eval [list mbench::window_worst $f $vin $nout $lo $hi]]
    return [lmap {k e} $d {format %.3f $e}]
}
# V(IN) 0.5 V, n window -0.15 .. +0.25: VO 0.35 .. 0.75 (the edges on grid points: included)
set inside {
    {0.30  50.0  -60.0}
    {0.35  -7.5   -2.0}
    {0.40   1.0    0.5}
    {0.50   0.3    0.3}
    {0.70   2.0    4.0}
    {0.75   3.0    6.25}
    {0.80 -60.0   50.0}
}
test mirror_kat-1.1 {window_worst: OUT1 worst -7.5 % first in the window, OUT2 worst +6.25 % last; +-50/60 % just outside are not counted; the same rows in the reverse order give the same} -body {
    set a [sweep a.txt $inside]
    set b [sweep b.txt [lreverse $inside]]
    list [worst $a 0.5 2 -0.15 0.25] [worst $b 0.5 2 -0.15 0.25]
} -result {{-7.500 6.250} {-7.500 6.250}}
test mirror_kat-1.2 {window_worst, the p window -0.25 .. +0.15 on the same rows (VO 0.25 .. 0.65): the +50 / -60 % at 0.30 are inside now, the -60 / +50 % at 0.80 are not} -body {
    worst [sweep a.txt $inside] 0.5 2 -0.25 0.15
} -result {50.000 -60.000}
test mirror_kat-1.3 {window_worst: a negative worst beside a larger positive maximum of smaller magnitude (max would give 2, min -9, |.| -9), both orders} -body {
    set rows {{0.40 -9.0} {0.50 1.0} {0.60 2.0}}
    list [worst [sweep c.txt $rows] 0.5 1 -0.15 0.25] [worst [sweep d.txt [lreverse $rows]] 0.5 1 -0.15 0.25]
} -result {-9.000 -9.000}
test mirror_kat-1.4 {window_worst refuses a garbled line, a line of the wrong width and a sweep with no point in the window, naming the line or the window} -body {
    set f [file join $work bad1.txt]
    flow::spit $f " 4.0e-01  1.0e+00 \n 5.0e-01  2.0e+0x \n"
    set g [file join $work bad2.txt]
    flow::spit $g " 4.0e-01  1.0e+00 \n 5.0e-01  2.0e+00  5.0e-01 \n"
    set h [sweep bad3.txt {{0.1 1.0} {1.0 2.0}}]
    list [catch {mb eval [list mbench::window_worst $f 0.5 1 -0.15 0.25]} m1] $m1 \
         [catch {mb eval [list mbench::window_worst $g 0.5 1 -0.15 0.25]} m2] $m2 \
         [catch {mb eval [list mbench::window_worst $h 0.5 1 -0.15 0.25]} m3] $m3
} -result {1 {bad1.txt line 2 is not 2 numbers: ' 5.0e-01  2.0e+0x '} 1 {bad2.txt line 2 is not 2 numbers: ' 5.0e-01  2.0e+00  5.0e-01 '} 1 {bad3.txt has no point of OUT1 in the window V(IN) -0.15 .. 0.25 V}}

test mirror_kat-2.1 {datasheet worst_win: the worst err_win over the corners of one output, sign kept: -6.5 (first) beside 5.0 and 2.0, in both orders; another output's 9.9 not taken; no value: "-"; a garbled value: an error} -body {
    set p {{tt/OUT1 -6.5} {ss/OUT1 2.0} {ff/OUT1 5.0} {tt/OUT2 9.9}}
    list [ds eval [list worst_win $p 1]] [ds eval [list worst_win [lreverse $p] 1]] [ds eval [list worst_win $p 2]] \
         [ds eval [list worst_win $p 3]] [catch {ds eval [list worst_win {{tt/OUT1 1.0} {ss/OUT1 x}} 1]} m] $m
} -result {-6.5 -6.5 9.9 - 1 {err_win ss/OUT1: not a number: 'x'}}

test mirror_kat-2.2 {the datasheet's reader of results.txt: three words per line, else an error naming the line} -body {
    set f [file join $work res.txt]
    flow::spit $f "err_win tt/OUT1 -6.5\nerr_win ss/OUT1 2.0\n\nerr_win ff/OUT1\n"
    set g [file join $work res_ok.txt]
    flow::spit $g "err_win tt/OUT1 -6.5\nerr_win ss/OUT1 2.0\nvin tt 0.6\n"
    list [catch {ds eval [list results $f]} m] $m [ds eval [list results $g]]
} -result {1 {res.txt line 4 is not '<quantity> <condition> <value>': 'err_win ff/OUT1'} {err_win {{tt/OUT1 -6.5} {ss/OUT1 2.0}} vin {{tt 0.6}}}}

test mirror_kat-2.3 {the datasheet's ring box (bbox_of): the union of the mg_ring marks (two planted rings, in both orders), other marks left out} -body {
    set out {}
    foreach {name order} {ab {A B} ba {B A}} {
        set lab [dict create A "rlabel comment s 0 0 100 50 0 mg_ring:a:psub:0.3" B "rlabel comment s -20 10 80 70 0 mg_ring:b:psub:0.3"]
        set f [file join $work ring_$name.mag]
        flow::spit $f "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< labels >>\nrlabel comment s -500 -500 900 900 0 mg_unit:x:A:0:0\n[dict get $lab [lindex $order 0]]\n[dict get $lab [lindex $order 1]]\n<< end >>\n"
        set sc [dict get [ds eval [list matchgrid::read_mag $f]] scale]
        lappend out [lmap x [ds eval [list bbox_of $f]] {format %.4f [expr {$x / $sc}]}]
    }
    set out
} -result {{120.0000 70.0000} {120.0000 70.0000}}

# ---------------------------------------------------------------- the whole bench on stub mirrors
# A stub with the variant's ports: V(IN) held by a source (the bench's reference current flows
# into it), each output an ideal current source I_k = Iref (ratio_k / ratio_0) (1 + err(x) / 100)
# with err a piecewise-linear function of x = V(OUTk) - V(IN) planted with knots on the sweep's
# 10 mV grid. Iref is the bench's (15 uA W/L per reference unit, n; 5 uA, p). The stub sits in a
# file of its own (the bench counts the call as a device). No corner dependence: every ci corner
# gives the planted answers. err_op = err(0) = 0.3 %.
proc stub_bench {name v ports body} {
    set d [file join $::work $name]
    file mkdir $d
    flow::spit [file join $d stub.sp] ".subckt stubm [join $ports]\n$body.ends\n"
    flow::spit [file join $d dut.spice] ".include [file join $d stub.sp]\n.subckt $v [join $ports]\nXS [join $ports] stubm\n.ends\n"
    catch {exec [info nameofexecutable] $::bench -variant $v -dut [file join $d dut.spice] -out [file join $d out] -runs 0 2>@1} out
    if {![file exists [file join $d out results.txt]]} { error "bench on $name: $out" }
    set r {}
    foreach l [split [flow::slurp [file join $d out results.txt]] \n] {
        if {[llength $l] != 3} continue
        set c [lindex $l 1]
        dict lappend r "[lindex $l 0] [lindex [split $c /] end]" [format %.4f [lindex $l 2]]
    }
    # ngspice's meas of the window, worst by magnitude, per corner
    foreach f [lsort [glob [file join $d out raw_*.txt]]] {
        set raw [flow::slurp $f]
        foreach {- k mx} [regexp -all -inline -line {^RES win_max(\d+) (\S+)$} $raw] {
            regexp -line "^RES win_min$k (\\S+)\$" $raw -> mn
            dict lappend r "meas OUT$k" [format %.4f [expr {abs($mx) >= abs($mn) ? $mx : $mn}]]
        }
    }
    return [lmap k [lsort [dict keys $r]] {list $k [lsort -unique [dict get $r $k]]}]
}
# n, V(IN) 0.6025: window VO 0.4525 .. 0.8525, grid points 0.46 .. 0.85
set first {pwl(v(OUT1)-v(IN), -0.1525, -30, -0.1425, -7.5, -0.1325, -1, 0, 0.3, 0.2475, 4.0, 0.2575, 40)}
set last  {pwl(v(OUT1)-v(IN), -0.1525, -40, -0.1425, -2.0, 0, 0.3, 0.2375, 1.0, 0.2475, 7.5, 0.2575, 40)}
test mirror_kat-3.1 {the bench on a stub mirror_n12 (err -7.5 % at the first window point, -30 % one point outside, 4 % at the last, 40 % outside): err_win -7.5, meas the same, err_op 0.3, V(IN) 0.6025 at all three corners} -body {
    stub_bench n12_first mirror_n12 {IN OUT1 VSS} "Vin IN VSS 0.6025\nB1 OUT1 VSS I = 2*6e-05*(1 + 0.01*$first)\n"
} -result {{{err_op OUT1} 0.3000} {{err_win OUT1} -7.5000} {{meas OUT1} -7.5000} {{vin ff_bcs_bcs_T-40_Lhigh_Hhigh} 0.6025} {{vin ss_wcs_wcs_T85_Llow_Hlow} 0.6025} {{vin tt_typ_typ_T27_Lnom_Hnom} 0.6025}}
test mirror_kat-3.2 {the same with the worst last (+7.5 % at the last window point, -2 % at the first, +40 % / -40 % outside): err_win and meas +7.5} -body {
    stub_bench n12_last mirror_n12 {IN OUT1 VSS} "Vin IN VSS 0.6025\nB1 OUT1 VSS I = 2*6e-05*(1 + 0.01*$last)\n"
} -result {{{err_op OUT1} 0.3000} {{err_win OUT1} 7.5000} {{meas OUT1} 7.5000} {{vin ff_bcs_bcs_T-40_Lhigh_Hhigh} 0.6025} {{vin ss_wcs_wcs_T85_Llow_Hlow} 0.6025} {{vin tt_typ_typ_T27_Lnom_Hnom} 0.6025}}
# p, V(IN) 0.4025: window VO - V(IN) -0.25 .. +0.15: VO 0.1525 .. 0.5525, grid 0.16 .. 0.55; the
# output currents leave the stub (the bench reads -i(Vm)); OUT1 worst first, OUT2 worst last
set p1 {pwl(v(OUT1)-v(IN), -0.2525, -30, -0.2425, -6.0, -0.2325, -1, 0, 0.3, 0.1475, 2.0, 0.1575, 40)}
set p2 {pwl(v(OUT2)-v(IN), -0.2525, -40, -0.2425, 1.0, 0, 0.3, 0.1375, -1.0, 0.1475, -5.5, 0.1575, -40)}
test mirror_kat-3.3 {the bench on a stub mirror_p112 (1:1:2, Iref 40 uA): OUT1 worst -6 % first in the p window, OUT2 worst -5.5 % last; err_win and meas agree, err_op 0.3, V(IN) 0.4025} -body {
    stub_bench p112 mirror_p112 {IN OUT1 OUT2 VDD} "Vin IN 0 0.4025\nB1 VDD OUT1 I = 4e-05*(1 + 0.01*$p1)\nB2 VDD OUT2 I = 2*4e-05*(1 + 0.01*$p2)\n"
} -result {{{err_op OUT1} 0.3000} {{err_op OUT2} 0.3000} {{err_win OUT1} -6.0000} {{err_win OUT2} -5.5000} {{meas OUT1} -6.0000} {{meas OUT2} -5.5000} {{vin ff_bcs_bcs_T-40_Lhigh_Hhigh} 0.4025} {{vin ss_wcs_wcs_T85_Llow_Hlow} 0.4025} {{vin tt_typ_typ_T27_Lnom_Hnom} 0.4025}}

interp delete mb
interp delete ds
cleanupTests
