# Writes and runs an ngspice bench comparing the extracted npn cell with the schematic device.
# usage: tclsh bench.tcl EXTRACTED.spice CELL NX OUTDIR ?VBE? ?VCE?
# prints: RESULT ic_lay ic_sch rel_err
lassign $argv ext cell nx out vbe vce
if {$vbe eq ""} { set vbe 0.8 }
if {$vce eq ""} { set vce 1.0 }
file mkdir $out
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $out .spiceinit]
set fh [open [file join $out bench.sp] w]
puts $fh "* npn13G2: extracted cell vs schematic device
.lib cornerHBT.lib hbt_typ
.include [file normalize $ext]
Vb b 0 $vbe
Vc1 c1 0 $vce
Vc2 c2 0 $vce
Xlay c1 b 0 0 $cell
Xsch c2 b 0 0 npn13G2 we=0.07u le=0.9u Nx=$nx
.control
op
let ic_lay = -i(Vc1)
let ic_sch = -i(Vc2)
echo RESULT \$&ic_lay \$&ic_sch
quit
.endc
.end"
close $fh
cd $out
set env(PDK) ihp-sg13g2
if {[catch {exec ngspice -b bench.sp 2>@1} log]} { }
set fo [open bench.log w]; puts $fo $log; close $fo
if {![regexp {RESULT\s+(\S+)\s+(\S+)} $log -> il is]} { puts "RESULT error no-result"; exit 1 }
if {![string is double -strict $il] || ![string is double -strict $is] || $is <= 0} { puts "RESULT error bad $il $is"; exit 1 }
puts "RESULT $il $is [expr {($il - $is) / $is}]"
