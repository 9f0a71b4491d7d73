# Fails early, naming what is missing: the kit under $PDK_ROOT, the tools on PATH,
# and the Python that carries the klayout module for the kit's run_drc.py/run_lvs.py.
set missing {}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
foreach f {
    libs.tech/magic/ihp-sg13g2.magicrc
    libs.tech/klayout/tech/drc/run_drc.py
    libs.tech/klayout/tech/lvs/run_lvs.py
    libs.tech/netgen/ihp-sg13g2_setup.tcl
    libs.tech/xschem/xschemrc
    libs.tech/ngspice/.spiceinit
} {
    if {![file exists [file join $kit $f]]} { lappend missing "kit file $kit/$f (is PDK_ROOT=$::env(PDK_ROOT) right?)" }
}
foreach tool {magic klayout netgen xschem ngspice python3} {
    if {[auto_execok $tool] eq ""} { lappend missing "tool '$tool' not on PATH" }
}
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $py -c "import klayout.db, yaml, pandas" 2>@1} err]} {
    lappend missing "python '$py' without klayout/yaml/pandas for the kit decks ($err)"
}
if {[llength $missing]} {
    puts stderr "matchgrid: cannot run, missing:"
    foreach m $missing { puts stderr "  - $m" }
    exit 1
}
puts "check-tools: kit $kit and magic, klayout, netgen, xschem, ngspice, $py found"
