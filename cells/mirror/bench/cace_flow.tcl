# cace_flow.tcl -- the CACE datasheet of one variant of this cell (schematic level).
#
#   tclsh cace_flow.tcl -variant V -build DIR -cace PATH_TO_cace ?-docs DIR? ?-jobs 2?
#
# The procedure is flow::cace_datasheet (flow/cace.tcl): fresh project copy, CACE 2.13 -s schematic,
# exit code and summary read, datasheet and redrawn schematic/symbol SVGs copied to the docs folder.
# Expected result count: one summary row per spec entry (each has a `minimum:` block).
# Last line "cace_flow: PASS|FAIL ...". Exit 0 on PASS.
set here [file dirname [file normalize [info script]]]
set proj [file normalize [file join $here ..]]
source [file join $proj .. .. flow cace.tcl]
flow::cace_main $proj $argv {^        minimum:}
