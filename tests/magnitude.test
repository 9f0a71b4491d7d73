# Parameter magnitudes (issue 29, case shared/cases/c-bad-magnitude): every numeric parameter of
# every drawing proc has a range with an upper bound as well as a lower one (matchgrid::num), and a
# value outside it, or anything but a plain finite decimal number, is refused with an error that
# names the parameter and its range, before anything is painted. Magic itself dies (segmentation
# fault, no message) on a box past about 5e6 um, so a missing bound is a crash, not a message.
#   1.x  the rule (matchgrid::num, _params): the bounds pass; one grid step past each fails; every
#        kind of bad number fails; a spec without an upper bound is refused
#   2.x  every drawing family, in plain tclsh with Magic's box/paint/label/port replaced by
#        recorders: every numeric default has a range; just below the minimum, just above the
#        maximum, missing, nan, inf, 1e400, -1e9, 1e9, hex, 2u each refused naming the parameter
#        and the range, with nothing recorded; the bounds themselves give no range error
#   3.x  the positional arguments: place_group (and its site count and extent), via_stack,
#        guard_ring's box, mos_group_spines; the widened ranges (quad unsafe_pitch, npn
#        allow_small_emitter); the last guard before Magic (box_um)
#   4.x  in Magic: the case's four calls, read from its README; the layout scripts' own numeric
#        settings; every family at absurd values in one session; a planted crash that the
#        harness must see
# Output: <repo>/build/tests/magnitude/.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

set TOP [file normalize [file join [file dirname [info script]] ..]]
source [file join $TOP flow flow.tcl]
flow::env_setup
set OUT [file join $TOP build tests magnitude]
file delete -force $OUT
file mkdir $OUT
set FIX [file join $TOP tests fixtures c-bad-magnitude]
set SHARED [file join $TOP .. shared cases c-bad-magnitude]

# ============================================================== plain tclsh: recorders for Magic
namespace eval rec { variable log {} }
foreach c {box paint label port} { proc ::$c {args} [list lappend ::rec::log [list $c {*}\$args]] }
source [file join $TOP lib matchgrid matchgrid.tcl]

# {rc message recorded-commands} of a command
proc attempt {cmd} {
    set ::rec::log {}
    set rc [catch {uplevel #0 $cmd} msg]
    return [list $rc $msg [llength $::rec::log]]
}
# the drawing families: every proc <f>_spec, drawn by <f>_draw (guard_ring: the guard_ring proc)
proc families {} {
    set out {}
    foreach c [lsort [info commands ::matchgrid::*_spec]] {
        set f [string range [namespace tail $c] 0 end-5]
        if {[string match _* $f]} continue
        lappend out $f
    }
    return $out
}
proc drawcmd {f params} {
    if {$f eq "guard_ring"} { return [list matchgrid::guard_ring g {0 0 5 5} $params] }
    return [list matchgrid::${f}_draw $params]
}
# numeric defaults of a family that its spec does not name (a range, or an enum such as 0|1),
# and spec entries that are no parameter
proc unranged {defaults spec} {
    set bad {}
    dict for {k v} $defaults {
        if {[regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $v] && ![dict exists $spec $k]} { lappend bad "$k (default $v) has no range" }
    }
    dict for {k r} $spec { if {![dict exists $defaults $k]} { lappend bad "range of $k is no parameter" } }
    return $bad
}
# one step past a bound, by kind
proc past {kind v dir} {
    set step [dict get {len 0.005 coord 0.005 int 1 real 0.001} $kind]
    set x [expr {$v + $dir * $step}]
    return [expr {$kind eq "int" ? int($x) : [format %.3f $x]}]
}
# the bad values tried on every parameter: {label value expected-glob}; @K@ the parameter, @R@ its range
proc bad_values {kind lo hi} {
    set r "$lo..$hi"
    set l [list \
        below [past $kind $lo -1] "*: @K@=* is below the minimum $lo (allowed $r*" \
        above [past $kind $hi 1]  "*: @K@=* is above the maximum $hi (allowed $r*" \
        missing "" "*: @K@ must be * in $r*, got ''" \
        nan nan "*: @K@ must be * in $r*, got 'nan'" \
        inf inf "*: @K@ must be * in $r*, got 'inf'" \
        -inf -Inf "*: @K@ must be * in $r*, got '-Inf'" \
        hex 0x10 "*: @K@ must be * in $r*, got '0x10'" \
        unit 2u "*: @K@ must be * in $r*, got '2u'" \
        list {1 2} "*: @K@ must be * in $r*, got '1 2'"]
    if {$kind eq "int"} {
        lappend l big 1e9 "*: @K@ must be an integer in $r*, got '1e9'" huge 99999999999999999999 "*: @K@=* is above the maximum $hi (allowed $r*" \
            negbig -1000000000 "*: @K@=* is below the minimum $lo (allowed $r*"
    } else {
        lappend l big 1e9 "*: @K@=1e9 is above the maximum $hi (allowed $r*" huge 1e400 "*: @K@=1e400 is above the maximum $hi (allowed $r*" \
            negbig -1e9 "*: @K@=-1e9 is below the minimum $lo (allowed $r*"
    }
    return $l
}

# ============================================================== 1.x the rule
test magnitude-1.1 {num: both bounds pass, one step past either fails, for every kind} -body {
    set r {}
    foreach {kind lo hi} {len 0.5 100 coord -10000 10000 int 2 25 real 0.07 0.07} {
        lappend r [catch {matchgrid::num f k $lo $kind $lo $hi}] [catch {matchgrid::num f k $hi $kind $lo $hi}] \
            [catch {matchgrid::num f k [past $kind $lo -1] $kind $lo $hi}] [catch {matchgrid::num f k [past $kind $hi 1] $kind $lo $hi}]
    }
    set r
} -result {0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1}
test magnitude-1.2 {num: the messages name the family, the parameter, the value and the range} -body {
    list [attempt {matchgrid::num ladder w 1e9 len 0.5 100 {the reason}}] [attempt {matchgrid::num ladder n 1e9 int 2 25}] \
        [attempt {matchgrid::num ladder w 0.4 len 0.5 100}] [attempt {matchgrid::num ladder w 1.0012 len 0.5 100}]
} -result {{1 {matchgrid::ladder: w=1e9 is above the maximum 100 (allowed 0.5..100 um: the reason)} 0} {1 {matchgrid::ladder: n must be an integer in 2..25, got '1e9'} 0} {1 {matchgrid::ladder: w=0.4 is below the minimum 0.5 (allowed 0.5..100 um)} 0} {1 {matchgrid::ladder: w=1.0012 um is not on the 0.005 um grid (allowed 0.5..100 um)} 0}}
test magnitude-1.3 {num: no bad number passes, whatever the range (nan compares false both ways, which let it through before)} -body {
    set pass {}
    foreach v {nan NaN -nan inf -inf Inf 1e400 -1e400 0x10 0o7 0b1 010 " 1" "1 " 1_0 2u 1e 1e+ . - "" {1 2} 1.5.2} {
        foreach kind {len coord int real} {
            if {![catch {matchgrid::num f k $v $kind -1e300 1e300}]} { lappend pass "$kind '$v'" }
        }
    }
    set pass
} -result {}
test magnitude-1.4 {_params refuses a spec that gives a number no upper bound (every number has one), and an unknown kind} -body {
    list [attempt {matchgrid::_params f {w 1} {w {len 0.5}} {}}] [attempt {matchgrid::_params f {w 1} {w {size 0.5 2}} {}}] \
        [lindex [attempt {matchgrid::_params f {w 1} {w {len 0.5 2}} {}}] 1]
} -result {{1 {matchgrid::num: internal: f w has no numeric range (0.5..)} 0} {1 {matchgrid::num: internal: kind 'size' of f w is not len, coord, int or real} 0} {w 1}}
test magnitude-1.5 {_params: a coord without a range lies within the reach (-10000..10000 um)} -body {
    list [lindex [attempt {matchgrid::_params f {x 0} {x coord} {x 10000}}] 0] [lindex [attempt {matchgrid::_params f {x 0} {x coord} {x -10000}}] 0] \
        [attempt {matchgrid::_params f {x 0} {x coord} {x 10000.005}}]
} -result {0 0 {1 {matchgrid::f: x=10000.005 is above the maximum 10000 (allowed -10000..10000 um: the reach of a drawing)} 0}}

# ============================================================== 2.x every family
set FAMS [families]
test magnitude-2.1 {every drawing proc belongs to a family with a spec and defaults (nothing draws unchecked)} -body {
    set bad {}
    foreach c [info commands ::matchgrid::*_draw] {
        set f [string range [namespace tail $c] 0 end-5]
        if {$f eq "logic_row"} continue   ;# draws the gates of logic_expand, each checked by its type's spec
        if {$f ni $FAMS} { lappend bad "$f has no spec" }
        if {![llength [info commands ::matchgrid::${f}_defaults]]} { lappend bad "$f has no defaults" }
    }
    list [expr {[llength $FAMS] >= 20}] $bad
} -result {1 {}}
test magnitude-2.2 {every numeric default of every family has a range, and every range is a parameter} -body {
    set bad {}
    foreach f $FAMS {
        foreach m [unranged [matchgrid::${f}_defaults] [matchgrid::${f}_spec]] { lappend bad "$f: $m" }
    }
    set bad
} -result {}
test magnitude-2.3 {planted faults of 2.2: a numeric default without a range, and a range of no parameter, are found} -body {
    list [unranged {w 1.0 l 2 name x f 0} {w {len 0.5 10 ""} f enum:0|1}] [unranged {w 1.0} {w {len 0.5 10 ""} q {int 1 2 ""}}]
} -result {{{l (default 2) has no range}} {{range of q is no parameter}}}
test magnitude-2.4 {every range is finite, lower bound below upper, and within the reach} -body {
    set bad {}
    foreach f $FAMS {
        dict for {k r} [matchgrid::_ranges [matchgrid::${f}_spec]] {
            lassign $r kind lo hi
            if {!($lo <= $hi) || abs($lo) > $matchgrid::reach || abs($hi) > $matchgrid::reach} { lappend bad "$f $k $lo..$hi" }
        }
    }
    set bad
} -result {}
set n2 0
foreach f $FAMS {
    dict for {k r} [matchgrid::_ranges [matchgrid::${f}_spec]] {
        lassign $r kind lo hi
        incr n2
        test magnitude-2.5.$f.$k "$f $k ($kind $lo..$hi): every bad value refused naming $k and its range, nothing drawn" -body {
            set bad {}
            foreach {label v pat} [bad_values $kind $lo $hi] {
                # an empty default means "the family fills it in" (mirror lc: the gate length)
                if {$v eq "" && [dict get [matchgrid::${f}_defaults] $k] eq ""} continue
                lassign [attempt [drawcmd $f [list $k $v]]] rc msg nrec
                set pat [string map [list @K@ $k] $pat]
                if {$rc != 1 || $nrec != 0 || ![string match "matchgrid::*" $msg] || ![string match $pat $msg]} {
                    lappend bad "$label '$v': rc $rc, $nrec recorded, '$msg'"
                }
            }
            set bad
        } -result {}
        test magnitude-2.6.$f.$k "$f $k: the bounds $lo and $hi give no range error" -body {
            set bad {}
            foreach v [list $lo $hi] {
                set msg [lindex [attempt [list matchgrid::${f}_check [list $k $v]]] 1]
                if {[string match "*$k=* is * the m*imum*" $msg] || [string match "*$k must be*" $msg] || [string match "*$k=*grid*" $msg]} { lappend bad "$v: $msg" }
            }
            set bad
        } -result {}
    }
}
test magnitude-2.7 {the tests above covered every numeric parameter of every family} -body {
    expr {$n2 >= 100}
} -result 1

# ============================================================== 3.x positional arguments, widened ranges, the last guard
proc nounit {args} { return {} }
test magnitude-3.1 {place_group: every numeric argument refused past its range, naming it, nothing drawn} -body {
    set r {}
    foreach {args want} {
        {g {DABD} 1e9 6.21 0 0}      {pitch_x=1e9 is above the maximum 1000 (allowed 0.005..1000 um*}
        {g {DABD} 5.8 1000.005 0 0}  {pitch_y=1000.005 is above the maximum 1000*}
        {g {DABD} 0 6.21 0 0}        {pitch_x=0 is below the minimum 0.005*}
        {g {DABD} 5.8 6.21 -1e9 0}   {x0=-1e9 is below the minimum -10000 (allowed -10000..10000 um*}
        {g {DABD} 5.8 6.21 0 nan}    {y0 must be a number in -10000..10000 um, got 'nan'}
        {g {DABD} 5.8 6.21 9990 0}   {group g: x0 + 4 x pitch_x = 10013.200 um is beyond the reach -10000..10000 um (lower pitch_x or x0)}
        {g {DABD DABD} 5.8 1000 0 9000} {group g: y0 + 2 x pitch_y = 11000.000 um is beyond the reach*}
    } {
        lassign [attempt [list matchgrid::place_group {*}$args nounit npn none]] rc msg nrec
        lappend r [expr {$rc == 1 && $nrec == 0 && [string match "matchgrid::place_group: $want" $msg]}]
    }
    set r
} -result {1 1 1 1 1 1 1}
test magnitude-3.2 {place_group: the site count is bounded (4096 sites pass the count and go on to the marks, 4160 do not)} -body {
    set ok [attempt [list matchgrid::place_group g [lrepeat 64 [string repeat A 64]] 0.5 0.5 0 0 nounit npn none]]
    set no [attempt [list matchgrid::place_group g [concat [lrepeat 64 [string repeat A 64]] [list [string repeat A 64]]] 0.5 0.5 0 0 nounit npn none]]
    list [string match *sites* [lindex $ok 1]] [expr {[lindex $ok 2] > 0}] [lrange $no 0 1] [lindex $no 2]
} -result {0 1 {1 {matchgrid::place_group: group g: 65 x 64 = 4160 sites is above the maximum 4096 (allowed 1..4096 sites)}} 0}
test magnitude-3.2b {the pattern procs' counts are bounded by the same 4096 sites (a longer pattern places nothing; 1e9 would fill the memory first)} -body {
    list [attempt {matchgrid::pattern_interleave 1000000000 AB}] [attempt {matchgrid::pattern_interleave 2 AB 1000000000}] \
        [attempt {matchgrid::pattern_common_centroid 2 AB 4097}] [attempt {matchgrid::pattern_interleave 2 AB 2}]
} -result {{1 {matchgrid::pattern_interleave: n=1000000000 is above the maximum 4096 (allowed 1..4096: no group holds more sites)} 0} {1 {matchgrid::pattern_interleave: dummies=1000000000 is above the maximum 4096 (allowed 0..4096: no group holds more sites)} 0} {1 {matchgrid::pattern_common_centroid: count=4097 is above the maximum 4096 (allowed 1..4096: no group holds more sites)} 0} {0 DDABBADD 0}}
test magnitude-3.3 {via_stack, guard_ring's box and mos_group_spines refuse absurd numbers, naming them, nothing drawn} -body {
    set r {}
    foreach {cmd want} {
        {matchgrid::via_stack 1e9 0 1 4}              {matchgrid::via_stack: x=1e9 is above the maximum 10000*}
        {matchgrid::via_stack 0 nan 1 4}              {matchgrid::via_stack: y must be a number*}
        {matchgrid::via_stack 0 0 1 7}                {matchgrid::via_stack: to=7 is above the maximum 6*}
        {matchgrid::via_stack 0 0 1 4 1e9}            {matchgrid::via_stack: size=1e9 is above the maximum 5.0*}
        {matchgrid::guard_ring g {0 0 1e9 5} {}}      {matchgrid::guard_ring: bbox x2=1e9 is above the maximum 10000*}
        {matchgrid::guard_ring g {0 0 5 5} {pinindex 1e9}} {matchgrid::guard_ring: pinindex must be an integer in 1..10000*}
        {matchgrid::mos_group_spines {} {} {} -1e9 0} {matchgrid::mos_group_spines: xl=-1e9 is below the minimum -10000*}
        {matchgrid::mos_group_spines {} {A:1e9} {} 0 1} {matchgrid::mos_group_spines: spine width of A=1e9 is above the maximum 5*}
        {matchgrid::mos_group_draw {pattern DAD nets {D {g a s b d c} A {g a s b d c}} top a bot {b c} ringnet VSS ring {space 1e9}}}
            {matchgrid::mos_group: ring: matchgrid::guard_ring: space=1e9 is above the maximum 50*}
        {matchgrid::mirror_draw {ratio {1 1e9}}}      {matchgrid::mirror: ratio entries must be whole numbers*}
        {matchgrid::mirror_draw {ratio {1 17}}}       {matchgrid::mirror: ratio entry=17 is above the maximum 16*}
        {matchgrid::caparray_draw {rows 2 cols 2 ratio {1 1000000000}}} {matchgrid::caparray: ratio entry=1000000000 is above the maximum 256*}
    } {
        lassign [attempt $cmd] rc msg nrec
        lappend r [expr {$rc == 1 && $nrec == 0 && [string match $want $msg] ? 1 : "$cmd: $rc $nrec $msg"}]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1 1 1}
test magnitude-3.4 {the widened ranges keep an upper bound: quad unsafe_pitch 1 (0.005..50 um), npn allow_small_emitter 1 (le 0.2..0.9)} -body {
    list [lrange [attempt {matchgrid::quad_draw {unsafe_pitch 1 pitch_x 50.005}}] 0 1] [lindex [attempt {matchgrid::quad_check {unsafe_pitch 1 pitch_x 50}}] 0] \
        [lrange [attempt {matchgrid::npn_draw {allow_small_emitter 1 le 0.199}}] 0 1] [lrange [attempt {matchgrid::npn_draw {allow_small_emitter 1 le 1e9}}] 0 1]
} -result {{1 {matchgrid::quad: pitch_x=50.005 is above the maximum 50 (allowed 0.005..50 um: unsafe_pitch 1: outside the DRC-clean window on purpose)}} 0 {1 {matchgrid::npn: le=0.199 is below the minimum 0.2 (allowed 0.2..0.9: allow_small_emitter 1: a deliberately short emitter)}} {1 {matchgrid::npn: le=1e9 is above the maximum 0.9 (allowed 0.2..0.9: allow_small_emitter 1: a deliberately short emitter)}}}
test magnitude-3.5 {the last guard before Magic (box_um, in rect, pin and the placer's marks): a coordinate past twice the reach, or not a finite number, never reaches the box} -body {
    set r {}
    foreach cmd {
        {matchgrid::rect metal1 0 0 1e9 1} {matchgrid::rect metal1 0 0 20000.005 1} {matchgrid::rect metal1 nan 0 1 1}
        {matchgrid::pin A metal1 {0 0 1 Inf}} {matchgrid::box_um -1e7 0 0 1}
    } {
        lassign [attempt $cmd] rc msg nrec
        lappend r [expr {$rc == 1 && $nrec == 0 && [string match "*is beyond -20000..20000 um*nothing past it is handed to Magic" $msg]}]
    }
    lassign [attempt {matchgrid::rect metal1 -20000 0 20000 1}] rc msg nrec
    lappend r $rc $nrec
} -result {1 1 1 1 1 0 2}
foreach c {box paint label port} { rename ::$c {} }

# ============================================================== 4.x in Magic
# a Magic script run in dir: {rc output}
proc magic_in {dir name body} {
    file mkdir $dir
    flow::spit [file join $dir $name.tcl] $body
    return [flow::magic [file join $dir $name.tcl] [file join $dir $name.log]]
}
proc written {dir} { return [lsort [glob -nocomplain -tails -directory $dir *.mag *.gds]] }

# the case's calls from its README table: {kind args expected-parameter}
proc case_calls {readme} {
    set calls {}
    set script ""; set cell ""
    foreach l [split [flow::slurp $readme] \n] {
        if {![string match |* $l] || ![regexp {`([^`]+)`\s*\|\s*$} $l -> prm]} continue
        set call [lindex [split $l |] 1]
        if {[regexp {(cells/\S+\.tcl)} $call -> s]} { set script $s }
        if {[regexp {MG_CELL=(\w+)} $call -> c]} { set cell $c }
        # the absurd value names the parameter the error must name
        set absurd {}
        if {[string match *place_group* $call]} {
            foreach n {name pattern pitch_x pitch_y x0 y0 unitcmd kind sides} v [lrange $prm 1 end] {
                if {[string is double -strict $v] && abs($v) >= 1e6} { lappend absurd $n }
            }
            lappend calls [list place_group [lrange $prm 1 end] $absurd]
        } else {
            foreach {k v} $prm { if {[string is double -strict $v] && abs($v) >= 1e6} { lappend absurd $k } }
            lappend calls [list script [list $script $cell $prm] $absurd]
        }
    }
    return $calls
}
test magnitude-4.1 {case c-bad-magnitude: the fixture is the case's README (when the shared copy is there, byte for byte); four calls, each with one absurd parameter} -body {
    # no shared copy beside the project (a clean clone): only the fixture is there to run
    set same [expr {[file exists [file join $SHARED README.md]] ? [flow::slurp [file join $SHARED README.md]] eq [flow::slurp [file join $FIX README.md]] : 1}]
    set c [case_calls [file join $FIX README.md]]
    list $same [llength $c] [lmap x $c {lindex $x 2}]
} -result {1 4 {w l gap pitch_x}}
set CASE_CALLS [case_calls [file join $FIX README.md]]
if {[file exists [file join $SHARED README.md]]} { set CASE_CALLS [case_calls [file join $SHARED README.md]] }
set k 0
foreach c $CASE_CALLS {
    lassign $c kind args absurd
    incr k
    test magnitude-4.2.$k "case c-bad-magnitude call $k ($kind $args): Magic exits normally, the error names $absurd and its range, nothing written" -body {
        set d [file join $OUT case$k]
        file delete -force $d
        if {$kind eq "script"} {
            lassign $args script cell prm
            lassign [flow::magic [file join $TOP $script] [file join $d magic_build.log] [list MG_OUT $d MG_ROOT $TOP MG_CELL $cell MG_PARAMS $prm]] rc out
            set named [regexp "MG_BUILD_ERROR matchgrid::\\w+: $absurd=\\S+ is above the maximum \\S+ \\(allowed \\S+\\.\\.\\S+ um" $out]
        } else {
            lassign [magic_in $d pg [string map [list @TOP@ $TOP @ARGS@ [string map {<unit> nounit} $args]] {
                source @TOP@/lib/matchgrid/matchgrid.tcl
                box values 0 0 0 0
                load pgcell -silent
                proc nounit {args} { return {} }
                puts "PG [catch {matchgrid::place_group @ARGS@} m] $m"
                puts "PG_DONE"
                quit -noprompt
            }]] rc out
            set named [expr {[regexp "PG 1 matchgrid::place_group: $absurd=\\S+ is above the maximum \\S+ \\(allowed \\S+\\.\\.\\S+ um" $out] && [string match *PG_DONE* $out]}]
        }
        list $rc $named [written $d]
    } -result {0 1 {}}
}
test magnitude-4.3 {the layout scripts' own numeric settings: an absurd value is an MG_BUILD_ERROR naming it, Magic exits normally, no cell} -body {
    set r {}
    foreach {script envs want} {
        caparray/mag/caparray.tcl   {MG_CELL cap11 MG_PARAMS {u 1e9}}                 {matchgrid::caparray: u=1e9 is above the maximum 75}
        mirror/mag/mirror.tcl       {MG_CELL mirror_n11 MG_PARAMS {w 1e9}}            {matchgrid::mirror: w=1e9 is above the maximum 10}
        tgate/mag/tgate.tcl         {MG_CELL tgate_m MG_PARAMS {gap 1e9}}             {matchgrid::tgate: gap=1e9 is above the maximum 50}
        strongarm_test/mag/strongarm_test.tcl {MG_CELL strongarm MG_PARAMS {x -1e9}}  {matchgrid::strongarm: x=-1e9 is below the minimum -10000}
        quad/mag/quad.tcl           {MG_CELL quad_e2 MG_EMITTERS 1000000000}          {matchgrid::quad: emitters=1000000000 is above the maximum 16}
        quad/mag/quad.tcl           {MG_CELL quad_e2 MG_PARAMS {track_pitch 1e9}}     {matchgrid::quad: track_pitch=1e9 is above the maximum 1.25}
        quad/mag/quad_rows.tcl      {MG_CELL quad_rows MG_STACK 1000000000}          {matchgrid::quad_rows: n=1000000000 is above the maximum 20}
        quad/mag/quad_rows.tcl      {MG_CELL quad_rows MG_DY 1e9}                     {matchgrid::quad_rows: dy=1e9 is above the maximum 5}
        comparator/mag/comparator.tcl {MG_CELL comparator MG_SLICES 1000000000}       {matchgrid::comparator: MG_SLICES=1000000000 is above the maximum 15}
        comparator/mag/comparator.tcl {MG_CELL comparator MG_PITCH_DELTA 1e9}         {matchgrid::comparator: MG_PITCH_DELTA=1e9 is above the maximum 5}
    } {
        set d [file join $OUT scripts [incr n4]]
        lassign [flow::magic [file join $TOP cells $script] [file join $d magic_build.log] [concat [list MG_OUT $d MG_ROOT $TOP] $envs]] rc out
        lappend r [expr {$rc == 0 && [string first "MG_BUILD_ERROR $want" $out] >= 0 && [written $d] eq "" ? 1 : "$script $envs: rc $rc, [written $d], [lsearch -inline -glob [split $out \n] *MG_BUILD*]"}]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1}
test magnitude-4.4 {every family at absurd values in one Magic session: each call an error naming the parameter, Magic reaches the end and exits normally, the edit cell stays empty} -body {
    set calls {}
    foreach f $FAMS {
        dict for {k r} [matchgrid::_ranges [matchgrid::${f}_spec]] {
            foreach v {1e9 -1e9 1e400 nan} { lappend calls [list $k [drawcmd $f [list $k $v]]] }
        }
    }
    foreach {k a} {pitch_x {1e9 6.21 0 0} pitch_y {5.8 1e9 0 0} x0 {5.8 6.21 1e9 0} y0 {5.8 6.21 0 -1e9}} {
        lappend calls [list $k [list matchgrid::place_group g {DABD} {*}$a nounit npn none]]
    }
    set d [file join $OUT session]
    file delete -force $d
    lassign [magic_in $d all [string map [list @TOP@ $TOP @CALLS@ [list $calls] @D@ $d] {
        source @TOP@/lib/matchgrid/matchgrid.tcl
        box values 0 0 0 0
        load allcell -silent
        proc nounit {args} { return {} }
        set fh [open @D@/calls.txt w]
        foreach c @CALLS@ {
            lassign $c k cmd
            set rc [catch {uplevel #0 $cmd} m]
            puts $fh [list $rc $k [string map {\n " "} $m]]
        }
        close $fh
        cd @D@
        writeall force allcell
        puts "SESSION_DONE [llength @CALLS@]"
        quit -noprompt
    }]] rc out
    set bad {}
    foreach l [split [string trim [flow::slurp [file join $d calls.txt]]] \n] {
        lassign $l crc k m
        if {$crc != 1 || ![regexp "^matchgrid::\\w+: (ring: matchgrid::\\w+: )?${k}(=| must be )" $m]} { lappend bad $l }
    }
    set mag [matchgrid::read_mag [file join $d allcell.mag]]
    list $rc [regexp {SESSION_DONE (\d+)} $out -> n] [expr {$n == [llength $calls] && $n > 400}] $bad \
        [dict size [dict get $mag paint]] [llength [dict get $mag labels]]
} -result {0 1 1 {} 0 0}
test magnitude-4.5 {planted fault: a coordinate past Magic's limit handed to it directly (no check) crashes Magic, and the harness sees it (exit not 0, no end line)} -body {
    set d [file join $OUT planted]
    file delete -force $d
    lassign [magic_in $d crash {
        box values 0 0 0 0
        load crashcell -silent
        box values 0um 0um 1e9um 1um
        paint metal1
        puts "SESSION_DONE"
        quit -noprompt
    }] rc out
    list [expr {$rc != 0}] [string match *SESSION_DONE* $out]
} -result {1 0}

cleanupTests
