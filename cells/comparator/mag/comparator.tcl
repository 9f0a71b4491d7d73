# Magic Tcl layout of the comparator slice (issue 7), from cells/comparator/comparator.tcl.
#   env: MG_OUT (output dir), MG_ROOT (repo), MG_CELL (default comparator),
#        MG_FAULT "" | "emitter": plant the test fault (one preamp emitter of quad P1, side A,
#        drawn shorter with npn_draw allow_small_emitter) -- negative control of the offset bench.
# Writes $MG_OUT/<cell>.mag and .gds, prints "MG_BUILD_DONE"; on an error "MG_BUILD_ERROR <msg>".
#
# Floorplan (one slice; 15 slices tile vertically at the pitch H, all shared nets on vertical
# TopMetal1 straps that run edge to edge):
#   bottom row of blocks, left to right: quad P1, quad P2 (lib/matchgrid/quad.tcl, 4+4 Nx=1,
#   dummy ring, guard ring), the rppd loads (guard ring), the tail mirror (mirror.tcl, 1:4:4,
#   3 rows), the preamp equaliser row (logic.tcl gates on VDDH: CKH delay and the PP-PN switch),
#   the latch (latch.tcl: nmos column lt_tail/lt_in/lt_xn, pmos column lt_xp/lt_rst/lt_xyr),
#   the output stage (logic.tcl: the two inverters on VDDH rails, then the NOR latch on VDDL);
#   above them a routing channel: one Metal5 track per net, reached by Metal4 risers from every
#   block pin (Metal4 vertical, Metal5 horizontal: crossings never connect);
#   TopMetal1 straps (vertical, full height) for VDDH VDDL VSS INP INN CKH IBIAS with TopVia1 on
#   their channel track; REFP/REFN pins on Metal5 at the left edge, OUT/OUTB on Metal3 at the
#   right edge.
# Every block is drawn in an empty area (its guard ring looks 2.5 um around for paint) and then
# moved into place with select area / move.
set mg_top [expr {[info exists ::env(MG_ROOT)] ? $::env(MG_ROOT) : [file normalize [file join [file dirname [info script]] .. .. ..]]}]
source $mg_top/lib/matchgrid/matchgrid.tcl
source $mg_top/cells/comparator/comparator.tcl
set cell [expr {[info exists ::env(MG_CELL)] && $::env(MG_CELL) ne "" ? $::env(MG_CELL) : "comparator"}]
set out [file normalize [expr {[info exists ::env(MG_OUT)] && $::env(MG_OUT) ne "" ? $::env(MG_OUT) : "$mg_top/build/comparator/mag"}]]
set fault [expr {[info exists ::env(MG_FAULT)] ? $::env(MG_FAULT) : ""}]
set P [comparator::params]

namespace eval cl {
    variable risers {}      ;# net -> list of {x ybottom} metal4 riser feet
    variable log {}
}
proc cl::um {v} { return [format %.3fum $v] }
proc cl::bx {x1 y1 x2 y2} { if {[catch {box values [um $x1] [um $y1] [um $x2] [um $y2]} e]} { error "box $x1 $y1 $x2 $y2 (units [units]): $e" } }
# move everything inside bbox (+margin) by (dx, dy)
proc cl::move_block {bbox dx dy {m 3.0}} {
    lassign $bbox x1 y1 x2 y2
    bx [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    select clear
    select area
    move to [um [expr {$x1 - $m + $dx}]] [um [expr {$y1 - $m + $dy}]]
    select clear
}
proc cl::shift {b dx dy} { lassign $b a c d e; return [list [expr {$a + $dx}] [expr {$c + $dy}] [expr {$d + $dx}] [expr {$e + $dy}]] }
# slot of the pmos-side gate pin of a net in a logic row plan (its Metal4 stub is where a riser
# can go straight up through the pmos strip and over the VDD rail)
proc cl::pgate_slot {plan net} {
    foreach p [dict get $plan pins] {
        lassign $p n side kind sl
        if {$n eq $net && $side eq "p" && $kind eq "gate"} { return $sl }
    }
    error "no pmos gate pin of $net in the logic row"
}
# A logic row (lib/matchgrid/logic.tcl) as a block of the slice: drawn at the origin, its port
# labels made plain, its VSS/VDD rails extended to the left with a via stack 1-4 each (the rail
# risers), the VDD rail label renamed to the supply net vdd, moved so that its left edge is at
# x0 and its bottom at y0, and a riser registered for every net of `pins`: {net gate} rises from
# the net's pmos gate slot, {net a|b} from the leftmost/rightmost slot of its Metal3 track (a
# pmos column there). Returns dict dx dy bbox (after the move) plan y (row heights).
proc cl::logic_block {insts ports vdd x0 y0 pins} {
    set r [matchgrid::logic_row_draw $insts $ports]
    foreach n $ports { for {set k 0} {$k < 100} {incr k} { if {[catch {port $n index}] || [catch {port $n remove}]} break } }
    set plan [dict get $r plan]; set ly [dict get $r y]
    set S $matchgrid::logic_slot
    lassign [dict get $r bbox] x1 y1 x2 y2
    set rs {}
    foreach {n how} $pins {
        lassign [dict get $plan tracks $n] t a b
        set sl [expr {$how eq "gate" ? [pgate_slot $plan $n] : ($how eq "a" ? $a : $b)}]
        dict set rs $n [list [matchgrid::snap [expr {$sl * $S}]] [expr {[dict get $ly yp] - 0.40}]]
    }
    set xr0 [expr {$x1 - 0.6}]
    set k 0
    foreach n [list VSS $vdd] yr [list 0.2 [expr {[dict get $ly yv] + 0.2}]] {
        set xr [matchgrid::snap [expr {$xr0 - $k * 0.7}]]
        matchgrid::rect metal1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$x1 + 0.5}] [expr {$yr + 0.2}]
        matchgrid::via_stack $xr $yr 1 4
        dict set rs $n [list $xr $yr]
        incr k
    }
    box values [um -0.6] [um [expr {[dict get $ly yv] + 0.05}]] [um -0.1] [um [expr {[dict get $ly yv] + 0.35}]]
    select clear; select area label; setlabel text $vdd; select clear
    set bb [list [expr {$xr0 - $k * 0.7 - 0.5}] [expr {$y1 - 0.3}] [expr {$x2 + 0.5}] $y2]
    set dx [expr {$x0 - [lindex $bb 0]}]; set dy [expr {$y0 - [lindex $bb 1]}]
    move_block $bb $dx $dy 0.3
    dict for {n xy} $rs { riser $n [expr {[lindex $xy 0] + $dx}] [expr {[lindex $xy 1] + $dy}] }
    return [dict create dx $dx dy $dy bbox [shift $bb $dx $dy] plan $plan y $ly]
}
proc cl::riser {net x y} { variable risers; dict lappend risers $net [list [matchgrid::snap $x] [matchgrid::snap $y]] }

if {[catch {
file mkdir $out
cd $out
file delete -force $cell.mag $cell.gds
box values 0 0 0 0
load $cell -silent
set cu [units]

# ---------------------------------------------------------------- blocks
# construction offset: the slice is built with its lower-left at (BX, BY) and moved to the
# origin at the end (native drawing spots of the generators stay free)
set BX 200.0; set BY 200.0
set ybot [expr {$BY + 2.0}]
set blocks {}

# scratch area for the other blocks (empty, far from everything)
set SX -1500.0; set SY -1500.0

# the tail mirror first (left end): E1/E2 run to the quads, the latch sits next to the loads
set xnext $BX
# ---- tail mirror (IN = IBIAS, OUT1 = E1, OUT2 = E2)
set mp [dict merge [dict get $P mirror] [list name mtail x $SX y $SY]]
set r [matchgrid::mirror_draw $mp]
set sp [dict get $r spines]
set bb [dict get $r group ring outer]
# extent including the spines (left and right)
set sx1 [tcl::mathfunc::min {*}[lmap {n b} $sp {lindex $b 0}]]
set sy1 [tcl::mathfunc::min {*}[lmap {n b} $sp {lindex $b 1}]]
set sy2 [tcl::mathfunc::max {*}[lmap {n b} $sp {lindex $b 3}]]
set mbb [list [expr {$sx1 - 0.5}] [expr {min($sy1, [lindex $bb 1]) - 0.5}] [expr {[lindex $bb 2] + ([lindex $bb 0] - $sx1) + 0.5}] [expr {max($sy2, [lindex $bb 3]) + 0.5}]]
foreach n {IN OUT1 OUT2 VSS} { for {set k 0} {$k < 100} {incr k} { if {[catch {port $n index}] || [catch {port $n remove}]} break } }
# rename the mirror's (former) port labels to the slice's nets
foreach {n new} {IN IBIAS OUT1 E1 OUT2 E2} {
    lassign [dict get $sp $n] a b c d
    box values [cl::um $a] [cl::um [expr {$d - 0.5}]] [cl::um $c] [cl::um $d]
    select clear; select area label
    setlabel text $new
    select clear
}
lassign $mbb x1 y1 x2 y2
set dx [expr {$xnext - $x1}]; set dy [expr {$ybot - $y1}]
cl::move_block $mbb $dx $dy 0.5
foreach {n new} {IN IBIAS OUT1 E1 OUT2 E2 VSS VSS} {
    lassign [dict get $sp $n] a b c d
    cl::riser $new [expr {($a + $c) / 2.0 + $dx}] [expr {$d + $dy}]
}
set xnext [expr {$x2 + $dx + 1.0}]
puts "MG_BLOCK mirror [cl::shift $mbb $dx $dy]"

# quads: drawn at their fixed spot (20..56 um), moved into place
set qx $xnext
foreach {q ca cb ba bb e} {qp1 PN PP INP REFP E1 qp2 PP PN INN REFN E2} {
    set qp [list emitters [dict get $P emitters] track_pitch [dict get $P quad_track_pitch] pin_ca $ca pin_cb $cb pin_ba $ba pin_bb $bb pin_e $e pin_vss VSS name $q]
    if {$fault eq "emitter" && $q eq "qp1"} { lappend qp fault_le {1 1 0.3} }
    set r [matchgrid::quad_draw $qp]
    # only the emitter labels stay ports (npn13G2 recognition), each quad with its own index
    foreach n [list $ca $cb $ba $bb VSS] { for {set k 0} {$k < 100} {incr k} { if {[catch {port $n index}] || [catch {port $n remove}]} break } }
    port $e index [expr {$e eq "E1" ? 112 : 113}]
    lassign [dict get $r bbox] x1 y1 x2 y2
    set dx [expr {$qx - $x1}]; set dy [expr {$ybot - $y1}]
    cl::move_block [dict get $r bbox] $dx $dy
    set pins {}
    dict for {n b} [dict get $r pins] { if {[llength $b] == 4} { dict set pins $n [cl::shift $b $dx $dy] } }
    dict set blocks $q [dict create bbox [cl::shift [dict get $r bbox] $dx $dy] pins $pins \
        ring [cl::shift [dict get $r ring inner] $dx $dy]]
    set qx [expr {$qx + ($x2 - $x1) + 2.0}]
}
puts "MG_BLOCK quads [dict get $blocks qp1 bbox] [dict get $blocks qp2 bbox]"
set xnext [expr {$qx + 1.0}]


# ---- rppd loads: RL1, RL2 (matched, side by side), RC; own guard ring
proc cl::resistors {p sx sy} {
    set wl [dict get $p rl_w]; set ll [dict get $p rl_l]; set wc [dict get $p rc_w]; set lc [dict get $p rc_l]
    set r1 [matchgrid::rppd_draw [list x $sx y $sy w $wl l $ll]]
    set r2 [matchgrid::rppd_draw [list x [expr {$sx + 3.0}] y $sy w $wl l $ll]]
    set xc [expr {$sx + 6.0}]; set yc [expr {$sy + 1.0}]
    set rc [matchgrid::rppd_draw [list x $xc y $yc w $wc l $lc]]
    # VC: RL1.p - RL2.p bar, down the right side, into RC.m
    lassign [dict get $r1 p] a1 b1 c1 d1
    lassign [dict get $r2 p] a2 b2 c2 d2
    lassign [dict get $rc m] a3 b3 c3 d3
    set xv [expr {$sx + 5.15}]
    matchgrid::rect metal1 $a1 $b1 [expr {$xv + 0.3}] $d1
    matchgrid::rect metal1 $xv $b3 [expr {$xv + 0.3}] $d1
    matchgrid::rect metal1 $xv $b3 [expr {$a3 + 0.5}] $d3
    box values [cl::um $a1] [cl::um $b1] [cl::um [expr {$a1 + 0.5}]] [cl::um $d1]
    label VC c metal1
    # PN / PP: from the bottom pads by Metal2, 1.5 um out from each resistor's centre
    set out {}
    foreach r [list $r1 $r2] net {PN PP} dir {-1 1} {
        lassign [dict get $r m] a b c d
        set cx [expr {($a + $c) / 2.0}]; set cy [expr {($b + $d) / 2.0}]
        set xr [matchgrid::snap [expr {$cx + $dir * 1.5}]]
        matchgrid::via_stack $cx $cy 1 2
        matchgrid::rect metal2 [expr {min($cx, $xr) - 0.2}] [expr {$cy - 0.2}] [expr {max($cx, $xr) + 0.2}] [expr {$cy + 0.2}]
        matchgrid::via_stack $xr $cy 2 4
        dict set out $net [list $xr $cy]
    }
    # VDDH: RC.p pad
    lassign [dict get $rc p] a b c d
    set cx [matchgrid::snap [expr {($a + $c) / 2.0}]]; set cy [matchgrid::snap [expr {($b + $d) / 2.0}]]
    matchgrid::via_stack $cx $cy 1 4
    dict set out VDDH [list $cx $cy]
    # guard ring (rppd bodies on the substrate = VSS)
    set bb [list [expr {$sx - 0.2}] [expr {$sy - 0.61}] [expr {$sx + 8.2}] [expr {$sy + $ll + 0.61}]]
    set ring [matchgrid::guard_ring rloads $bb {kind psub pin VSS}]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set vx [matchgrid::snap [expr {$sx + 2.0}]]; set vy [matchgrid::snap [expr {$oy2 - 0.2}]]
    matchgrid::via_stack $vx $vy 1 4
    dict set out VSS [list $vx $vy]
    return [dict create pins $out bbox [dict get $ring outer]]
}
set r [cl::resistors $P $SX $SY]
lassign [dict get $r bbox] x1 y1 x2 y2
set dx [expr {$xnext + 1.8 - $x1}]; set dy [expr {$ybot - $y1}]
cl::move_block [dict get $r bbox] $dx $dy
dict for {n xy} [dict get $r pins] { cl::riser $n [expr {[lindex $xy 0] + $dx}] [expr {[lindex $xy 1] + $dy}] }
set xnext [expr {$x2 + $dx + 1.5}]
puts "MG_BLOCK rloads [cl::shift [dict get $r bbox] $dx $dy]"

# ---- preamp equaliser row (VDD rail = VDDH): the CKH delay inverters and the PP-PN switch
# (comparator::eq_insts), drawn at the origin and moved between the loads and the latch.
# Risers: CKH from the first inverter's gate slot, PP from its leftmost pin and PN from its
# rightmost pin (the two switch strips' outer columns: 2.9 um apart), VSS and VDDH from the
# rails extended to the left.
set e [cl::logic_block [comparator::eq_insts $P] {CKH PP PN VDD VSS} VDDH [expr {$xnext + 1.0}] $ybot {CKH gate PP a PN b}]
set xnext [expr {[lindex [dict get $e bbox] 2] + 1.5}]
puts "MG_BLOCK eqrow [dict get $e bbox]"

# ---- latch (two columns of matched groups)
set lp [dict merge [dict get $P latch] [list x $SX y $SY]]
set r [matchgrid::latch_draw $lp]
set lx1 1e9; set ly1 1e9; set lx2 -1e9; set ly2 -1e9
dict for {n bl} [dict get $r spines] { foreach b $bl { lassign $b a c d e
    set lx1 [expr {min($lx1, $a)}]; set ly1 [expr {min($ly1, $c)}]; set lx2 [expr {max($lx2, $d)}]; set ly2 [expr {max($ly2, $e)}] } }
# the spines lie between the two columns: take the extent from the columns' rings too
foreach col [dict get $r columns] {
    foreach g [dict get $col groups] { lassign [dict get $g ring outer] a c d e
        set ly1 [expr {min($ly1, $c)}]; set ly2 [expr {max($ly2, $e)}]; set lx2 [expr {max($lx2, $d + 1.0)}]
        set lx1 [expr {min($lx1, $a - 1.0)}] }
}
set lbb [list [expr {$lx1 - 0.5}] [expr {$ly1 - 1.5}] $lx2 [expr {$ly2 + 0.5}]]
lassign $lbb x1 y1 x2 y2
set dx [expr {$xnext - $x1}]; set dy [expr {$ybot - $y1}]
cl::move_block $lbb $dx $dy 0.5
dict for {n bl} [dict get $r spines] { if {$n eq "T"} continue; foreach b $bl { lassign $b a c d e; cl::riser $n [expr {($a + $d) / 2.0 + $dx}] [expr {$e + $dy}] } }
set xnext [expr {$x2 + $dx + 1.5}]
puts "MG_BLOCK latch [cl::shift $lbb $dx $dy]"

# ---- output stage, first part (VDD rail = VDDH): the inverters S = !ON, R = !OP next to the
# latch (ON/OP stay short); the feet of S/R at their output columns (slot 'a' of their tracks)
# are routed locally under the rows (below), not through the channel
set e [cl::logic_block [comparator::buf_insts $P] {ON OP S R VDD VSS} VDDH $xnext $ybot {ON gate OP gate S a R a}]
# 4 um to the NOR row: its VDDL/VSS rail risers (its left edge) 1.5 um away put 0.5 fF more on
# OP than on ON and moved the extracted first-decision threshold to +0.5..+0.8 mV at the four
# test corners; at 4 um it is within +-0.1 mV (measured)
set xnext [expr {[lindex [dict get $e bbox] 2] + 4.0}]
puts "MG_BLOCK bufrow [dict get $e bbox]"
# ---- output row (VDD rail = VDDL): the NOR set/reset latch
set e [cl::logic_block [comparator::logic_insts $P] {S R OUT OUTB VDD VSS} VDDL $xnext $ybot {S gate R gate}]
# OUT / OUTB: Metal3 tracks to the right edge later (their y and right end)
set TP $matchgrid::logic_tpitch; set S $matchgrid::logic_slot
foreach n {OUT OUTB} {
    lassign [dict get $e plan tracks $n] t a b
    dict set outs $n [list [expr {$b * $S + 0.16 + [dict get $e dx]}] [expr {[dict get $e y ytr0] + $t * $TP + [dict get $e dy]}]]
}
set xright [lindex [dict get $e bbox] 2]
puts "MG_BLOCK logic [dict get $e bbox]"
# S/R: local, not through the channel, and below the rows: from each foot (the S/R output
# column of the inverter row, the S/R gate slot of the NOR row) a minimum-width Metal4 riser
# runs DOWN through its row to a Metal5 run under the rows.  Measured (Magic C extraction):
# risers up to the channel ran 40 um beside the ON/OP gate risers one slot away (ON-S 9.9 fF,
# OP-R 10.2 fF, OP-S 2.0 fF: -3 mV offset at every corner); runs just above the rows still left
# ON-S 2.4 fF and an OP-S 0.5 fF that ON-R did not have, and the extracted memory at tt grew from
# about 1 to 4 mV (S falling at the start of reset pulls ON down while the reset recharges it).
set ylocal [matchgrid::snap [expr {$ybot - 0.8}]]
foreach n {S R} {
    set fl [dict get $cl::risers $n]
    dict unset cl::risers $n
    set xs [lmap f $fl {lindex $f 0}]
    foreach f $fl {
        lassign $f x yf
        matchgrid::rect metal4 [expr {$x - 0.10}] [expr {$ylocal - 0.15}] [expr {$x + 0.10}] [expr {$yf + 0.15}]
        matchgrid::rect metal4 [expr {$x - 0.15}] [expr {$ylocal - 0.15}] [expr {$x + 0.15}] [expr {$ylocal + 0.15}]
        matchgrid::rect via4 [expr {$x - 0.1}] [expr {$ylocal - 0.1}] [expr {$x + 0.1}] [expr {$ylocal + 0.1}]
    }
    matchgrid::rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ylocal - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ylocal + 0.15}]
    set ylocal [matchgrid::snap [expr {$ylocal - 0.8}]]
}
# quads' risers: collector/base jumpers and the emitter strip go up; VSS from the ring top
foreach q {qp1 qp2} {
    dict for {n b} [dict get $blocks $q pins] {
        if {$n eq "VSS"} continue
        lassign $b a c d e
        cl::riser $n [expr {($a + $d) / 2.0}] [expr {($c + $e) / 2.0}]
    }
}
# quad VSS: via stack on the ring's top side, right of the emitter strip
foreach q {qp1 qp2} {
    lassign [dict get $blocks $q bbox] a b c d
    set en [expr {$q eq "qp1" ? "E1" : "E2"}]
    set xe [expr {([lindex [dict get $blocks $q pins $en] 0] + [lindex [dict get $blocks $q pins $en] 2]) / 2.0}]
    set vx [matchgrid::snap [expr {$xe + 3.0}]]; set vy [matchgrid::snap [expr {$d - 0.25}]]
    matchgrid::via_stack $vx $vy 1 4
    cl::riser VSS $vx $vy
}

# ---------------------------------------------------------------- channel
# top of the blocks
set ytopb 0
foreach n [dict keys $cl::risers] { foreach f [dict get $cl::risers $n] { set ytopb [expr {max($ytopb, [lindex $f 1])}] } }
select top cell
lassign [box values] ex1 ey1 ex2 ey2
set ytopb [expr {max($ytopb, $ey2 / 1.0)}]
# extent in um (box values are in the current units = microns)
set ych0 [matchgrid::snap [expr {$ytopb + 1.5}]]
set TPC [expr {[info exists ::env(MG_TPC)] ? $::env(MG_TPC) : 0.8}]
set xleft $BX
set xedge [matchgrid::snap [expr {$xright + 1.5}]]
# straps: shared nets, TopMetal1 (Magic metal6), left part of the slice
set straps $comparator::straps
set xs0 [expr {$BX + 3.0}]
set k 0
foreach n $straps { dict set strapx $n [matchgrid::snap [expr {$xs0 + $k * 4.0}]]; incr k }
# track order: nets with the most risers nearest the blocks
# nets with a single riser and no strap or edge pin stay inside their block (T, VC)
set nets {REFP REFN}
dict for {n fl} $cl::risers {
    if {[llength $fl] > 1 || [dict exists $strapx $n]} { lappend nets $n }
}
set nets [lsort -unique $nets]
set i 0
# differential pairs never on adjacent tracks (a static or unrelated net between them)
# ("-": an empty track position between two switching nets)
# nested pairs (X ON OP Y, an empty track between each), CKH outermost (next to VSS: on the
# latch side of the channel it put 0.7 fF on Y and none on X):
# each net of a pair has mirror-image neighbours
# (a pair's two tracks get the same x span below, so their couplings match)
foreach n {VDDH E1 E2 - PP - PN - X - ON - OP - Y - VC IBIAS INP REFP INN REFN VDDL VSS - CKH} {
    if {$n eq "-"} { incr i; continue }
    if {$n ni $nets} continue
    dict set tracky $n [matchgrid::snap [expr {$ych0 + $i * $TPC}]]
    incr i
}
foreach n $nets { if {![dict exists $tracky $n]} { error "net $n has no channel track" } }
set ytop [matchgrid::snap [expr {$ych0 + ($i - 1) * $TPC + 2.0}]]
proc cl::span {n strapx xleft} {
    set xs {}
    if {[dict exists $cl::risers $n]} { foreach f [dict get $cl::risers $n] { lappend xs [lindex $f 0] } }
    if {[dict exists $strapx $n]} { lappend xs [dict get $strapx $n] }
    if {$n in {REFP REFN}} { lappend xs $xleft }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}
set mate {PP PN PN PP E1 E2 E2 E1 X Y Y X ON OP OP ON INP INN INN INP REFP REFN REFN REFP}
dict for {n y} $tracky {
    lassign [cl::span $n $strapx $xleft] xa xb
    if {[dict exists $mate $n] && [dict exists $tracky [dict get $mate $n]]} {
        lassign [cl::span [dict get $mate $n] $strapx $xleft] ma mb
        set xa [expr {min($xa, $ma)}]; set xb [expr {max($xb, $mb)}]
    }
    if {$n in {REFP REFN}} { set xa $xleft }
    matchgrid::rect metal5 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    if {[dict exists $cl::risers $n]} {
        foreach f [dict get $cl::risers $n] {
            if {$n ni $nets} break
            lassign $f x yf
            matchgrid::rect metal4 [expr {$x - 0.15}] [expr {$yf - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            matchgrid::rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    if {[dict exists $strapx $n]} { matchgrid::via_stack [dict get $strapx $n] $y 5 6 }
}
dict for {n x} $strapx {
    matchgrid::rect metal6 [expr {$x - 0.82}] $BY [expr {$x + 0.82}] $ytop
}
# OUT / OUTB: Metal3 from the row to the right edge
foreach n {OUT OUTB} {
    lassign [dict get $outs $n] xo yo
    matchgrid::rect metal3 [expr {$xo - 0.3}] [expr {$yo - 0.11}] $xedge [expr {$yo + 0.11}]
}

# ---------------------------------------------------------------- ports
# the generators' port labels become plain labels, except the npn emitters' (E1/E2: the kit DRC
# deck needs a Metal2 pin on every npn13G2 emitter; they stay ports 12 and 13)
foreach n {PN PP INP INN REFP REFN VSS VDDH IBIAS ON OP S R OUT OUTB VDDL VDD IN OUT1 OUT2} {
    for {set k 0} {$k < 100} {incr k} { if {[catch {port $n index}] || [catch {port $n remove}]} break }
}
set pi 1
foreach n $comparator::ports {
    if {[dict exists $strapx $n]} {
        set x [dict get $strapx $n]
        matchgrid::pin $n metal6 [list [expr {$x - 0.82}] [expr {$ytop - 1.0}] [expr {$x + 0.82}] $ytop] $pi
    } elseif {$n in {REFP REFN}} {
        set y [dict get $tracky $n]
        matchgrid::pin $n metal5 [list $xleft [expr {$y - 0.15}] [expr {$xleft + 0.5}] [expr {$y + 0.15}]] $pi
    } elseif {$n in {E1 E2}} {
        port $n index $pi
    } else {
        lassign [dict get $outs $n] xo yo
        matchgrid::pin $n metal3 [list [expr {$xedge - 0.5}] [expr {$yo - 0.11}] $xedge [expr {$yo + 0.11}]] $pi
    }
    incr pi
}
# net labels for the benches on the extracted netlist (internal nets by name)
foreach n {PP PN E1 E2 ON OP X Y} {
    set y [dict get $tracky $n]
    set x [lindex [lindex [dict get $cl::risers $n] 0] 0]
    box values [cl::um [expr {$x - 0.1}]] [cl::um [expr {$y - 0.1}]] [cl::um [expr {$x + 0.1}]] [cl::um [expr {$y + 0.1}]]
    label $n c metal5
}
# slice outline: move to the origin
set H [expr {$ytop - $BY}]
box values [cl::um [expr {$BX - 5}]] [cl::um [expr {$BY - 5}]] [cl::um [expr {$xedge + 5}]] [cl::um [expr {$ytop + 5}]]
select clear; select area
move to [cl::um -5] [cl::um -5]
select clear
foreach n {ON OP X Y VDDH VSS} { puts "MG_RISERS $n [dict get $cl::risers $n] track [dict get $tracky $n]" }
puts "MG_SLICE width [expr {$xedge - $BX}] height $H tracks [dict size $tracky]"
select top cell
puts "MG_EXTENT [box values]"
writeall force $cell
gds write $cell.gds
puts "MG_BUILD_DONE $out"
} msg]} {
    puts "MG_BUILD_ERROR $msg"
    puts $::errorInfo
}
quit -noprompt
