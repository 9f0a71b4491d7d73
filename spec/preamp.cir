* Preamp first cut: npn13G2 pair, 4 parallel Nx=1 per side (device count from hbt_mc), rppd loads
* to VDDH, npn13G2 tail current source (Nx=1, 2 in parallel) with rppd emitter degeneration, biased by
* a diode-connected npn13G2 mirror fed from an ideal bench current. Latch input modelled as 10 fF/side.
* Measures: differential gain, -3 dB bandwidth, supply current, and the largest Vce of any npn13G2
* at zero input and at full-scale differential input (+-0.4 V) -- the breakdown check.
.lib cornerHBT.lib hbt_@HBT@
.lib cornerRES.lib res_@RES@
.temp @TEMP@
.param vcm=1.0 vid=0
VCC vcc 0 @VDDH@
VCM cm 0 {vcm}
VD d 0 dc {vid} ac 1
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
* loads: rppd w=1u l=6u (about 1.6 kohm), body to ground
XRL1 vcc on 0 rppd w=1u l=6u b=0
XRL2 vcc op 0 rppd w=1u l=6u b=0
XQa1 on inp e 0 npn13G2 Nx=1
XQa2 on inp e 0 npn13G2 Nx=1
XQa3 on inp e 0 npn13G2 Nx=1
XQa4 on inp e 0 npn13G2 Nx=1
XQb1 op inn e 0 npn13G2 Nx=1
XQb2 op inn e 0 npn13G2 Nx=1
XQb3 op inn e 0 npn13G2 Nx=1
XQb4 op inn e 0 npn13G2 Nx=1
* tail 200 uA: mirror
IREF vcc bref 200u
XQr bref bref er 0 npn13G2 Nx=1
XQr2 bref bref er 0 npn13G2 Nx=1
XRr er 0 0 rppd w=1u l=1.5u b=0
XQt1 e bref et 0 npn13G2 Nx=1
XQt2 e bref et 0 npn13G2 Nx=1
XRt et 0 0 rppd w=1u l=1.5u b=0
CLP op 0 10f
CLN on 0 10f
.control
op
let itot = -i(VCC)
let vcemax0 = max(v(on)-v(e), v(op)-v(e))
let vcetail = v(e)-v(et)
echo RESULT pre.icc.@TAG@ $&itot A
echo RESULT pre.vce_in.vid0.@TAG@ $&vcemax0 V
echo RESULT pre.vce_tail.@TAG@ $&vcetail V
echo RESULT pre.ve.@TAG@ $&v(e) V
echo RESULT pre.vout_cm.@TAG@ $&v(op) V
ac dec 40 1e7 1e11
let g = mag(v(op)-v(on))
meas ac gdc find g at=1e7
let g3 = gdc/sqrt(2)
meas ac f3db when g=g3 fall=1
echo RESULT pre.gain.@TAG@ $&gdc V/V
echo RESULT pre.f3db.@TAG@ $&f3db Hz
alterparam vid = 0.4
reset
op
let vce1 = max(v(on)-v(e), v(op)-v(e))
echo RESULT pre.vce_in.vidfs.@TAG@ $&vce1 V
alterparam vid = -0.4
reset
op
let vce2 = max(v(on)-v(e), v(op)-v(e))
echo RESULT pre.vce_in.vidmfs.@TAG@ $&vce2 V
quit
.endc
.end
