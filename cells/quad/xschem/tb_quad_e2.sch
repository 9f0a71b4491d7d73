v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_quad_e2: CACE template bench of quad_e2. Ideal 2 kohm loads to VCC, ideal 200 uA tail, input
common mode 1.0 V (docs/spec.md section 4). The differential input vid is swept -40..40 mV;
offset = vid at which v(op)-v(on) = 0 (meas, no closed loop). One line per run:
offset(V) gain(V/V) vout_cm(V) vtail(V) icc(A). Monte Carlo: setseed <iteration>; reset.} -420 -460 0 0 0.25 0.25 {}
C {quad_e2.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -40 -80 0 1 {name=l_on-40 lab=on}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l_op40 lab=op}
C {devices/lab_pin.sym} -100 0 0 0 {name=l_inp-100 lab=inp}
C {devices/lab_pin.sym} 100 0 0 1 {name=l_inn100 lab=inn}
C {devices/lab_pin.sym} -40 80 0 1 {name=l_tail-40 lab=tail}
C {devices/lab_pin.sym} 40 80 0 1 {name=l_GND40 lab=GND}
C {devices/code_shown.sym} 200 -440 0 0 {name=BENCH only_toplevel=true
value="
.lib cornerHBT.lib CACE\{hcorner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param vid=0
VCC vcc 0 CACE\{vcc\}
VCM cm 0 1.0
VD d 0 dc 0
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
RLA vcc on 2k
RLB vcc op 2k
IT tail 0 200u
.control
setseed CACE\{iterations\}
reset
echo QUAD seed CACE\{iterations\} corner CACE\{hcorner\} temp CACE\{temperature\}
op
let vcm = (v(op)+v(on))/2
let vt = v(tail)
let icc = -i(VCC)
set vcms = $&vcm
set vts = $&vt
set iccs = $&icc
dc VD -0.04 0.04 0.0005
let vo = v(op)-v(on)
meas dc vos when vo=0 cross=1
let g = deriv(vo)
meas dc gain find g when vo=0 cross=1
echo $&vos $&gain $vcms $vts $iccs > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
