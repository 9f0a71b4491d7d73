# flow.tcl — matchgrid's one wrapper around each sign-off tool, for any cell.
#
#   source flow/flow.tcl
#   flow::magic_build   script outdir cell        -> builds .mag + .gds with our Magic Tcl
#   flow::magic_extract outdir cell lvs|c|rc      -> extracted SPICE netlist (fresh Magic session)
#   flow::magic_drc     outdir cell               -> dict count/rules (full style, run last)
#   flow::klayout_drc   gds cell rundir           -> dict count/rules from the kit deck's .lyrdb
#   flow::klayout_lvs   gds cdl cell rundir ports -> dict verdict/devices from the kit deck's .lvsdb
#   flow::netgen_lvs    lay sch cell outfile      -> dict verdict/devices from netgen's report
#       (both fail on device sizes past the kit's tolerance and on a schematic port order
#        that is not the layout's)
#   flow::xschem_netlist sch outfile              -> ngspice-style netlist (top as .subckt)
#   flow::spice_to_cdl  spice cdl                 -> CDL netlist for the KLayout deck
#   flow::count_devices netlist ?cell?            -> dict model -> count (flattened)
#   flow::ngspice       deck rundir               -> runs one ngspice process with the kit .spiceinit
#       (a Monte Carlo deck must load _mismatch sections only: flow::mc_deck_problem)
#
# Every proc reads the tool's own verdict and raises a Tcl error ("FLOW: ...") when a
# tool did not run, a result file is missing or empty, or a netlist has no devices.
# Verdict procs return a dict with key `pass` (0/1) and `reason`; they never trust an
# exit code alone.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable log_all 1
}

proc flow::fail {msg} { return -code error "FLOW: $msg" }

proc flow::env_setup {} {
    # The kit's .spiceinit selects OSDI models by $PDK; the shell default is sky130A.
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set k [kit]
    if {![file isdirectory $k]} { fail "kit not found at $k (set PDK_ROOT)" }
    if {![info exists ::env(PYTHON_EXE)]} { set ::env(PYTHON_EXE) python3 }
}

proc flow::kit {} { return [file join $::env(PDK_ROOT) ihp-sg13g2] }
proc flow::root {} { variable root; return $root }
proc flow::build {args} { return [file join [root] build {*}$args] }

# Run a command, capture stdout+stderr to a log; return {rc output}. Never raises.
proc flow::run {logfile args} {
    file mkdir [file dirname $logfile]
    set rc [catch {exec {*}$args >& $logfile} err opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set rc [lindex $ec 2] }
            CHILDKILLED { set rc [expr {128 + 1}] ; set ::flow::killed [lindex $ec 2] }
            NONE        { set rc 0 }
            default     { set rc 127 }
        }
    }
    set out ""
    if {[file exists $logfile]} { set fh [open $logfile]; set out [read $fh]; close $fh }
    if {$rc == 127 && $out eq ""} { set out $err }
    return [list $rc $out]
}

proc flow::slurp {f} {
    if {![file exists $f]} { fail "missing result file $f" }
    set fh [open $f]; set s [read $fh]; close $fh
    return $s
}
proc flow::spit {f s} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $s; close $fh }

# ---------------------------------------------------------------- Magic
# Magic always runs with the patched copy of the kit's tech that flow/magic_tech.tcl
# writes to build/tech/magic/ (npn13G2 emitter contact, EXTBlock over rppd, ...). It
# is (re)made here when missing or older than the patch; a patch that no longer
# applies stops the flow. MG_MAGICRC overrides (the tests use the kit's own rc to
# plant an "rppd without marker" fault).
proc flow::magicrc {} {
    if {[info exists ::env(MG_MAGICRC)] && $::env(MG_MAGICRC) ne ""} {
        # Magic given a missing rc file silently loads its default tech: never let it
        if {![file isfile $::env(MG_MAGICRC)]} { fail "MG_MAGICRC '$::env(MG_MAGICRC)' is not a file" }
        return $::env(MG_MAGICRC)
    }
    set p [build tech magic ihp-sg13g2.magicrc]
    set stamp [build tech magic PATCHED]
    set newest 0
    foreach f [list [file join [root] flow magic_tech.tcl] [file join [root] flow magic_tech_patch.tcl]] {
        if {[file exists $f]} { set newest [expr {max($newest, [file mtime $f])}] }
    }
    if {![file exists $p] || ![file exists $stamp] || [file mtime $stamp] < $newest} {
        lassign [run [build tech magic_tech.log] [info nameofexecutable] \
                     [file join [root] flow magic_tech.tcl]] rc out
        if {$rc != 0 || ![file exists $p]} { fail "patched Magic tech could not be made: $out" }
    }
    return $p
}

proc flow::magic {script logfile {envs {}}} {
    set saved {}
    foreach {k v} $envs {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set r [run $logfile magic -dnull -noconsole -rcfile [magicrc] $script]
    foreach {k v} $envs {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }
    return $r
}

# Build a cell from a Magic Tcl layout script. The script reads MG_OUT (output
# directory) and MG_ROOT (repository root) and must write $MG_OUT/<cell>.mag and .gds.
proc flow::magic_build {script outdir cell {envs {}}} {
    if {$cell eq ""} { fail "magic_build: no cell name given" }
    if {![file exists $script]} { fail "magic_build: layout script $script not found" }
    file mkdir $outdir
    foreach ext {mag gds} { file delete -force [file join $outdir $cell.$ext] }
    lassign [magic $script [file join $outdir magic_build.log] \
                 [list MG_OUT [file normalize $outdir] MG_ROOT [root] {*}$envs]] rc out
    foreach ext {mag gds} {
        set f [file join $outdir $cell.$ext]
        if {![file exists $f] || [file size $f] == 0} {
            fail "magic_build: $cell.$ext not written by $script (rc $rc; see $outdir/magic_build.log)"
        }
    }
    return [file join $outdir $cell.gds]
}

# Edit a built cell in place (load from disk, run Magic commands, write .mag and
# GDS again). Used by the tests to plant faults in a layout that signed off.
proc flow::magic_edit {outdir cell cmds} {
    set outdir [file normalize $outdir]
    if {![file exists [file join $outdir $cell.mag]]} { fail "magic_edit: $outdir/$cell.mag missing" }
    set s "drc off\ncrashbackups stop\nbox values 0 0 0 0\naddpath $outdir\ncd $outdir\nload $cell\n"
    append s "select top cell\nedit\n$cmds\nselect top cell\nwriteall force $cell\ngds write $cell.gds\nquit -noprompt\n"
    spit [file join $outdir magic_edit.tcl] $s
    lassign [magic [file join $outdir magic_edit.tcl] [file join $outdir magic_edit.log]] rc out
    if {[regexp -line {^Error.*} $out e]} { fail "magic_edit: $e" }
    return [file join $outdir $cell.gds]
}

# Extraction in a fresh session (Magic extracts rppd only from a cell loaded from disk).
#   lvs: ext2spice lvs;  c: with parasitic C;  rc: extresist R network plus C.
proc flow::magic_extract {outdir cell mode} {
    set outdir [file normalize $outdir]
    if {![file exists [file join $outdir $cell.mag]]} { fail "magic_extract: $outdir/$cell.mag missing" }
    set edir [file join $outdir ext_$mode]
    file delete -force $edir; file mkdir $edir
    set spice [file join $outdir ${cell}_$mode.spice]
    file delete -force $spice
    set s "drc off\ncrashbackups stop\naddpath $outdir\ncd $edir\nload $cell\nselect top cell\n"
    switch -- $mode {
        lvs { append s "extract all\next2spice lvs\n" }
        c   { append s "extract all\next2spice subcircuit top on\next2spice cthresh 0\next2spice rthresh 0\n" }
        rc  { append s "extract do resistance\nextract all\nextresist tolerance 10\nextresist all\n"
              append s "ext2spice subcircuit top on\next2spice extresist on\next2spice cthresh 0\next2spice rthresh 0\n" }
        default { fail "magic_extract: mode must be lvs, c or rc (got $mode)" }
    }
    append s "ext2spice -o $spice\nquit -noprompt\n"
    spit [file join $edir extract.tcl] $s
    lassign [magic [file join $edir extract.tcl] [file join $edir extract.log]] rc out
    if {![file exists $spice] || [file size $spice] == 0} {
        fail "magic_extract: no netlist written for $cell ($mode); see $edir/extract.log"
    }
    # ngspice does not take Magic's inline " **FLOATING" marks: drop them.
    set txt [slurp $spice]
    if {[regsub -all {[ \t]+\*\*FLOATING} $txt {} txt]} { spit $spice $txt }
    if {$mode ne "lvs"} {
        split_body_caps $spice [file join $outdir $cell.ext]
        # The kit's VBIC npn13G2 scales with Nx only: carry the drawn emitter area
        # (Magic's we x le) into the simulated device as Nx = we*le / (70n*900n).
        if {[llength [info commands ::matchgrid::npn_area_scale]] == 0} {
            uplevel #0 [list source [file join [root] lib matchgrid npn.tcl]]
        }
        ::matchgrid::npn_area_scale $spice $spice
    }
    if {[dict size [count_devices $spice $cell]] == 0} {
        fail "magic_extract: extracted netlist of $cell ($mode) has no devices: $spice"
    }
    return $spice
}

# Magic gives an rppd's body (the poly between its contacts) a node of its own that
# carries only capacitance: a floating node, singular at DC. Each capacitor on such
# a body node is split in halves onto the resistor's two terminals (the body is
# the distributed resistor between them). Body nodes come from the .ext
# ("device rsubckt <model> ... <sub> <body> ... <p> ... <m> ...").
proc flow::split_body_caps {spice ext} {
    if {![file exists $ext]} return
    set ends {}
    foreach l [split [slurp $ext] \n] {
        if {[regexp {^device rsubckt \S+ .*?"([^"]+)" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"} $l -> sub body p m]} {
            dict set ends $body [list $p $m]
        }
    }
    if {![dict size $ends]} return
    set out {}; set n 0
    foreach l [split [slurp $spice] \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[string match -nocase c* [lindex $t 0]] && [llength $t] == 4} {
            lassign $t name a b v
            foreach {x y} [list $a $b $b $a] {
                if {[dict exists $ends $x] && ![dict exists $ends $y]} {
                    lassign [dict get $ends $x] p m
                    set h "([string map {f e-15} $v])/2"
                    if {[string is double -strict [string map {f e-15} $v]]} {
                        set h [format %.6g [expr {[string map {f e-15} $v]/2.0}]]
                    }
                    set l "${name}a $y $p $h\n${name}b $y $m $h"
                    incr n
                    break
                }
            }
        }
        lappend out $l
    }
    if {$n} { spit $spice [join $out \n] }
    return $n
}

# Magic DRC, full style, in its own session after extraction and GDS. Counts the
# error boxes from `drc listall why` (count total and listall can disagree).
proc flow::magic_drc {outdir cell} {
    set outdir [file normalize $outdir]
    set res [file join $outdir magic_drc.txt]
    file delete -force $res
    set s "crashbackups stop\naddpath $outdir\nload $cell\ndrc style drc(full)\ndrc on\n"
    append s "select top cell\ndrc check\ndrc catchup\n"
    append s "set n 0\nset fh \[open $res w\]\n"
    append s "foreach \{why boxes\} \[drc listall why\] \{ incr n \[llength \$boxes\]; puts \$fh \"rule \[llength \$boxes\] \$why\" \}\n"
    append s "puts \$fh \"count \$n\"\nclose \$fh\nquit -noprompt\n"
    spit [file join $outdir magic_drc.tcl] $s
    lassign [magic [file join $outdir magic_drc.tcl] [file join $outdir magic_drc.log]] rc out
    set txt [slurp $res]
    if {![regexp -line {^count (\d+)$} $txt -> n]} { fail "magic_drc: no count in $res" }
    set rules {}
    foreach line [split $txt \n] {
        if {[regexp {^rule (\d+) (.*)$} $line -> k why]} { lappend rules $why $k }
    }
    return [dict create pass [expr {$n == 0}] count $n rules $rules \
                reason [expr {$n == 0 ? "clean" : "$n Magic DRC errors"}]]
}

# ---------------------------------------------------------------- KLayout (kit decks)
proc flow::klayout_script {kind} {
    return [file join [kit] libs.tech klayout tech $kind run_$kind.py]
}

# Kit DRC deck, full rule set, no density at cell level. A crash (signal) is retried
# once; a violation never. Verdict from the .lyrdb: the number of <item> entries.
proc flow::klayout_drc {gds cell rundir args} {
    if {![file exists $gds]} { fail "klayout_drc: GDS $gds missing" }
    set rundir [file normalize $rundir]
    for {set try 1} {$try <= 2} {incr try} {
        file delete -force $rundir; file mkdir $rundir
        lassign [run [file join $rundir drc.log] $::env(PYTHON_EXE) [klayout_script drc] \
                     --path=[file normalize $gds] --topcell=$cell --run_dir=$rundir --no_density {*}$args] rc out
        set dbs [glob -nocomplain -directory $rundir *.lyrdb]
        set crashed [expr {$rc > 128 || [regexp -nocase {segmentation fault|core dumped|signal} $out]}]
        if {[llength $dbs] || (!$crashed && $rc == 0)} break
        puts "klayout_drc: run crashed (rc $rc), retrying once"
    }
    if {![llength $dbs]} { fail "klayout_drc: no .lyrdb written for $cell (rc $rc); see $rundir/drc.log" }
    set n 0; set rules {}
    foreach db $dbs {
        set x [slurp $db]
        if {![string match *<report-database>* $x]} { fail "klayout_drc: $db is not a report database" }
        foreach item [lrange [split [string map {<item> \x01} $x] \x01] 1 end] {
            set cat ?
            regexp {<category>'?([^<']*)'?</category>} $item -> cat
            incr n; dict incr rules $cat
        }
    }
    if {$n == 0 && $rc != 0} { fail "klayout_drc: exit $rc with an empty report; see $rundir/drc.log" }
    return [dict create pass [expr {$n == 0}] count $n rules $rules \
                reason [expr {$n == 0 ? "clean" : "$n violations: $rules"}]]
}

# Kit LVS deck against a CDL netlist. It exits 0 on a mismatch: the verdict is read
# from the .lvsdb (flow/lvsdb_report.py) and its Status line, device counts by type
# must agree and be non-zero on both sides. A GDS has no port order, so `ports` gives the
# layout's (its Magic port numbering, as in its extracted netlist: flow::layout_ports): each
# port must be a pin of the layout and the schematic's subcircuit must list them in that order.
proc flow::klayout_lvs {gds cdl cell rundir ports args} {
    if {![llength $ports]} { fail "klayout_lvs: the layout's port order of $cell was not given" }
    if {![file exists $gds]} { fail "klayout_lvs: GDS $gds missing" }
    if {![file exists $cdl]} { fail "klayout_lvs: CDL $cdl missing" }
    if {[dict size [count_devices $cdl $cell]] == 0} { fail "klayout_lvs: schematic CDL $cdl has no devices in $cell" }
    set rundir [file normalize $rundir]
    for {set try 1} {$try <= 2} {incr try} {
        file delete -force $rundir; file mkdir $rundir
        lassign [run [file join $rundir lvs.log] $::env(PYTHON_EXE) [klayout_script lvs] \
                     --layout=[file normalize $gds] --netlist=[file normalize $cdl] --topcell=$cell \
                     --run_dir=$rundir {*}$args] rc out
        set db [glob -nocomplain -directory $rundir *.lvsdb]
        set crashed [expr {$rc > 128 || [regexp -nocase {segmentation fault|core dumped} $out]}]
        if {!$crashed || [llength $db]} break
        puts "klayout_lvs: run crashed (rc $rc), retrying once"
    }
    if {![llength $db]} { fail "klayout_lvs: no .lvsdb written for $cell (rc $rc); see $rundir/lvs.log" }
    set status ""
    regexp {\|\s*Status\s*\|\s*(\S+)} $out -> status
    lassign [run [file join $rundir lvsdb_report.txt.log] $::env(PYTHON_EXE) \
                 [file join [root] flow lvsdb_report.py] [lindex $db 0] $cell] rrc rep
    spit [file join $rundir lvsdb_report.txt] $rep
    if {![regexp -line {^verdict (\S+)} $rep -> verdict]} { fail "klayout_lvs: could not read $db ($rep)" }
    set lay {}; set sch {}; set msgs {}; set pins {layout {} schematic {}}
    foreach line [split $rep \n] {
        if {[regexp {^pins (layout|schematic)(.*)$} $line -> side names]} {
            dict set pins $side [string trim $names]
        } elseif {[regexp {^devices (layout|schematic) (\S+) (\d+)} $line -> side cls k]} {
            if {$cls eq "none"} continue
            dict incr [expr {$side eq "layout" ? "lay" : "sch"}] [string tolower $cls] $k
        } elseif {[regexp {^message E (.*)} $line -> m]} { lappend msgs $m }
    }
    set why {}
    if {$verdict ne "MATCH"} { lappend why "lvsdb says $verdict" }
    if {$status ne "PASS"} { lappend why "deck status '$status'" }
    if {[dict size $lay] == 0} { lappend why "no devices extracted from layout" }
    if {[dict size $sch] == 0} { lappend why "no devices in schematic" }
    set cmp [compare_counts $lay $sch]
    if {$cmp ne ""} { lappend why "device counts differ: $cmp" }
    # (the deck makes a pin of every labelled net; the ports must be among them)
    set missing [lmap p $ports { expr {$p in [dict get $pins layout] ? [continue] : $p} }]
    if {[llength $missing]} { lappend why "ports not found as layout pins: $missing" }
    set po [port_order_problem $ports [dict get $pins schematic]]
    if {$po ne ""} { lappend why $po }
    set pass [expr {[llength $why] == 0}]
    if {!$pass && [llength $msgs]} { lappend why "first errors: [lrange $msgs 0 2]" }
    return [dict create pass $pass verdict $verdict status $status layout $lay schematic $sch \
                reason [expr {$pass ? "match, [devsum $lay]" : [join $why {; }]}]]
}

# "type a/b" differences between two device-count dicts, "" when equal.
proc flow::compare_counts {a b} {
    set d {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $k] ? [dict get $a $k] : 0}]
        set y [expr {[dict exists $b $k] ? [dict get $b $k] : 0}]
        if {$x != $y} { lappend d "$k layout $x schematic $y" }
    }
    return [join $d {, }]
}
proc flow::devsum {d} {
    set s {}
    dict for {k v} $d { lappend s "$v $k" }
    return [join $s {, }]
}

# ---------------------------------------------------------------- netgen
proc flow::netgen_lvs {lay sch cell outfile} {
    foreach f [list $lay $sch] { if {![file exists $f]} { fail "netgen_lvs: netlist $f missing" } }
    set cl [count_devices $lay $cell]; set cs [count_devices $sch $cell]
    if {[dict size $cl] == 0} { fail "netgen_lvs: layout netlist $lay has no devices in $cell" }
    if {[dict size $cs] == 0} { fail "netgen_lvs: schematic netlist $sch has no devices in $cell" }
    file delete -force $outfile
    set setup [file join [kit] libs.tech netgen ihp-sg13g2_setup.tcl]
    lassign [run $outfile.log netgen -batch lvs "$lay $cell" "$sch $cell" $setup $outfile] rc out
    if {![file exists $outfile]} { fail "netgen_lvs: netgen wrote no report (rc $rc); see $outfile.log" }
    set rep [slurp $outfile]
    set why {}
    if {[regexp {Not checked|could not be read|No such file} "$rep$out"]} { lappend why "netgen did not compare ('Not checked')" }
    # The final verdict is the last "Netlists match" / "Netlists do not match" / "Circuits match" line.
    set final ""
    foreach line [split $out \n] {
        if {[regexp {^(Netlists|Circuits) (match uniquely|do not match|match with)} $line]} { set final $line }
    }
    if {![regexp {match uniquely} $final] || [regexp {do not match|failed pin matching} "$out$rep"]} {
        if {[regexp {failed pin matching} "$out$rep"]} { set final "top level cell failed pin matching" }
        lappend why "netgen: [expr {$final eq "" ? "no verdict line" : $final}]"
    }
    # Device sizes: netgen judges W/L (the kit setup's tolerances) but still says "match";
    # its "Property errors were found" is a failure here, with the first offending devices.
    if {[regexp {Property errors were found|match[^\n]*with property errors} "$out$rep"]} {
        lappend why "netgen: property (size) errors: [property_errors $rep]"
    }
    set cmp [compare_counts [lower_keys $cl] [lower_keys $cs]]
    if {$cmp ne ""} { lappend why "device counts differ: $cmp" }
    set po [port_order_problem [subckt_ports $lay $cell] [subckt_ports $sch $cell]]
    if {$po ne ""} { lappend why $po }
    set pass [expr {[llength $why] == 0}]
    return [dict create pass $pass layout $cl schematic $cs \
                reason [expr {$pass ? "match, [devsum $cl]" : [join $why {; }]}]]
}
# The device pairs netgen lists under "... with property errors." (up to 3), one string.
proc flow::property_errors {rep} {
    set items {}; set on 0
    foreach line [split $rep \n] {
        if {[regexp {with property errors} $line]} { set on 1; continue }
        if {!$on} continue
        if {[string trim $line] eq "" || [regexp {^(Subcircuit|Circuit|Final|Netlists|Cell)} $line]} { set on 0; continue }
        if {[regexp {^(\S+) vs\. (\S+):$} $line -> a b]} { lappend items "$a/[string trimright $b :]"; continue }
        if {[llength $items]} { lset items end "[lindex $items end] [string trim $line]" }
    }
    if {![llength $items]} { return "(see report)" }
    set more [expr {[llength $items] > 3 ? " (+[expr {[llength $items]-3}] more)" : ""}]
    return "[join [lrange $items 0 2] {; }]$more"
}
# "" when the schematic's subcircuit lists the layout's ports in the same order, else the
# failure: a parent or bench that connects the cell by position would wire it wrongly.
proc flow::port_order_problem {layports schports} {
    if {$layports eq $schports} { return "" }
    if {[lsort $layports] eq [lsort $schports]} {
        return "port order differs: layout ($layports), schematic ($schports)"
    }
    return "ports differ: layout ($layports), schematic ($schports)"
}
proc flow::lower_keys {d} { set r {}; dict for {k v} $d { dict incr r [string tolower $k] $v }; return $r }

# ---------------------------------------------------------------- netlists
# Joined logical lines of a SPICE file (continuations folded, comments dropped).
proc flow::spice_lines {file} {
    set lines {}
    foreach l [split [slurp $file] \n] {
        set l [string trimright $l "\r"]
        # inline comments: Magic's " **FLOATING", SPICE's " $ ..." and " ; ..."
        regsub {\s+(\*\*|\$|;).*$} $l {} l
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } elseif {[string match {\**} [string trimleft $l]] || [string trim $l] eq ""} {
            continue
        } else { lappend lines $l }
    }
    return $lines
}
# Ports of the .subckt cell in a netlist file (error when there is none).
proc flow::subckt_ports {file cell} {
    foreach l [spice_lines $file] {
        set t [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [string equal -nocase [lindex $t 1] $cell]} {
            return [lrange $t 2 end]
        }
    }
    error "no .subckt $cell in $file"
}
# The layout's port order of a cell drawn in Magic: the .subckt line of its extracted LVS
# netlist (<cell>_lvs.spice, written by flow::magic_extract beside the GDS), which follows
# the layout's port numbering.
proc flow::layout_ports {gds cell} {
    set sp [file join [file dirname $gds] ${cell}_lvs.spice]
    if {![file exists $sp]} { fail "layout_ports: no extracted netlist $sp beside [file tail $gds]" }
    return [subckt_ports $sp $cell]
}
# The nets of an instance connected by port name: netmap maps each port name to its net, and the
# nets come in the order of ports (a subcircuit's own, flow::subckt_ports); a port that netmap
# does not name is an error.
proc flow::port_nets {ports netmap} {
    lmap p $ports {
        if {![dict exists $netmap $p]} { error "unknown port $p" }
        dict get $netmap $p
    }
}

# The model of a device line: X lines name it as the last token before the first
# param=value; M/Q/R/C lines likewise (CDL), else by letter.
proc flow::device_model {toks} {
    set name [lindex $toks 0]
    set pos {}
    foreach t [lrange $toks 1 end] { if {[string first = $t] >= 0} break; lappend pos $t }
    set letter [string tolower [string index $name 0]]
    switch -- $letter {
        x - m - q { return [lindex $pos end] }
        r - c {
            if {[llength $pos] >= 3 && ![string is double -strict [lindex $pos end]]
                && ![regexp {^[0-9.]+[a-zA-Z]*$} [lindex $pos end]]} { return [lindex $pos end] }
            return [expr {$letter eq "r" ? "resistor" : "capacitor"}]
        }
        default { return "" }
    }
}

# Device counts by model, flattened through subcircuit calls, for cell (or the
# whole file when no .subckt of that name exists). Parasitic R/C count as
# "resistor"/"capacitor" and are left out of device counts.
proc flow::count_devices {file {cell ""}} {
    set subs {}; set cur ""; set topbody {}
    foreach l [spice_lines $file] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} { set cur [string tolower [lindex $toks 1]]; dict set subs $cur {}; continue }
        if {$k eq ".ends"} { set cur ""; continue }
        if {[string match .* $k]} continue
        if {$cur eq ""} { lappend topbody $toks } else { dict lappend subs $cur $toks }
    }
    set c [string tolower $cell]
    set body [expr {$c ne "" && [dict exists $subs $c] ? [dict get $subs $c] : $topbody}]
    set counts {}
    count_walk $subs $body 1 counts 0
    return $counts
}
proc flow::count_walk {subs body mult countsVar depth} {
    upvar $countsVar counts
    if {$depth > 50} { fail "count_devices: recursion too deep" }
    foreach toks $body {
        set m [device_model $toks]
        if {$m eq "" || $m in {resistor capacitor}} continue
        set mm 1
        foreach t $toks { if {[regexp -nocase {^m=(\d+)$} $t -> v]} { set mm $v } }
        if {[dict exists $subs [string tolower $m]]} {
            count_walk $subs [dict get $subs [string tolower $m]] [expr {$mult*$mm}] counts [expr {$depth+1}]
        } else {
            dict incr counts $m [expr {$mult*$mm}]
        }
    }
}

# xschem netlist of a schematic, top level written as a .subckt with its pins.
# xschem exits 10 even on success: the file is checked instead.
proc flow::xschem_netlist {sch outfile} {
    if {![file exists $sch]} { fail "xschem_netlist: schematic $sch not found" }
    if {![string match "v \{xschem version=*" [string range [slurp $sch] 0 40]]} {
        fail "xschem_netlist: $sch did not netlist: not an xschem schematic (no xschem version header)"
    }
    set outfile [file normalize $outfile]
    set dir [file dirname $outfile]; file mkdir $dir
    file delete -force $outfile
    set rc [file join [kit] libs.tech xschem xschemrc]
    lassign [run $outfile.log xschem -n -s -q -x --rcfile $rc --tcl {set top_is_subckt 1} \
                 -o $dir -N [file tail $outfile] [file normalize $sch]] xrc out
    if {![file exists $outfile] || [file size $outfile] == 0} {
        fail "xschem_netlist: $sch did not netlist (xschem rc $xrc); see $outfile.log"
    }
    if {[regexp -nocase {IS MISSING|^\s*\*\*\s*error} [slurp $outfile]]} {
        fail "xschem_netlist: netlist of $sch reports a missing symbol/subcircuit (see $outfile)"
    }
    if {[regexp -nocase {error|unknown symbol|missing|not found} $out] && ![regexp -nocase {\.subckt} [slurp $outfile]]} {
        fail "xschem_netlist: errors netlisting $sch; see $outfile.log"
    }
    set cell [file rootname [file tail $sch]]
    if {[dict size [count_devices $outfile $cell]] == 0} {
        fail "xschem_netlist: $sch did not netlist to any device (see $outfile)"
    }
    return $outfile
}

# ngspice-style netlist (X instances of the kit's subcircuit models) to the CDL the
# KLayout deck reads: M for MOS, R (3 terminals) for rppd/rsil/rhigh, C for
# cap_cmim, Q for npn13G2 (Nx kept; xschem's lvs netlist would write it as m=).
proc flow::spice_to_cdl {spice cdl} {
    set out "* CDL written by flow::spice_to_cdl from [file tail $spice]\n"
    foreach l [spice_lines $spice] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $toks 0]]
        if {[string match .* $k]} {
            if {$k in {.subckt .ends .end .global}} { append out "[string toupper $k] [join [lrange $toks 1 end]]\n" }
            continue
        }
        set model [device_model $toks]
        set nodes {}; set params {}
        foreach t [lrange $toks 1 end] {
            if {[string first = $t] >= 0} { lappend params $t } else { lappend nodes $t }
        }
        set nodes [lrange $nodes 0 end-1]
        set name [string range [lindex $toks 0] 1 end]
        set p [pdict $params]
        switch -glob -- [string tolower $model] {
            sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
                set s "M$name [join $nodes] $model W=[pget $p w] L=[pget $p l]"
                if {[pget $p m 1] != 1} { append s " m=[pget $p m]" }
            }
            rppd - rsil - rhigh {
                set s "R$name [join $nodes] $model w=[pget $p w] l=[pget $p l]"
                if {[pget $p m 1] != 1} { append s " m=[pget $p m]" }
            }
            cap_cmim {
                set s "C$name [join [lrange $nodes 0 1]] $model w=[pget $p w] l=[pget $p l]"
                if {[pget $p m 1] != 1} { append s " m=[pget $p m]" }
            }
            npn13g2* {
                set s "Q$name [join $nodes] $model we=[pget $p we 70n] le=[pget $p le 900n] Nx=[pget $p nx 1]"
                if {[pget $p m 1] != 1} { append s " m=[pget $p m]" }
            }
            default {
                if {$k eq "x"} { set s "X[string range $l 1 end]" } else { set s $l }
                if {[string index $k 0] eq "x"} { set s $l }
            }
        }
        append out "$s\n"
    }
    spit $cdl $out
    return $cdl
}
proc flow::pdict {params} {
    set d {}
    foreach t $params { set i [string first = $t]; dict set d [string tolower [string range $t 0 $i-1]] [string range $t $i+1 end] }
    return $d
}
proc flow::pget {d k {def ""}} {
    if {[dict exists $d $k]} {
        set v [string trim [dict get $d $k] "'\""]
        return $v
    }
    if {$def eq ""} { fail "spice_to_cdl: parameter $k missing" }
    return $def
}

# ---------------------------------------------------------------- ngspice
# One ngspice process per deck, in rundir with the kit's .spiceinit (plus num_threads=1) beside it.
# The deck must end its .control with `quit`; ngspice -b returns 1 otherwise. A Monte Carlo deck
# (`setseed`) on a library section that is not a _mismatch one is refused before ngspice runs
# (flow::mc_deck_problem).
# Fails on a non-zero exit, on a fatal/abort/missing-model message anywhere in the output, on a
# line starting with "error", on "no such vector" and on "vector ... is not available" (a print or
# let of a vector the run did not make). `extra`: a further regexp a caller counts
# as an error when a line matches it (e.g. {failed}; gmin-stepping warnings contain "failed").
proc flow::ngspice {deck rundir {extra ""}} {
    if {![file exists $deck]} { fail "ngspice: deck $deck not found" }
    set why [mc_deck_problem [slurp $deck]]
    if {$why ne ""} { fail "ngspice: $deck: $why" }
    file mkdir $rundir
    # the kit's .spiceinit plus one thread per ngspice: the OSDI models otherwise start a thread
    # per core in every process, and benches that run side by side slow each other down
    set fh [open [file join [kit] libs.tech ngspice .spiceinit]]; set init [read $fh]; close $fh
    set fh [open [file join $rundir .spiceinit] w]; puts $fh "$init\nset num_threads=1"; close $fh
    set d [file normalize $deck]
    set here [pwd]
    cd $rundir
    lassign [run [file join [file normalize $rundir] [file rootname [file tail $deck]].log] ngspice -b $d] rc out
    cd $here
    if {$rc != 0} { fail "ngspice: $deck exited $rc; see $rundir/[file rootname [file tail $deck]].log" }
    if {[regexp -nocase {no simulations run|fatal|aborted|could not find|unknown subckt} $out]} {
        fail "ngspice: $deck reported an error; see $rundir/[file rootname [file tail $deck]].log"
    }
    foreach l [split $out \n] {
        if {[regexp -nocase {^\s*error|no such vector|vector \S+ is not available} $l] || ($extra ne "" && [regexp -nocase $extra $l])} {
            fail "ngspice: $deck: '$l'; see $rundir/[file rootname [file tail $deck]].log"
        }
    }
    return $out
}

# A Monte Carlo deck (one with a `setseed` line: flow::mc_control, the spec decks) must load
# the kit's _mismatch sections and nothing else: a corner's plain section (mos_tt, res_typ,
# cap_typ, hbt_typ) gives every instance the same parameters, so every run would simulate the
# same circuit and the spread would come out as zero. "" when the deck is fine (or no Monte
# Carlo deck), else the reason.
proc flow::mc_deck_problem {text} {
    if {![regexp -line -nocase {^\s*setseed\M} $text]} { return "" }
    set secs [regexp -all -inline -line -nocase {^\s*\.lib\s+\S+\s+(\S+)} $text]
    if {![llength $secs]} { return "a Monte Carlo deck that loads no library section (.lib FILE SECTION_mismatch)" }
    foreach {- s} $secs {
        if {![string match -nocase *_mismatch $s]} {
            return "a Monte Carlo deck that loads the plain section $s: it draws no mismatch (the kit's section is ${s}_mismatch)"
        }
    }
    return ""
}

# Seeded Monte Carlo wrapper: writes a .control that sets the seed, resets, loops
# `runs` times (re-drawing mismatch on each reset) and runs `body` (ngspice commands
# that measure and `echo`/write values); prints seed and run count.
proc flow::mc_control {seed runs body} {
    set c ".control\nsetseed $seed\nreset\necho \"MC seed $seed runs $runs\"\nlet mc_k = 0\n"
    append c "repeat $runs\n  let mc_k = mc_k + 1\n  echo \"MC run \$&mc_k of $runs (seed $seed)\"\n"
    append c $body
    append c "\n  reset\nend\necho \"MC done: $runs runs, seed $seed\"\nquit\n.endc\n"
    return $c
}

flow::env_setup
