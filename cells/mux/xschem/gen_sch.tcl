# Writes mux.sch and mux.sym from ../gates.tcl (the shared writer is cells/timing/xschem/gen_sch.tcl):
#   tclsh gen_sch.tcl ?outdir?
set gen_cell mux
source [file join [file dirname [file normalize [info script]]] .. .. timing xschem gen_sch.tcl]
