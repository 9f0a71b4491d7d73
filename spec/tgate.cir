* Sampling switch: transmission gate with half-size dummies, three options side by side
*  lv:  sg13_lv n+p, gates driven 0..VDDL, nwell VDDL
*  lvh: sg13_lv n+p, gates driven 0..VDDH (clock level-shifted into the 1.5 V domain), nwell VDDH
*  hv:  sg13_hv n+p (thick oxide), gates 0..VDDH, nwell VDDH
* Hold capacitance chold (explicit cap + 15 preamp inputs, see docs/spec.md); track pulse 200 ps.
* Sequence: 1 ns pulse samples vpre; input steps to vin at 1.2 ns; track 1.5-1.7 ns; hold after.
.lib cornerMOSlv.lib mos_@MOS@
.lib cornerMOShv.lib mos_@MOS@
.temp @TEMP@
.param vpre=0.8 vin=1.2 chold=300f sw=8 tr=20p
VDDL vddl 0 @VDDL@
VDDH vddh 0 @VDDH@
VIN in 0 PWL(0 {vpre} 1.2n {vpre} 1.22n {vin})
* clocks: phi high = track
VPL phl 0 PWL(0 0 0.1n 0 '0.1n+tr' @VDDL@ 1.1n @VDDL@ '1.1n+tr' 0 1.5n 0 '1.5n+tr' @VDDL@ 1.7n @VDDL@ '1.7n+tr' 0)
VPLB phlb 0 PWL(0 @VDDL@ 0.1n @VDDL@ '0.1n+tr' 0 1.1n 0 '1.1n+tr' @VDDL@ 1.5n @VDDL@ '1.5n+tr' 0 1.7n 0 '1.7n+tr' @VDDL@)
VPH phh 0 PWL(0 0 0.1n 0 '0.1n+tr' @VDDH@ 1.1n @VDDH@ '1.1n+tr' 0 1.5n 0 '1.5n+tr' @VDDH@ 1.7n @VDDH@ '1.7n+tr' 0)
VPHB phhb 0 PWL(0 @VDDH@ 0.1n @VDDH@ '0.1n+tr' 0 1.1n 0 '1.1n+tr' @VDDH@ 1.5n @VDDH@ '1.5n+tr' 0 1.7n 0 '1.7n+tr' @VDDH@)
* lv option
XN1 in phl hl 0 sg13_lv_nmos w={sw*1u} l=0.13u ng={sw/4}
XP1 in phlb hl vddl sg13_lv_pmos w={sw*1u} l=0.13u ng={sw/4}
XND1 hl phlb hl 0 sg13_lv_nmos w={sw*0.5u} l=0.13u ng={sw/8}
XPD1 hl phl hl vddl sg13_lv_pmos w={sw*0.5u} l=0.13u ng={sw/8}
CL hl 0 {chold}
* lvh option
XN2 in phh hm 0 sg13_lv_nmos w={sw*1u} l=0.13u ng={sw/4}
XP2 in phhb hm vddh sg13_lv_pmos w={sw*1u} l=0.13u ng={sw/4}
XND2 hm phhb hm 0 sg13_lv_nmos w={sw*0.5u} l=0.13u ng={sw/8}
XPD2 hm phh hm vddh sg13_lv_pmos w={sw*0.5u} l=0.13u ng={sw/8}
CM hm 0 {chold}
* hv option
XN3 in phh hh 0 sg13_hv_nmos w={sw*1u} l=0.45u ng={sw/4}
XP3 in phhb hh vddh sg13_hv_pmos w={sw*1u} l=0.4u ng={sw/4}
XND3 hh phhb hh 0 sg13_hv_nmos w={sw*0.5u} l=0.45u ng={sw/8}
XPD3 hh phh hh vddh sg13_hv_pmos w={sw*0.5u} l=0.4u ng={sw/8}
CH hh 0 {chold}
.control
foreach ch 150 300
alterparam chold = {$ch}f
foreach wx 16 32
alterparam sw = $wx
* --- on-resistance over the input range, switch closed (DC), 10 mV across it
* (separate DC bench: force hold nodes 10 mV below input with an E source)
* --- settling: full-scale single-ended step (0.4 V) in one 200 ps track window
foreach cm 0.6 1.0
  let lo = $cm - 0.2
  let hi = $cm + 0.2
  foreach dir 1 -1
    let vp = $cm - 0.2*$dir
    let vi = $cm + 0.2*$dir
    alterparam vpre = $&vp
    alterparam vin = $&vi
    reset
    tran 1p 2.4n
    let vfin = v(in)[length(v(in))-1]
    meas tran el find v(hl) at=1.69n
    meas tran em find v(hm) at=1.69n
    meas tran eh find v(hh) at=1.69n
    let errl = el - vfin
    let errm = em - vfin
    let errh = eh - vfin
    echo RESULT tg.settle_err.lv.c{$ch}f.w{$wx}.cm{$cm}.d{$dir}.@TAG@ $&errl V
    echo RESULT tg.settle_err.lvh.c{$ch}f.w{$wx}.cm{$cm}.d{$dir}.@TAG@ $&errm V
    echo RESULT tg.settle_err.hv.c{$ch}f.w{$wx}.cm{$cm}.d{$dir}.@TAG@ $&errh V
    destroy all
  end
  * charge injection / feedthrough: settled sample (vpre = vin), pedestal after the track pulse
  foreach vv -0.2 0 0.2
    let vs = $cm + $vv
    alterparam vpre = $&vs
    alterparam vin = $&vs
    reset
    tran 1p 2.4n
    meas tran pl find v(hl) at=2.3n
    meas tran pm find v(hm) at=2.3n
    meas tran ph find v(hh) at=2.3n
    let pl = pl - vs
    let pm = pm - vs
    let ph = ph - vs
    echo RESULT tg.pedestal.lv.c{$ch}f.w{$wx}.cm{$cm}.v{$vv}.@TAG@ $&pl V
    echo RESULT tg.pedestal.lvh.c{$ch}f.w{$wx}.cm{$cm}.v{$vv}.@TAG@ $&pm V
    echo RESULT tg.pedestal.hv.c{$ch}f.w{$wx}.cm{$cm}.v{$vv}.@TAG@ $&ph V
    destroy all
  end
end
end
end
quit
.endc
.end
