# rppd ladder: measured results

Written by `make ladder` (bench/ladder_flow.tcl), 2026-12-16.
LSB = 2 x (0.4 V span) / n (50 mV for the 16-segment converter ladder). Corners: `ci` set of spec/corners.tcl.
Monte Carlo: seed 1, 100 runs per corner (mismatch library of the corner).

## ladder16  `n 16 w 2.0 l 1.4 s 2 pattern mirror`

- pattern `DABCEFGHIJKLMNOPQQPONMLKJIHGFECBAD`, KLayout strips 34/34, checker: GROUP ladder PASS 34 units, ring ladder closed, common centroid

| quantity | netlist/corner | value |
|---|---|---|
| tap_err | sch/tt_typ_typ_T27_Lnom_Hnom | 4.441e-15 |
| tap_errl | sch/tt_typ_typ_T27_Lnom_Hnom | 0.08706 |
| step_min | sch/tt_typ_typ_T27_Lnom_Hnom | 1 |
| step_max | sch/tt_typ_typ_T27_Lnom_Hnom | 1 |
| t_kick | sch/tt_typ_typ_T27_Lnom_Hnom | 200 ps |
| t_load | sch/tt_typ_typ_T27_Lnom_Hnom | 132 ps |
| tap_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.007506 |
| tap_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 4.441e-15 |
| tap_errl | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.09448 |
| step_min | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| step_max | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | sch/ss_wcs_wcs_T85_Llow_Hlow | 216 ps |
| t_load | sch/ss_wcs_wcs_T85_Llow_Hlow | 148 ps |
| tap_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.007694 |
| tap_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 4.441e-15 |
| tap_errl | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.08004 |
| step_min | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| step_max | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 185 ps |
| t_load | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 117 ps |
| tap_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.007275 |
| mc_runs | sch | 100 |
| tap_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.0034 |
| tap_errl | rc/tt_typ_typ_T27_Lnom_Hnom | 0.08968 |
| step_min | rc/tt_typ_typ_T27_Lnom_Hnom | 0.9948 |
| step_max | rc/tt_typ_typ_T27_Lnom_Hnom | 1.007 |
| t_kick | rc/tt_typ_typ_T27_Lnom_Hnom | 415 ps |
| t_load | rc/tt_typ_typ_T27_Lnom_Hnom | 460 ps |
| tap_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.005992 |
| tap_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.0034 |
| tap_errl | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.09722 |
| step_min | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.9948 |
| step_max | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.007 |
| t_kick | rc/ss_wcs_wcs_T85_Llow_Hlow | 447 ps |
| t_load | rc/ss_wcs_wcs_T85_Llow_Hlow | 513 ps |
| tap_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.006165 |
| tap_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.0032 |
| tap_errl | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.08252 |
| step_min | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.9948 |
| step_max | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.006 |
| t_kick | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 385 ps |
| t_load | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 410 ps |
| tap_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.005788 |
| mc_runs | rc | 100 |

## ladder8  `n 8  w 1.0 l 2.0 s 4 pattern mirror`

- pattern `DABCEFGHIIHGFECBAABCEFGHIIHGFECBAD`, KLayout strips 34/34, checker: GROUP ladder PASS 34 units, ring ladder closed, common centroid

| quantity | netlist/corner | value |
|---|---|---|
| tap_err | sch/tt_typ_typ_T27_Lnom_Hnom | 1.11e-15 |
| tap_errl | sch/tt_typ_typ_T27_Lnom_Hnom | 0.01471 |
| step_min | sch/tt_typ_typ_T27_Lnom_Hnom | 1 |
| step_max | sch/tt_typ_typ_T27_Lnom_Hnom | 1 |
| t_kick | sch/tt_typ_typ_T27_Lnom_Hnom | 77 ps |
| t_load | sch/tt_typ_typ_T27_Lnom_Hnom | 10 ps |
| tap_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.004538 |
| tap_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 1.11e-15 |
| tap_errl | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.01607 |
| step_min | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| step_max | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | sch/ss_wcs_wcs_T85_Llow_Hlow | 83 ps |
| t_load | sch/ss_wcs_wcs_T85_Llow_Hlow | 13 ps |
| tap_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.004621 |
| tap_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.11e-15 |
| tap_errl | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.01342 |
| step_min | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| step_max | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 72 ps |
| t_load | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 7 ps |
| tap_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.004435 |
| mc_runs | sch | 100 |
| tap_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.0016 |
| tap_errl | rc/tt_typ_typ_T27_Lnom_Hnom | 0.01564 |
| step_min | rc/tt_typ_typ_T27_Lnom_Hnom | 0.9968 |
| step_max | rc/tt_typ_typ_T27_Lnom_Hnom | 1.003 |
| t_kick | rc/tt_typ_typ_T27_Lnom_Hnom | 138 ps |
| t_load | rc/tt_typ_typ_T27_Lnom_Hnom | 28 ps |
| tap_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.004228 |
| tap_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.0018 |
| tap_errl | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.01697 |
| step_min | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.9964 |
| step_max | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.003 |
| t_kick | rc/ss_wcs_wcs_T85_Llow_Hlow | 149 ps |
| t_load | rc/ss_wcs_wcs_T85_Llow_Hlow | 35 ps |
| tap_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.004318 |
| tap_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.0016 |
| tap_errl | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.01439 |
| step_min | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.9974 |
| step_max | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.003 |
| t_kick | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 127 ps |
| t_load | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 20 ps |
| tap_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00412 |
| mc_runs | rc | 100 |

## ladder4  `n 4  w 0.5 l 2.0 s 2 pattern mirror`

- pattern `DABCEECBAD`, KLayout strips 10/10, checker: GROUP ladder PASS 10 units, ring ladder closed, common centroid

| quantity | netlist/corner | value |
|---|---|---|
| tap_err | sch/tt_typ_typ_T27_Lnom_Hnom | 0 |
| tap_errl | sch/tt_typ_typ_T27_Lnom_Hnom | 0.00728 |
| step_min | sch/tt_typ_typ_T27_Lnom_Hnom | 1 |
| step_max | sch/tt_typ_typ_T27_Lnom_Hnom | 1 |
| t_kick | sch/tt_typ_typ_T27_Lnom_Hnom | 77 ps |
| t_load | sch/tt_typ_typ_T27_Lnom_Hnom | 0 ps |
| tap_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.006443 |
| tap_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 |
| tap_errl | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.00795 |
| step_min | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| step_max | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | sch/ss_wcs_wcs_T85_Llow_Hlow | 82 ps |
| t_load | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 ps |
| tap_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.00656 |
| tap_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| tap_errl | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00664 |
| step_min | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| step_max | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 71 ps |
| t_load | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 ps |
| tap_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.006294 |
| mc_runs | sch | 100 |
| tap_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.000725 |
| tap_errl | rc/tt_typ_typ_T27_Lnom_Hnom | 0.007655 |
| step_min | rc/tt_typ_typ_T27_Lnom_Hnom | 0.9985 |
| step_max | rc/tt_typ_typ_T27_Lnom_Hnom | 1.003 |
| t_kick | rc/tt_typ_typ_T27_Lnom_Hnom | 101 ps |
| t_load | rc/tt_typ_typ_T27_Lnom_Hnom | 0 ps |
| tap_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.00643 |
| tap_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.000935 |
| tap_errl | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.00832 |
| step_min | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.9982 |
| step_max | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.003 |
| t_kick | rc/ss_wcs_wcs_T85_Llow_Hlow | 109 ps |
| t_load | rc/ss_wcs_wcs_T85_Llow_Hlow | 0 ps |
| tap_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.006572 |
| tap_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00065 |
| tap_errl | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00702 |
| step_min | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.9987 |
| step_max | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.002 |
| t_kick | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 94 ps |
| t_load | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 ps |
| tap_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00626 |
| mc_runs | rc | 100 |

