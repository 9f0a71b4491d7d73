* CMOS dynamic latch (cross-coupled inverters with NMOS tail, PMOS reset), regeneration time constant.
* The outputs are reset to VDDL, then released with a small initial imbalance set through a
* preamp-like current step; tau from the time to reach VDDL/2 separation for two imbalances:
* tau = (t(dv1) - t(dv2)) / ln(dv2/dv1).  Load 5 fF per side (encoder input + wiring, estimate).
* Sizes: cross nmos 4/0.13, cross pmos 2/0.13, tail 8/0.13, reset pmos 1/0.13 (first cut).
.lib cornerMOSlv.lib mos_@MOS@
.temp @TEMP@
.param dv=10m
VDD vdd 0 @VDDL@
VCK ck 0 PWL(0 0 100p 0 120p @VDDL@)
* reset pmos (on while ck low), imbalance applied as initial condition via ideal bench sources
XR1 a ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR2 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP1 a b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XP2 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN1 a b t 0 sg13_lv_nmos w=4u l=0.13u ng=1
XN2 b a t 0 sg13_lv_nmos w=4u l=0.13u ng=1
XT t ck 0 0 sg13_lv_nmos w=8u l=0.13u ng=1
* imbalance: a small extra discharge current on node b during the first 20 ps of evaluation
IB b 0 PWL(0 0 110p 0 111p {dv*5f/20p} 130p {dv*5f/20p} 131p 0)
CA a 0 5f
CB b 0 5f
.control
alterparam dv = 1m
reset
tran 0.2p 1.5n
let sep = v(a)-v(b)
meas tran ta when sep=@VDDL@/2 cross=1
set ta = $&ta
destroy all
alterparam dv = 10m
reset
tran 0.2p 1.5n
let sep = v(a)-v(b)
meas tran tb when sep=@VDDL@/2 cross=1
let tau = ($ta - tb)/ln(10)
let tres = tb - 110p
echo RESULT latch.tau.@TAG@ $&tau s
echo RESULT latch.tres10m.@TAG@ $&tres s
quit
.endc
.end
