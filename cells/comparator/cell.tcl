# Sign-off description of the comparator slice (see flow/signoff.tcl).  Two layouts of one script
# (mag/comparator.tcl): the bare slice (the array's unit cell, the benches' schematic DUT) and the
# stack of three slices with the array's end rows, whose extracted middle slice the benches measure
# (its neighbours' coupling included).
set cell      comparator
set layout    mag/comparator.tcl
set schematic xschem/comparator.sch
set variants {
    comparator        {schematic xschem/comparator.sch env {MG_SLICES 1 MG_ENDS 0}}
    comparator_stack3 {schematic xschem/comparator_stack3.sch env {MG_SLICES 3 MG_ENDS 1}}
}
