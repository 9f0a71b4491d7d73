v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_tgate_m: CACE template bench of tgate_m (the spec's sampling switch; cells/tgate/bench/run_bench.tcl in CACE form).
150 fF hold capacitor, CLK high = track (0.1-1.1 ns and 1.5-1.7 ns), 20 ps edges, VDDL of the condition.
Output: settle (V) = |V(OUT) - 1.2| at 1.69 ns after a 0.8 -> 1.2 V step at 1.2 ns; ped (V) = hold value - 1.0 V.} -420 -420 0 0 0.25 0.25 {}
C {tgate_m.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 40 0 1 {name=l6 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 200 -400 0 0 {name=BENCH only_toplevel=true
value="
.lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\} tr=20p vpre=0.8 vin=1.2
VDD VDD 0 \{vdd\}
VIN IN 0 PWL(0 \{vpre\} 1.2n \{vpre\} 1.22n \{vin\})
VCK CLK 0 PWL(0 0 0.1n 0 '0.1n+tr' \{vdd\} 1.1n \{vdd\} '1.1n+tr' 0 1.5n 0 '1.5n+tr' \{vdd\} 1.7n \{vdd\} '1.7n+tr' 0)
VCKB CLKB 0 PWL(0 \{vdd\} 0.1n \{vdd\} '0.1n+tr' 0 1.1n 0 '1.1n+tr' \{vdd\} 1.5n \{vdd\} '1.5n+tr' 0 1.7n 0 '1.7n+tr' \{vdd\})
CH OUT 0 150f
.control
setseed CACE\{iterations\}
reset
tran 1p 2.4n
meas tran vend find v(OUT) at=1.69n
let settle = abs(vend - 1.2)
set settle_s = $&settle
alterparam vpre=1.0
alterparam vin=1.0
reset
tran 1p 2.4n
meas tran vh find v(OUT) at=1.95n
let ped = vh - 1.0
echo $settle_s $&ped > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
