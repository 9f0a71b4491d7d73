* tc_small plain ngspice bench: seeded mismatch Monte Carlo, @RUNS@ runs in ONE
* ngspice process. setseed @SEED@ then reset draws the first sample; each later
* reset draws a new one. Run 1 equals the CACE iteration whose seed is @SEED@
* (CACE runs each iteration in its own process: setseed <iteration>; reset).
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include @DUT@
x1 vdd in out 0 tc_small
Vdd vdd 0 1.2
Vin in 0 dc 0.85 ac 1
.temp 27
.control
setseed @SEED@
reset
let run = 1
dowhile run <= @RUNS@
  op
  let vo = v(out)
  let ii = -i(Vdd)
  set vout = $&vo
  set idd = $&ii
  ac dec 40 1e3 1e11
  meas ac gain find vm(out) at=1e3
  let g3 = gain/sqrt(2)
  meas ac f3db when vm(out)=g3 fall=1
  echo vout_mc mc/27/run$&run $vout >> @RESULTS@
  echo idd_mc mc/27/run$&run $idd >> @RESULTS@
  echo gain_mc mc/27/run$&run $&gain >> @RESULTS@
  echo f3db_mc mc/27/run$&run $&f3db >> @RESULTS@
  reset
  let run = run + 1
end
let nruns = run - 1
echo TC_SMALL MC seed @SEED@ runs $&nruns
echo mc_runs seed@SEED@ $&nruns >> @RESULTS@
quit
.endc
.end
