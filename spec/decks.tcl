# Which decks `make spec` runs, and on which corners. A corner entry is either the name of a
# set in corners.tcl (nominal, ci, speed_worst, vce_worst, ...) or a dict of fields to sweep
# (mos hbt res cap temp vddl vddh; lists allowed; vddl/vddh by name low/nom/high);
# unnamed fields take the nominal value.
set ::spec_decks {
    hbt_dc   {{hbt {typ bcs wcs} temp {-40 27 85}}}
    hbt_mc   {nominal}
    mos_mc   {nominal}
    rppd     {{res {typ bcs wcs} temp {-40 27 85}}}
    tgate    {nominal speed_worst}
    latch    {{mos {tt ss ff sf fs} temp {-40 27 85} vddl {low nom high}}}
    preamp   {nominal speed_worst vce_worst {hbt {typ bcs wcs} res {typ bcs wcs} temp {-40 85} vddh high}}
}
proc deck_corners {s} {
    if {[llength $s] == 1} { return [matchgrid::corners::set_of $s] }
    set nom [lindex [matchgrid::corners::set_of nominal] 0]
    set combos [list {}]
    foreach k {mos hbt res cap temp vddl vddh} {
        set vals [expr {[dict exists $s $k] ? [dict get $s $k] : [list [dict get $nom [expr {$k in {vddl vddh} ? "${k}_name" : $k}]]]}]
        set new {}
        foreach c $combos { foreach v $vals { lappend new [dict replace $c $k $v] } }
        set combos $new
    }
    return [lmap c $combos {matchgrid::corners::resolve $c}]
}
