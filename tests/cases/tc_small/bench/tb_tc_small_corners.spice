* tc_small plain ngspice bench: corners. Same circuit, sources and measurements
* as xschem/tb_tc_small.sch (the CACE template). Placeholders @...@ are filled
* by bench/run_bench.tcl: @CORNER@ (lib section of cornerMOSlv.lib), @DUT@
* (netlist of xschem/tc_small.sch), @RESULTS@ (file the values are appended
* to), @TEMPS@ (temperatures, looped in this one ngspice process).
.lib cornerMOSlv.lib @CORNER@
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include @DUT@
x1 vdd in out 0 tc_small
Vdd vdd 0 1.2
Vin in 0 dc 0.85 ac 1
.control
foreach t @TEMPS@
  option temp=$t
  op
  let vo = v(out)
  let ii = -i(Vdd)
  set vout = $&vo
  set idd = $&ii
  ac dec 40 1e3 1e11
  meas ac gain find vm(out) at=1e3
  let g3 = gain/sqrt(2)
  meas ac f3db when vm(out)=g3 fall=1
  echo vout @CORNER@/$t $vout >> @RESULTS@
  echo idd @CORNER@/$t $idd >> @RESULTS@
  echo gain @CORNER@/$t $&gain >> @RESULTS@
  echo f3db @CORNER@/$t $&f3db >> @RESULTS@
  echo TC_SMALL corner @CORNER@ temp $t done
end
quit
.endc
.end
