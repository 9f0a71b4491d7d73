* rppd: sheet resistance per corner (two lengths, heads cancel) and pair mismatch Monte Carlo
* 10 uA forced into each resistor, body tied to ground. Mismatch sizes (w x l um): 0.5x0.5 1x1 2x2 2x10 4x4
.lib cornerRES.lib res_@RES@_mismatch
.temp @TEMP@
.subckt rbench n w=1u l=1u
* two identical resistors -> MC pair
IA 0 a 10u
IB 0 b 10u
XA a 0 0 rppd w={w} l={l} b=0 m=1
XB b 0 0 rppd w={w} l={l} b=0 m=1
.ends
Xs20 s20 rbench w=2u l=20u
Xs40 s40 rbench w=2u l=40u
X05 p05 rbench w=0.5u l=0.5u
X1  p1  rbench w=1u l=1u
X2  p2  rbench w=2u l=2u
X210 p210 rbench w=2u l=10u
X4  p4  rbench w=4u l=4u
.control
* nominal (mismatch off is not switchable per corner lib: use the mean of the MC for sheet values)
setseed @SEED@
reset
echo MCINFO seed @SEED@ runs @NMC@
let k = 0
while k < @NMC@
  reset
  op
  let rs = (v(xs40.a)-v(xs20.a))/10u*2/20
  echo MC res.rppd.sheet.@TAG@ $&k $&rs ohm/sq
  let r2 = v(x2.a)/10u
  echo MC res.rppd.r2x2.@TAG@ $&k $&r2 ohm
  let d = (v(x05.a)-v(x05.b))/(0.5*(v(x05.a)+v(x05.b)))
  echo MC res.rppd.mm.x05.@TAG@ $&k $&d fraction
  let d = (v(x1.a)-v(x1.b))/(0.5*(v(x1.a)+v(x1.b)))
  echo MC res.rppd.mm.x1.@TAG@ $&k $&d fraction
  let d = (v(x2.a)-v(x2.b))/(0.5*(v(x2.a)+v(x2.b)))
  echo MC res.rppd.mm.x2.@TAG@ $&k $&d fraction
  let d = (v(x210.a)-v(x210.b))/(0.5*(v(x210.a)+v(x210.b)))
  echo MC res.rppd.mm.x210.@TAG@ $&k $&d fraction
  let d = (v(x4.a)-v(x4.b))/(0.5*(v(x4.a)+v(x4.b)))
  echo MC res.rppd.mm.x4.@TAG@ $&k $&d fraction
  destroy all
  let k = k + 1
end
quit
.endc
.end
