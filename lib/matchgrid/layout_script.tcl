# layout_script.tcl -- the common body of a cell's Magic layout script (cells/<cell>/mag/<cell>.tcl).
#
#   matchgrid::env_or NAME default          $::env(NAME) when set and not empty, else default
#   matchgrid::layout_main top kind cell params ?report?
#       output dir MG_OUT (default <top>/build/<kind>/<cell>); deletes an old <cell>.mag/.gds there,
#       runs matchgrid::<kind>_check (a bad parameter prints "MG_BUILD_ERROR <msg>", writes no cell
#       and quits), loads <cell>, runs matchgrid::<kind>_draw (an error: "MG_BUILD_ERROR <msg>"),
#       calls `report` (a command prefix, given the draw result, the output dir and the cell) when
#       given, writes <cell>.mag and <cell>.gds, prints "MG_BUILD_DONE <dir>" and quits Magic.
namespace eval matchgrid {}

proc matchgrid::env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc matchgrid::layout_main {top kind cell params {report {}}} {
    set out [file normalize [env_or MG_OUT "$top/build/$kind/$cell"]]
    file mkdir $out
    cd $out
    file delete -force $out/$cell.mag $out/$cell.gds
    if {[catch {::matchgrid::${kind}_check $params} err]} {
        puts "MG_BUILD_ERROR $err"
        quit -noprompt
        return
    }
    box values 0 0 0 0
    load $cell -silent
    if {[catch {::matchgrid::${kind}_draw $params} r]} {
        puts "MG_BUILD_ERROR $r"
        quit -noprompt
        return
    }
    if {[llength $report]} { {*}$report $r $out $cell }
    select top cell
    writeall force $cell
    gds write $cell.gds
    puts "MG_BUILD_DONE $out"
    quit -noprompt
}
