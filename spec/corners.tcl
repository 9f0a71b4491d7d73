# matchgrid corner set: THE corner set every datasheet reads (issue 3, docs/spec.md).
# Plain data. Read it with:   source spec/corners.tcl ; set c [matchgrid::corners::get]
# or one set:                 matchgrid::corners::set_of ci
# Library section names are those of the kit's cornerMOSlv.lib / cornerMOShv.lib /
# cornerHBT.lib / cornerRES.lib / cornerCAP.lib (add "_mismatch" for Monte Carlo).
namespace eval matchgrid::corners {
    variable data {
        mos   {tt ss ff sf fs}
        hbt   {typ bcs wcs}
        res   {typ bcs wcs}
        cap   {typ bcs wcs}
        temp  {-40 27 85}
        supply {
            vddl {nom 1.2 tol_pct 10 low 1.08 high 1.32 devices {sg13_lv_nmos sg13_lv_pmos} use "MOS logic, latches, clocks, S/H switch drive"}
            vddh {nom 1.5 tol_pct 5  low 1.425 high 1.575 devices {npn13G2 rppd} use "HBT preamps, ladder, bias"}
        }
        limits {
            npn_vce_max 1.5
            lv_vgs_max 1.65
            hv_vgs_max 3.3
        }
        sets {
            nominal {mos tt hbt typ res typ cap typ temp 27 vddl nom vddh nom}
            ci {
                {mos tt hbt typ res typ cap typ temp 27  vddl nom  vddh nom}
                {mos ss hbt wcs res wcs cap wcs temp 85  vddl low  vddh low}
                {mos ff hbt bcs res bcs cap bcs temp -40 vddl high vddh high}
            }
            speed_worst {mos ss hbt wcs res wcs cap wcs temp 85 vddl low vddh low}
            vce_worst   {mos ff hbt bcs res bcs cap bcs temp -40 vddl high vddh high}
            full   {mos {tt ss ff sf fs} hbt {typ bcs wcs} res {typ bcs wcs} cap {typ bcs wcs} temp {-40 27 85} vddl {low nom high} vddh {low nom high}}
        }
    }
    # the whole dict
    proc get {} { variable data; return $data }
    # one field, e.g. [field supply vddh high]
    proc field {args} { variable data; return [dict get $data {*}$args] }
    # a named set as a list of corner dicts, supply names resolved to volts:
    # each element: mos hbt res cap temp vddl vddh (volts) tag
    proc set_of {name} {
        variable data
        set s [dict get $data sets $name]
        if {$name eq "full"} {
            set out {}
            foreach m [dict get $s mos] { foreach h [dict get $s hbt] { foreach r [dict get $s res] {
            foreach t [dict get $s temp] { foreach vl [dict get $s vddl] { foreach vh [dict get $s vddh] {
                lappend out [resolve [dict create mos $m hbt $h res $r cap $r temp $t vddl $vl vddh $vh]]
            }}}}}}
            return $out
        }
        if {[dict exists $s mos]} { return [list [resolve $s]] }
        return [lmap c $s {resolve $c}]
    }
    proc resolve {c} {
        variable data
        foreach dom {vddl vddh} {
            set k [dict get $c $dom]
            dict set c ${dom}_name $k
            dict set c $dom [dict get $data supply $dom $k]
        }
        dict set c tag "[dict get $c mos]_[dict get $c hbt]_[dict get $c res]_T[dict get $c temp]_L[dict get $c vddl_name]_H[dict get $c vddh_name]"
        return $c
    }
}
