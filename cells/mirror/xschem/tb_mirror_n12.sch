v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_mirror_n12: CACE template bench of mirror_n12 (nmos 1:2, cells/mirror/bench/run_bench.tcl in CACE form).
Iref = 60 uA into IN (15 uA x W/L of the reference unit); OUT1 held at V(IN) (equal drain voltages) by a 0 V ammeter.
Output: err = (I(OUT1)/Iref)/2 - 1 as a fraction (CACE shows unit % as 100 x the value). Monte Carlo: setseed (the iteration number) then reset.} -420 -420 0 0 0.25 0.25 {}
C {mirror_n12.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l2 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 80 20 0 1 {name=l3 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 200 -400 0 0 {name=BENCH only_toplevel=true
value="
.lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
Vdd vdd 0 CACE\{vdd\}
Iref vdd IN 60u
Vsw vo 0 0.6
Vm1 vo O1 0
.control
setseed CACE\{iterations\}
reset
op
let vin0 = v(IN)
alter vsw dc = $&vin0
op
let err = i(vm1)/60u/2 - 1
echo $&err > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
