# matchgrid device drawers (lib/matchgrid/{mos,rppd,cmim,tap}.tcl) and the layout of tc_small.
# Builds tc_small with Magic, extracts it in a fresh session, runs Magic DRC (full, after
# extraction), the kit KLayout DRC deck, KLayout LVS against a hand-written CDL and netgen against
# a hand-written ngspice netlist; every verdict is read from the tool's own output and device
# counts are compared. Plus a gallery of parameter sets (DRC in both decks) and the _check errors.
# Output: <repo>/build/devices/test/.  Magic rc: $MG_MAGICRC, else a private patched tech built
# with flow/magic_tech.tcl (adds EXTBlock over rppd, needed by the KLayout LVS deck).
# A missing kit or tool is a failure, never a skip: devices-prereq names what is missing, and
# every test that needs it fails as well.
package require tcltest 2.5
namespace import ::tcltest::*
eval ::tcltest::configure $argv

set TOP [file normalize [file join [file dirname [info script]] ..]]
set B [file join $TOP build devices test]
file delete -force $B
file mkdir $B
set ::env(PDK) ihp-sg13g2
set PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set KIT [file join $PDK_ROOT ihp-sg13g2 libs.tech]
set PYEXE [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set KITRC [file join $KIT magic ihp-sg13g2.magicrc]

proc slurp {f} { set fh [open $f]; set d [read $fh]; close $fh; return $d }
proc spit {f d} { set fh [open $f w]; puts -nonewline $fh $d; close $fh }
proc run {args} {
    # run a command, return {rc output}; never throws
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } elseif {[lindex $ec 0] eq "CHILDKILLED"} { set rc sig:[lindex $ec 2] }
    }
    return [list $rc $out]
}
proc magic_run {rc script args} {
    # no rc file: Magic would start with its default tech and draw something; fail instead
    if {$rc eq "" || ![file readable $rc]} { error "no Magic rc file '$rc' (see devices-prereq)" }
    # environment for this run only (MG_OUT, MG_CELL, ...) via env(1)
    set kv {}
    foreach {k v} $args { lappend kv $k=$v }
    return [run env {*}$kv magic -dnull -noconsole -rcfile $rc $script]
}

# ---- Magic rc: patched tech (EXTBlock over rppd) ------------------------------------------
set RC ""; set RC_ERR ""
if {[info exists ::env(MG_MAGICRC)] && [file readable $::env(MG_MAGICRC)]} {
    set RC $::env(MG_MAGICRC)
} else {
    lassign [run [info nameofexecutable] [file join $TOP flow magic_tech.tcl] -out [file join $B tech]] rc out
    if {$rc == 0 && [file readable [file join $B tech ihp-sg13g2.magicrc]]} {
        set RC [file join $B tech ihp-sg13g2.magicrc]
    } else { set RC_ERR "patched Magic tech: flow/magic_tech.tcl failed ($rc): [string range $out 0 400]" }
}

# ---- prerequisites: everything this file needs; the message names each missing piece ---------
proc missing_prereqs {} {
    global PDK_ROOT KIT PYEXE RC RC_ERR
    set m {}
    if {$PDK_ROOT eq ""} {
        lappend m "PDK_ROOT is not set"
    } elseif {![file isdirectory [file join $PDK_ROOT ihp-sg13g2]]} {
        lappend m "kit directory $PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$PDK_ROOT)"
    } else {
        foreach f {magic/ihp-sg13g2.magicrc klayout/tech/drc/run_drc.py klayout/tech/lvs/run_lvs.py
                   netgen/ihp-sg13g2_setup.tcl} {
            if {![file exists $KIT/$f]} { lappend m "kit file $KIT/$f" }
        }
    }
    foreach t {magic netgen klayout} {
        if {[auto_execok $t] eq ""} { lappend m "tool '$t' not on PATH" }
    }
    if {[auto_execok $PYEXE] eq ""} {
        lappend m "python '$PYEXE' (PYTHON_EXE) not found"
    } elseif {[catch {exec $PYEXE -c "import klayout.db, yaml, pandas" 2>@1} err]} {
        lappend m "python '$PYEXE' without klayout/yaml/pandas for the kit decks ($err)"
    }
    if {$RC eq ""} { lappend m $RC_ERR }
    return [expr {[llength $m] ? "MISSING: [join $m {; }]" : ""}]
}
test devices-prereq {the kit, magic, netgen, klayout, the kit decks' python and the patched Magic tech are there (fails naming what is missing)} -body {
    missing_prereqs
} -result {}

# ---- helper Magic scripts ---------------------------------------------------------------------
spit $B/ext_drc.tcl {
# fresh session: load the cell from disk, extract (ext2spice lvs), THEN DRC full style
set d $::env(MG_OUT); set cell $::env(MG_CELL)
cd $d
load $cell
select top cell
extract path $d
extract all
ext2spice lvs
ext2spice -p $d -o $d/$cell.spice
drc style drc(full)
drc check
drc catchup
select top cell
set n 0
foreach {k v} [drc listall why] { puts "MG_DRC_WHY $k : [llength $v] [lrange $v 0 2]"; incr n [llength $v] }
puts "MG_DRC_COUNT [drc list count total] BOXES $n"
quit -noprompt
}
proc magic_drc_verdict {out} {
    # returns {count boxes} or error if the marker is missing (Magic did not run to the end)
    if {![regexp {MG_DRC_COUNT (\d+) BOXES (\d+)} $out -> c n]} { error "no Magic DRC result in output:\n$out" }
    return [list $c $n]
}
proc klayout_drc {gds top dir} {
    # kit deck, full rule set, no density; retry once on a signal; returns number of items in .lyrdb
    global PYEXE KIT
    for {set try 0} {$try < 2} {incr try} {
        file delete -force $dir
        lassign [run $PYEXE $KIT/klayout/tech/drc/run_drc.py --path=$gds --topcell=$top --run_dir=$dir --no_density] rc out
        if {![string match sig:* $rc] && ![regexp {Segmentation|core dumped} $out]} break
    }
    set db [glob -nocomplain $dir/*_full.lyrdb]
    if {[llength $db] != 1} { error "KLayout DRC wrote no .lyrdb (rc $rc):\n[string range $out end-2000 end]" }
    set x [slurp [lindex $db 0]]
    if {![string match *<report-database>* $x]} { error "not a report database: $db" }
    set items [regexp -all {<item>} $x]
    if {($items == 0) != ($rc == 0)} { error "KLayout DRC exit $rc disagrees with $items items" }
    return $items
}
proc klayout_lvs {gds cdl top dir} {
    # returns {verdict ndev_extracted devtypes}; verdict match|mismatch read from the log
    global PYEXE KIT
    file delete -force $dir
    lassign [run $PYEXE $KIT/klayout/tech/lvs/run_lvs.py --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$dir] rc out
    set log [glob -nocomplain $dir/$top.log]
    set cir [glob -nocomplain $dir/${top}_extracted.cir]
    if {![llength $log] || ![llength $cir]} { error "KLayout LVS wrote no log/netlist (rc $rc):\n[string range $out end-2000 end]" }
    set l [slurp $log]
    if {[string match "*Congratulations! Netlists match.*" $l]} { set v match
    } elseif {[string match "*ERROR : Netlists don't match*" $l] || [string match "*don't match*" $l]} { set v mismatch
    } else { error "KLayout LVS log has no verdict:\n$l" }
    set devs {}
    foreach line [split [slurp $cir] \n] {
        if {[regexp {^([MRCQD])\S*\s.*?\s(sg13_\w+|rppd|rsil|rhigh|cap_cmim|npn13G2\w*)\s} "$line " -> k t]} { lappend devs $t }
    }
    return [list $v [llength $devs] [lsort $devs]]
}
proc netgen_lvs {lay sch top out} {
    global KIT
    lassign [run netgen -batch lvs "$lay $top" "$sch $top" $KIT/netgen/ihp-sg13g2_setup.tcl $out] rc o
    if {![file readable $out]} { error "netgen wrote no report (rc $rc):\n$o" }
    set r [slurp $out]
    set v [expr {[string match "*Circuits match uniquely.*" $r] ? "match" : "mismatch"}]
    set nd {}
    foreach {- a b} [regexp -all -inline {Number of devices: (\d+)\s*\|Number of devices: (\d+)} $r] { set nd [list $a $b] }
    return [list $v $nd]
}
proc spice_devs {f} {
    set devs {}
    foreach line [split [slurp $f] \n] {
        if {[regexp {^X\S*\s.*\s(sg13_\w+|rppd|cap_cmim|npn13G2\w*)\s} $line -> t]} { lappend devs $t }
    }
    return [lsort $devs]
}

set CDL {* tc_small, hand-written CDL for the KLayout LVS deck
.SUBCKT tc_small VDD IN OUT VSS
M1 OUT IN VSS VSS sg13_lv_nmos W=2u L=0.5u ng=1 m=1
R1 VDD OUT VSS rppd w=0.5u l=5u m=1
C1 OUT VSS cap_cmim w=6u l=6u m=1
.ENDS
}
set SCH {* tc_small, hand-written ngspice-style netlist for netgen
.subckt tc_small VDD IN OUT VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XR1 VDD OUT VSS rppd w=0.5u l=5u b=0 m=1
XC1 OUT VSS cap_cmim w=6u l=6u m=1
.ends
}
spit $B/tc_small.cdl $CDL
spit $B/tc_small_sch.spice $SCH
set T $B/tc_small
set SCRIPT $TOP/tests/cases/tc_small/mag/tc_small.tcl

# ============================================================== parameter checks (plain tclsh)
# The drawers run here with Magic's box/paint/label/port replaced by recorders: a rejected
# parameter set must raise a clear error and paint nothing.
namespace eval rec { variable log {} }
foreach c {box paint label port} { proc ::$c {args} [list lappend ::rec::log [list $c {*}\$args]] }
source $TOP/lib/matchgrid/matchgrid.tcl
proc draws {cmd params} {
    set ::rec::log {}
    set rc [catch {matchgrid::$cmd $params} msg]
    return [list $rc [regexp -all {paint} $::rec::log] $msg]
}
foreach {name cmd params pat} {
    unknown-key   nmos_draw {w 2 foo 1}         {*unknown parameter 'foo'*}
    non-number    nmos_draw {w 2u}              {*w must be a number*}
    below-l       nmos_draw {l 0.1}             {*l=0.1 is below the minimum 0.13*}
    below-w       pmos_draw {w 0.2}             {*w=0.2 is below the minimum 0.3*}
    ng-int        nmos_draw {ng 1.5}            {*ng must be an integer*}
    ng-zero       nmos_draw {ng 0}              {*ng=0 is below the minimum 1*}
    narrow-multi  nmos_draw {w 0.3 ng 2}        {*below the minimum 0.45 for ng > 1*}
    off-grid      nmos_draw {w 1.0012}          {*not on the 0.005 um grid*}
    bad-body      nmos_draw {body ring}         {*body must be one of*}
    tie-no-strip  nmos_draw {tie_source 1}      {*tie_source 1 needs body strip*}
    rppd-w        rppd_draw {w 0.4}             {*w=0.4 is below the minimum 0.5*}
    rppd-key      rppd_draw {r 1k}              {*unknown parameter 'r'*}
    rppd-nan      rppd_draw {l abc}             {*l must be a number*}
    cmim-l        cmim_draw {w 6 l 2}           {*l=2 is below the minimum 2.6*}
    cmim-odd      cmim_draw {w 6 l}             {*must be a dict*}
    cmim-tv2      cmim_draw {topvia2 yes}       {*topvia2 must be one of*}
    tap-small     tap_draw  {w 0.2}             {*w=0.2 is below the minimum 0.3*}
} {
    test devices-check-$name "$cmd rejects $params, draws nothing" -body {
        lassign [draws $cmd $params] rc npaint msg
        list $rc $npaint [string match $pat $msg]
    } -result {1 0 1}
}
test devices-check-good {valid parameter sets paint and return pin boxes} -body {
    set r {}
    foreach {cmd params keys} {
        nmos_draw {w 2 l 0.5} {bbox d g s}
        nmos_draw {w 1 l 0.13 ng 4 body strip tie_source 1} {b bbox d g s}
        pmos_draw {w 1 l 0.13 ng 3 body strip} {b bbox d g s}
        rppd_draw {w 0.5 l 5} {bbox m p}
        cmim_draw {w 6 l 6} {bbox minus plus}
    } {
        lassign [draws $cmd $params] rc npaint msg
        lappend r [expr {$rc == 0 && $npaint >= 3 && [lsort [dict keys $msg]] eq $keys}]
    }
    set r
} -result {1 1 1 1 1}
test devices-check-defaults {defaults dicts pass their own check} -body {
    list [dict get [matchgrid::nmos_check {}] type] [dict get [matchgrid::pmos_check {}] type] \
        [dict size [matchgrid::rppd_check [matchgrid::rppd_defaults]]] [dict size [matchgrid::cmim_check {}]]
} -result {n p 4 5}
foreach c {box paint label port} { rename ::$c {} }

# ============================================================== tc_small: build
test devices-tc_small-build {Magic builds tc_small.mag and tc_small.gds into MG_OUT} -body {
    lassign [magic_run $RC $SCRIPT MG_OUT $T] rc out
    list [string match *MG_BUILD_DONE* $out] [file size $T/tc_small.mag] [file size $T/tc_small.gds]
} -match glob -result {1 [1-9]* [1-9]*}

test devices-tc_small-extract-drc {fresh-session extraction: 3 devices; Magic DRC full = 0} -body {
    lassign [magic_run $RC $B/ext_drc.tcl MG_OUT $T MG_CELL tc_small] rc out
    set sp [slurp $T/tc_small.spice]
    list [spice_devs $T/tc_small.spice] \
        [regexp {\nX\S+ VDD OUT VSS rppd l=5u w=0.5u} $sp] \
        [regexp {\nX\S+ OUT VSS cap_cmim l=6u w=6u} $sp] \
        [regexp {\nX\S+ OUT IN VSS VSS sg13_lv_nmos .*w=2u l=0.5u} $sp] \
        [regexp {\.subckt tc_small VDD IN OUT VSS} $sp] \
        [magic_drc_verdict $out]
} -result {{cap_cmim rppd sg13_lv_nmos} 1 1 1 1 {0 0}}

test devices-tc_small-klayout-drc {kit KLayout DRC deck: 0 items} -body {
    klayout_drc $T/tc_small.gds tc_small $B/kdrc
} -result 0

test devices-tc_small-klayout-lvs {KLayout LVS matches the CDL, 3 devices recognised} -body {
    klayout_lvs $T/tc_small.gds $B/tc_small.cdl tc_small $B/klvs
} -result {match 3 {cap_cmim rppd sg13_lv_nmos}}

test devices-tc_small-netgen {netgen: Magic extraction matches the ngspice netlist, 3 devices each} -body {
    netgen_lvs $T/tc_small.spice $B/tc_small_sch.spice tc_small $B/netgen.out
} -result {match {3 3}}

# ---- controls: the same checks must fail when they should
test devices-ctl-lvs-wrong-l {KLayout LVS fails on a wrong rppd length in the CDL} -body {
    spit $B/bad.cdl [string map {l=5u l=6u} $CDL]
    lindex [klayout_lvs $T/tc_small.gds $B/bad.cdl tc_small $B/klvs_bad] 0
} -result mismatch
test devices-ctl-netgen-swap {netgen fails when gate and drain are swapped in the schematic} -body {
    spit $B/bad_sch.spice [string map {{XM1 OUT IN VSS VSS} {XM1 IN OUT VSS VSS}} $SCH]
    lindex [netgen_lvs $T/tc_small.spice $B/bad_sch.spice tc_small $B/netgen_bad.out] 0
} -result mismatch
test devices-ctl-no-extblock {kit tech without the EXTBlock patch: rppd missing in KLayout, LVS fails} -body {
    set K $B/kit_rc
    magic_run $KITRC $SCRIPT MG_OUT $K
    list {*}[lrange [klayout_lvs $K/tc_small.gds $B/tc_small.cdl tc_small $B/klvs_kit] 0 1]
} -result {mismatch 2}

# ============================================================== gallery of parameter sets
spit $B/gallery.tcl [string map [list @TOP@ $TOP] {
source @TOP@/lib/matchgrid/matchgrid.tcl
cd $::env(MG_OUT)
file delete -force gallery.mag gallery.gds
box values 0 0 0 0
load gallery
matchgrid::nmos_draw {x 0 y 0 w 0.3 l 0.13 ng 1 body strip tie_source 1}
matchgrid::nmos_draw {x 3 y 0 w 1 l 0.13 ng 4 body strip tie_source 1}
matchgrid::nmos_draw {x 8 y 0 w 5 l 1 ng 2 body strip tie_source 1}
matchgrid::pmos_draw {x 0 y 8 w 0.45 l 0.13 ng 2 body strip}
matchgrid::pmos_draw {x 5 y 8 w 2 l 0.5 ng 3 body strip tie_source 1}
matchgrid::rppd_draw {x 14 y 0 w 0.5 l 0.5}
matchgrid::rppd_draw {x 16 y 0 w 2 l 10}
matchgrid::cmim_draw {x 20 y 0 w 2.6 l 2.6}
matchgrid::cmim_draw {x 26 y 0 w 10 l 4 topvia2 1}
matchgrid::tap_draw {type p x 14 y -3 w 0.3 h 2}
writeall force gallery
gds write gallery.gds
puts MG_BUILD_DONE
quit -noprompt
}]
set G $B/gallery
file mkdir $G
test devices-gallery-build {gallery of parameter sets builds} -body {
    lassign [magic_run $RC $B/gallery.tcl MG_OUT $G] rc out
    list [string match *MG_BUILD_DONE* $out] [file exists $G/gallery.gds]
} -result {1 1}
test devices-gallery-extract-drc {gallery: devices by type extracted; Magic DRC full = 0} -body {
    lassign [magic_run $RC $B/ext_drc.tcl MG_OUT $G MG_CELL gallery] rc out
    set d [spice_devs $G/gallery.spice]
    set cnt {}
    foreach t {cap_cmim rppd sg13_lv_nmos sg13_lv_pmos} { lappend cnt $t [llength [lsearch -all $d $t]] }
    list $cnt [magic_drc_verdict $out]
} -result {{cap_cmim 2 rppd 2 sg13_lv_nmos 7 sg13_lv_pmos 5} {0 0}}
test devices-gallery-klayout-drc {gallery: kit KLayout DRC deck 0 items} -body {
    klayout_drc $G/gallery.gds gallery $B/kdrc_gallery
} -result 0

cleanupTests
