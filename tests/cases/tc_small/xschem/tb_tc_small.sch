v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_tc_small: CACE template bench for tc_small (conditions are CACE placeholders).
OP: v(OUT), supply current at the IN bias; AC (1 V on VIN): low-frequency |gain| at 1 kHz and the
-3 dB frequency of the output RC pole. One line of 4 numbers per run: vout idd gain f3db (SI units).
Monte Carlo: setseed (the iteration number) then reset draws the mismatch of this iteration.} -420 -420 0 0 0.25 0.25 {}
N -300 -200 -300 -160 {lab=vdd}
N -300 -100 -300 -60 {lab=GND}
N -200 -20 -200 20 {lab=in}
N -200 80 -200 120 {lab=GND}
C {tc_small.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/gnd.sym} 0 80 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -300 -130 0 0 {name=Vdd value=CACE\{vdd\}}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -300 -60 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -200 50 0 0 {name=Vin value="dc CACE\{vin\} ac 1"}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/gnd.sym} -200 120 0 0 {name=l8 lab=GND}
C {devices/code_shown.sym} 200 -400 0 0 {name=BENCH only_toplevel=true
value="
.lib cornerMOSlv.lib CACE\{corner\}
.lib cornerRES.lib CACE\{rcorner\}
.lib cornerCAP.lib CACE\{ccorner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.control
setseed CACE\{iterations\}
reset
echo TC_SMALL seed CACE\{iterations\} corner CACE\{corner\} temp CACE\{temperature\}
op
let vo = v(out)
let ii = -i(Vdd)
set vout = $&vo
set idd = $&ii
ac dec 40 1e3 1e11
meas ac gain find vm(out) at=1e3
let g3 = gain/sqrt(2)
meas ac f3db when vm(out)=g3 fall=1
echo $vout $idd $&gain $&f3db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
