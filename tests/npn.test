package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv
# npn13G2 drawn by matchgrid::npn_draw with the patched Magic tech (issue 4, part 1).
# Outputs under build/npn/test/.  Needs PDK_ROOT, PYTHON_EXE, magic, klayout, netgen, ngspice.
set ::top  [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::top tests cases npn]
set ::out  [file join $::top build npn test]
set ::kit  [file join $::env(PDK_ROOT) ihp-sg13g2]
set ::env(PDK) ihp-sg13g2
set ::rc   [file join $::top build tech magic ihp-sg13g2.magicrc]
file delete -force $::out
file mkdir $::out
source [file join $::top lib matchgrid npn.tcl]

proc slurp {f} { set fh [open $f]; set d [read $fh]; close $fh; return $d }
proc spit {f d} { set fh [open $f w]; puts -nonewline $fh $d; close $fh }
proc run {args} {   ;# -> {rc output}
    set rc [catch {exec {*}$args 2>@1} o opts]
    if {$rc} { set ec [dict get $opts -errorcode]; set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}] }
    return [list $rc $o]
}
# Build one cell in Magic (same session writes GDS, extracts, DRC) -> dict drc, line, dir
proc mag {cell params} {
    set d [file join $::out $cell]
    set ::env(MG_TOP) $::top; set ::env(MG_OUT) $d; set ::env(MG_CELL) $cell; set ::env(MG_PARAMS) $params
    lassign [run magic -dnull -noconsole -rcfile $::rc [file join $::cases magic_npn.tcl]] rc o
    spit [file join $::out $cell.magic.log] $o
    if {![regexp {RESULT ok} $o] || ![regexp {RESULT drc (\d+)} $o -> n]} { error "magic failed for $cell: [lrange [split $o \n] end-5 end]" }
    foreach f {gds lvs.spice sim.spice} { if {![file size [file join $d $cell.$f]]} { error "magic wrote no $cell.$f" } }
    set lines [regexp -all -inline -line {^X\S+ .*npn13G2.*$} [slurp [file join $d $cell.lvs.spice]]]
    return [dict create drc $n lines $lines dir $d]
}
# Kit KLayout DRC -> number of violation items (retry once if the run died on a signal)
proc kdrc {cell} {
    set d [file join $::out $cell]
    foreach try {1 2} {
        file delete -force $d/kdrc
        lassign [run $::env(PYTHON_EXE) $::kit/libs.tech/klayout/tech/drc/run_drc.py --path=$d/$cell.gds \
                     --topcell=$cell --run_dir=$d/kdrc --no_density] rc o
        spit $d/kdrc.log $o
        set db [glob -nocomplain $d/kdrc/*.lyrdb]
        if {[llength $db] == 1 && $rc in {0 1}} { return [regexp -all {<item>} [slurp [lindex $db 0]]] }
        if {$rc < 128 && $rc != 99} break
    }
    error "KLayout DRC gave no report for $cell (rc $rc)"
}
# Kit KLayout LVS -> {PASS|FAIL nQ} read from the log (the exit code lies), device count from the netlist
proc klvs {cell cdl tag} {
    set d [file join $::out $cell]
    spit $d/$tag.cdl $cdl
    file delete -force $d/lvs_$tag
    lassign [run $::env(PYTHON_EXE) $::kit/libs.tech/klayout/tech/lvs/run_lvs.py --layout=$d/$cell.gds \
                 --netlist=$d/$tag.cdl --topcell=$cell --run_dir=$d/lvs_$tag] rc o
    spit $d/lvs_$tag.log $o
    set v ERROR
    if {[regexp {Comparison mode: PASS \(netlists match\)} $o] && [regexp {Netlists match} $o]} { set v PASS }
    if {[regexp {Comparison mode: FAIL} $o] || [regexp {Netlists don't match} $o]} { set v FAIL }
    set cir [glob -nocomplain $d/lvs_$tag/*_extracted.cir]
    set nq [expr {[llength $cir] ? [llength [regexp -all -inline -line {^Q\S* .*npn13G2.*$} [slurp [lindex $cir 0]]]] : -1}]
    set nx [expr {[llength $cir] && [regexp {npn13G2 .*Nx=(\d+)} [slurp [lindex $cir 0]] -> x] ? $x : ""}]
    return [list $v $nq $nx]
}
proc cdl {cell order nx} { return ".SUBCKT $cell C B E sub!\nQ1 $order sub! npn13G2 we=70n le=900n Nx=$nx\n.ENDS\n" }
# netgen on Magic's ext2spice lvs netlist (port sub -> sub!) -> MATCH / NOMATCH
proc ngen {cell order tag {le 0.9u}} {
    set d [file join $::out $cell]
    spit $d/lay_$tag.spice [regsub -all {\msub\M(?!!)} [slurp $d/$cell.lvs.spice] {sub!}]
    spit $d/sch_$tag.spice ".subckt $cell C B E sub!\nXQ1 $order sub! npn13G2 we=0.07u le=$le Nx=1\n.ends\n"
    lassign [run netgen -batch lvs "$d/lay_$tag.spice $cell" "$d/sch_$tag.spice $cell" \
                 $::kit/libs.tech/netgen/ihp-sg13g2_setup.tcl $d/netgen_$tag.out] rc o
    spit $d/netgen_$tag.log $o
    # a size outside the kit setup's tolerance: netgen still says "match", with property errors
    if {[regexp {Property errors were found} $o[slurp $d/netgen_$tag.out]]} { puts "  netgen $tag: property errors"; return NOMATCH }
    if {[regexp {Final result: Circuits match uniquely} [slurp $d/netgen_$tag.out]]} { return MATCH }
    # anything else with a final verdict is a failure (e.g. "Top level cell failed pin matching")
    if {[regexp {Final result: ([^\n]*)} [slurp $d/netgen_$tag.out] -> why]} { puts "  netgen $tag: $why"; return NOMATCH }
    return ERROR
}
# ngspice: extracted cell vs schematic device at Vbe 0.8, Vce 1.0 -> {ic_lay ic_sch rel}
proc sim {cell netlist tag} {
    lassign [run [info nameofexecutable] $::cases/bench.tcl $netlist $cell 1 [file join $::out $cell sim_$tag]] rc o
    if {![regexp {RESULT (\S+) (\S+) (\S+)} $o -> a b r]} { error "bench failed: $o" }
    return [list $a $b $r]
}
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# ---------- the patched tech ----------
test tech-1 {patched tech builds, every edit applied, idempotent} -body {
    lassign [run [info nameofexecutable] $::top/flow/magic_tech.tcl] rc1 o1
    set a [slurp $::top/build/tech/magic/ihp-sg13g2-cifout.tech][slurp $::top/build/tech/magic/PATCHED]
    lassign [run [info nameofexecutable] $::top/flow/magic_tech.tcl] rc2 o2
    set b [slurp $::top/build/tech/magic/ihp-sg13g2-cifout.tech][slurp $::top/build/tech/magic/PATCHED]
    list $rc1 $rc2 [regexp {11 edits applied} $o2] [expr {$a eq $b}] [file exists $::rc]
} -result {0 0 1 1 1}

proc corrupt {name from to} {
    set k [file join $::out kit_$name]
    file delete -force $k
    file copy $::kit/libs.tech/magic $k
    set f [lindex $from 0]
    set c [slurp $k/$f]
    if {[string first [lindex $from 1] $c] < 0} { error "corrupt: text not in kit $f" }
    spit $k/$f [string map [list [lindex $from 1] $to] $c]
    lassign [run [info nameofexecutable] $::top/flow/magic_tech.tcl -kit $k -out $::out/tech_$name] rc o
    list $rc [regexp -inline {edit '[^']+'[^:]*} $o] [file exists $::out/tech_$name]
}
test tech-2 {patch fails loudly, naming the edit, when it does not match} -body {
    corrupt nomatch {ihp-sg13g2-cifout.tech " layer HEATTRANS nec,hvnec\n"} " layer HEATTRANS  nec,hvnec\n"
} -result {1 {{edit 'heattrans-gec' on ihp-sg13g2-cifout.tech matched 0 times (must be exactly 1)}} 0}
test tech-3 {patch fails loudly when an edit matches twice} -body {
    corrupt twice {ihp-sg13g2.tech "  nemitter  emitter\n"} "  nemitter  emitter\n  nemitter  emitter\n"
} -result {1 {{edit 'gemitter-style' on ihp-sg13g2.tech matched 2 times (must be exactly 1)}} 0}

proc rppd_layers {rc tag} {
    set d [file join $::out rppd_$tag]; file mkdir $d; set ::env(MG_OUT) $d
    run magic -dnull -noconsole -rcfile $rc [file join $::cases rppd_extblock.tcl]
    if {![file size $d/rtest.gds]} { error "no GDS for rppd $tag" }
    lassign [run klayout -zz -rd gds=$d/rtest.gds -r [file join $::cases layers.py]] rc o
    return [regexp -all -inline {LAYER \S+} $o]
}
test tech-4 {patched tech writes EXTBlock 111/0 over rppd (the kit tech does not)} -body {
    set k [rppd_layers $::kit/libs.tech/magic/ihp-sg13g2.magicrc kit]
    set p [rppd_layers $::rc patched]
    list [expr {"LAYER 128/0" in $k}] [expr {"LAYER 111/0" in $k}] [expr {"LAYER 111/0" in $p}]
} -result {1 0 1}

# ---------- parameter checks ----------
test params-1 {bad parameters give clear errors} -body {
    set r {}
    foreach p {{foo 1} {Nx 0} {Nx x} {le 0.8} {we 0.1} {le 0.1 allow_small_emitter 1}} {
        lappend r [expr {[catch {matchgrid::npn_check $p} m] ? [string match "matchgrid::npn: *" $m] : "ok"}]
    }
    set r
} -result {1 1 1 1 1 1}

# ---------- Nx=1: the trusted device ----------
set ::n1 [mag npn_t1 {Nx 1}]
test nx1-magic {Magic DRC clean; extraction gives npn13G2 with C B E sub and we/le} -body {
    list [dict get $::n1 drc] [dict get $::n1 lines]
} -result {0 {{X0 C B E sub npn13G2 we=70n le=0.9u}}}
test nx1-kdrc {kit KLayout DRC deck clean} -body { kdrc npn_t1 } -result 0
test nx1-klvs {KLayout LVS matches (1 npn13G2, Nx=1)} -body { klvs npn_t1 [cdl npn_t1 "C B E" 1] good } -result {PASS 1 1}
test nx1-klvs-swap {KLayout LVS fails with C/B swapped} -body { lindex [klvs npn_t1 [cdl npn_t1 "B C E" 1] swap] 0 } -result FAIL
test nx1-klvs-nx {KLayout LVS fails with Nx=2 in the schematic} -body { lindex [klvs npn_t1 [cdl npn_t1 "C B E" 2] nx2] 0 } -result FAIL
test nx1-netgen {netgen matches Magic's extraction} -body { ngen npn_t1 "C B E" good } -result MATCH
test nx1-netgen-swap {netgen fails with C/B swapped} -body { ngen npn_t1 "B C E" swap } -result NOMATCH
test nx1-netgen-le {netgen fails with the emitter 2 % long in the schematic (le 0.918u; the kit setup allows 1 %)} -body { ngen npn_t1 "C B E" le2 0.918u } -result NOMATCH
test nx1-sim {extracted device (with parasitic C) simulates within 2 % of the schematic device} -body {
    lassign [sim npn_t1 [file join [dict get $::n1 dir] npn_t1.sim.spice] raw] a b r
    puts "  nx1: Ic extracted $a, schematic $b, rel $r"
    expr {$a > 1e-5 && abs($r) < 0.02}
} -result 1

# ---------- Nx=2 ----------
set ::n2 [mag npn_t2 {Nx 2}]
test nx2-kdrc {Nx=2: Magic DRC and kit KLayout DRC clean} -body { list [dict get $::n2 drc] [kdrc npn_t2] } -result {0 0}
test nx2-klvs {Nx=2: KLayout LVS matches Nx=2 and fails Nx=1} -body {
    list [klvs npn_t2 [cdl npn_t2 "C B E" 2] good] [lindex [klvs npn_t2 [cdl npn_t2 "C B E" 1] nx1] 0]
} -result {{PASS 1 2} FAIL}
test nx2-magic-limitation {KNOWN LIMITATION: Magic extracts Nx=2 as one device without Nx} -body {
    dict get $::n2 lines
} -result {{X0 C B E sub npn13G2 we=70n le=0.9u}}

# ---------- a smaller emitter: what each check sees, and the area route ----------
set ::ns [mag npn_ts {le 0.8 allow_small_emitter 1}]
test small-1 {le=0.8: Magic DRC flags it, extraction carries le=0.8u} -body {
    list [dict get $::ns drc] [dict get $::ns lines]
} -result {1 {{X0 C B E sub npn13G2 we=70n le=0.8u}}}
test small-2 {le=0.8: KLayout LVS no longer sees an npn13G2 (0 devices, FAIL)} -body {
    klvs npn_ts [cdl npn_ts "C B E" 1] good
} -result {FAIL 0 {}}
test small-3 {le=0.8: raw extraction simulates like a full emitter (the model ignores le)} -body {
    lassign [sim npn_ts [file join [dict get $::ns dir] npn_ts.sim.spice] raw] a b r
    expr {abs($r) < 1e-6}
} -result 1
test small-4 {area route: Nx scaled by drawn area -> Ic about 8/9 of the full device} -body {
    set d [dict get $::ns dir]
    set n [matchgrid::npn_area_scale $d/npn_ts.sim.spice $d/npn_ts.area.spice]
    lassign [sim npn_ts $d/npn_ts.area.spice area] a b r
    puts "  le=0.8 area-scaled: Ic $a vs full $b, rel $r"
    list $n [near $r [expr {0.8/0.9 - 1}] 0.005]
} -result {1 1}
test area-1 {area route leaves a full emitter unchanged (Nx=1, within 2 %)} -body {
    set d [dict get $::n1 dir]
    matchgrid::npn_area_scale $d/npn_t1.sim.spice $d/npn_t1.area.spice
    lassign [sim npn_t1 $d/npn_t1.area.spice area] a b r
    list [regexp -line {npn13G2 we=70n le=0.9u Nx=1$} [slurp $d/npn_t1.area.spice]] [expr {abs($r) < 0.02}]
} -result {1 1}

# ---------- extresist: wiring resistance reaches the npn13G2 terminals (rc extraction) ----------
# flow::magic_extract rc runs `extresist all`. Magic's extresist dissolves contacts before it walks
# a net, and matches a device terminal on another plane (npn is on the well plane) only by the
# terminal's type list: the patch lists "gec,gemitter" as the emitter terminal (edit 6).
source [file join $::top flow flow.tcl]
proc rcx {cell rcfile} {   ;# -> {npn line, R elements touching an E.* node}
    set d [file join $::out $cell]
    set saved [expr {[info exists ::env(MG_MAGICRC)] ? $::env(MG_MAGICRC) : ""}]
    set ::env(MG_MAGICRC) $rcfile
    set rc [catch {flow::magic_extract $d $cell rc} sp]
    set ::env(MG_MAGICRC) $saved
    if {$rc} { error $sp }
    set t [slurp $sp]
    set q [regexp -all -inline -line {^X\S+ .*npn13G2.*$} $t]
    set r [regexp -all -inline -line {^R\S* (?:E\S* E\.\S+|E\.\S+ E\S*) .*$} $t]
    return [list [string trim [lindex $q 0]] [llength $r]]
}
test rcx-emitter {rc extraction: the npn13G2 emitter sits on a sub-node of E, joined to E by wiring R} -body {
    lassign [rcx npn_t1 $::rc] q nr
    list [regexp {^X\S+ C B E\.t\d+ sub npn13G2 we=70n le=0.9u} $q] [expr {$nr >= 1}]
} -result {1 1}
test rcx-emitter-neg {negative control: with the emitter terminal "gec" alone, extresist leaves E on the main node} -body {
    set p [file join $::out patch_gec_only.tcl]
    set txt [slurp $::top/flow/magic_tech_patch.tcl]
    set n [regsub -all {npn13G2 npn gec,gemitter \*ndiff} $txt {npn13G2 npn gec *ndiff} txt]
    spit $p $txt
    # (not "rc": the body runs at global level, where ::rc is the patched tech's rc file)
    lassign [run [info nameofexecutable] $::top/flow/magic_tech.tcl -patch $p -out $::out/tech_gec_only] trc o
    lassign [rcx npn_t1 $::out/tech_gec_only/ihp-sg13g2.magicrc] q nr
    list $n $trc [regexp {^X\S+ C B E sub npn13G2} $q] $nr
} -result {2 0 1 0}
test rcx-lvs-same {the patch leaves the LVS extraction of the npn unchanged (C B E sub, we/le)} -body {
    set d [file join $::out npn_t1]
    set sp [flow::magic_extract $d npn_t1 lvs]
    regexp -all -inline -line {^X\S+ .*npn13G2.*$} [slurp $sp]
} -result {{X0 C B E sub npn13G2 we=70n le=0.9u}}
test rcx-base-collector-limitation {KNOWN LIMITATION: extresist attaches no wiring R to npn13G2 base and collector} -body {
    # Base (npn, well plane) is reached from pbc (active plane) only by overlap, which extresist
    # does not follow; the collector (*ndiff) abuts the base without overlapping it. Neither can
    # be attached by a device declaration in Magic 8.3.629 (see edit 6 in flow/magic_tech_patch.tcl).
    lassign [rcx npn_t1 $::rc] q nr
    regexp {^X\S+ C B } $q
} -result 1

cleanupTests
