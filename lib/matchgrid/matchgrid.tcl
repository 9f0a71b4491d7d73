# matchgrid loader: sources every lib/matchgrid/*.tcl (except this file and pkgIndex.tcl).
# Usage inside Magic:  source <repo>/lib/matchgrid/matchgrid.tcl
namespace eval matchgrid {
    variable libdir [file dirname [file normalize [info script]]]
}
foreach _mg_f [lsort [glob -directory $::matchgrid::libdir *.tcl]] {
    if {[file tail $_mg_f] in {matchgrid.tcl pkgIndex.tcl}} continue
    source $_mg_f
}
unset _mg_f
package provide matchgrid 0.1
