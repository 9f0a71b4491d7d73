* npn13G2 Nx=1 at the intended currents: Vbe, gm (dIc/dVbe), beta, fT (|h21|=1), Vce = 1.0 V
.lib cornerHBT.lib hbt_@HBT@
.temp @TEMP@
VC c 0 1.0
VB b 0 dc 0.8 ac 1
XQ c b 0 0 npn13G2 Nx=1
.control
dc VB 0.6 1.0 0.5m
let ic=-i(VC)
let ib=-i(VB)
let gm=deriv(ic)
set dcp=$curplot
foreach icx 25u 50u 100u 200u 500u 1m
  setplot $dcp
  let icv = $icx
  meas dc vbe find v(b) when ic=icv
  meas dc ibx find ib when ic=icv
  meas dc gmx find gm when ic=icv
  let beta=icv/ibx
  set vbe=$&vbe
  set beta=$&beta
  set gmx=$&gmx
  alter VB dc=$vbe
  ac dec 50 1e8 2e12
  let h21=mag(i(VC)/i(VB))
  meas ac ft when h21=1
  echo RESULT hbt.vbe.@TAG@.ic$icx $vbe V
  echo RESULT hbt.gm.@TAG@.ic$icx $gmx S
  echo RESULT hbt.beta.@TAG@.ic$icx $beta -
  echo RESULT hbt.ft.@TAG@.ic$icx $&ft Hz
end
quit
.endc
.end
