# rppd ladder: measured results

Written by `make ladder` (bench/ladder_flow.tcl), 2026-12-18.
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
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T1 | 1.02 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T2 | 1.129 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T3 | 1.131 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T4 | 1.005 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T5 | 0.9102 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T6 | 0.9548 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T7 | 1.06 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T8 | 1.097 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T9 | 1.147 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T10 | 1.168 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T11 | 1.068 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T12 | 1.111 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T13 | 1.095 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T14 | 1.066 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T15 | 1.054 |
| tap_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.007506 |
| tap_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 4.441e-15 |
| tap_errl | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.09448 |
| step_min | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| step_max | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | sch/ss_wcs_wcs_T85_Llow_Hlow | 216 ps |
| t_load | sch/ss_wcs_wcs_T85_Llow_Hlow | 148 ps |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T1 | 1.045 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T2 | 1.157 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T3 | 1.159 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T4 | 1.03 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T5 | 0.9328 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T6 | 0.9785 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T7 | 1.086 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T8 | 1.124 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T9 | 1.176 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T10 | 1.196 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T11 | 1.096 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T12 | 1.139 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T13 | 1.121 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T14 | 1.09 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T15 | 1.082 |
| tap_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.007694 |
| tap_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 4.441e-15 |
| tap_errl | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.08004 |
| step_min | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| step_max | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 185 ps |
| t_load | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 117 ps |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T1 | 0.9884 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T2 | 1.095 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T3 | 1.097 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T4 | 0.9743 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T5 | 0.8829 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T6 | 0.9261 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T7 | 1.028 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T8 | 1.064 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T9 | 1.112 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T10 | 1.131 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T11 | 1.036 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T12 | 1.077 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T13 | 1.065 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T14 | 1.035 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T15 | 1.024 |
| tap_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.007275 |
| mc_runs | sch | 100 |
| tap_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.00232 |
| tap_errl | rc/tt_typ_typ_T27_Lnom_Hnom | 0.08968 |
| step_min | rc/tt_typ_typ_T27_Lnom_Hnom | 0.998 |
| step_max | rc/tt_typ_typ_T27_Lnom_Hnom | 1.005 |
| t_kick | rc/tt_typ_typ_T27_Lnom_Hnom | 415 ps |
| t_load | rc/tt_typ_typ_T27_Lnom_Hnom | 460 ps |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T1 | 0.9031 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T2 | 0.8889 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T3 | 0.9232 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T4 | 0.9446 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T5 | 0.9548 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T6 | 0.9046 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T7 | 0.9162 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T8 | 0.8066 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T9 | 0.8003 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T10 | 0.8111 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T11 | 0.8784 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T12 | 0.9149 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T13 | 0.9237 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T14 | 0.8663 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T15 | 0.9169 |
| tap_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.005997 |
| tap_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.00214 |
| tap_errl | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.09722 |
| step_min | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.998 |
| step_max | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.004 |
| t_kick | rc/ss_wcs_wcs_T85_Llow_Hlow | 447 ps |
| t_load | rc/ss_wcs_wcs_T85_Llow_Hlow | 513 ps |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T1 | 0.9292 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T2 | 0.9145 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T3 | 0.9498 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T4 | 0.9715 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T5 | 0.9821 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T6 | 0.9307 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T7 | 0.9425 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T8 | 0.8297 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T9 | 0.8243 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T10 | 0.8339 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T11 | 0.9033 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T12 | 0.9404 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T13 | 0.9534 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T14 | 0.8898 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T15 | 0.944 |
| tap_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.006169 |
| tap_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.0025 |
| tap_errl | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.08252 |
| step_min | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.9976 |
| step_max | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.005 |
| t_kick | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 385 ps |
| t_load | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 410 ps |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T1 | 0.8724 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T2 | 0.8585 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T3 | 0.8917 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T4 | 0.9121 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T5 | 0.9222 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T6 | 0.8737 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T7 | 0.8851 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T8 | 0.7813 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T9 | 0.7724 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T10 | 0.7849 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T11 | 0.8478 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T12 | 0.8848 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T13 | 0.8942 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T14 | 0.8364 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T15 | 0.8862 |
| tap_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.005793 |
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
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T1 | 1.075 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T2 | 1.048 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T3 | 1.098 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T4 | 0.9737 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T5 | 0.9207 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T6 | 1.002 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T7 | 1 |
| tap_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.004538 |
| tap_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 1.11e-15 |
| tap_errl | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.01607 |
| step_min | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| step_max | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | sch/ss_wcs_wcs_T85_Llow_Hlow | 83 ps |
| t_load | sch/ss_wcs_wcs_T85_Llow_Hlow | 13 ps |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T1 | 1.094 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T2 | 1.067 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T3 | 1.118 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T4 | 0.9906 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T5 | 0.936 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T6 | 1.021 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T7 | 1.02 |
| tap_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.004621 |
| tap_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.11e-15 |
| tap_errl | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.01342 |
| step_min | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| step_max | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 72 ps |
| t_load | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 7 ps |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T1 | 1.05 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T2 | 1.024 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T3 | 1.074 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T4 | 0.9521 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T5 | 0.9005 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T6 | 0.9819 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T7 | 0.9778 |
| tap_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.004435 |
| mc_runs | sch | 100 |
| tap_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.0007 |
| tap_errl | rc/tt_typ_typ_T27_Lnom_Hnom | 0.01564 |
| step_min | rc/tt_typ_typ_T27_Lnom_Hnom | 0.9996 |
| step_max | rc/tt_typ_typ_T27_Lnom_Hnom | 1.001 |
| t_kick | rc/tt_typ_typ_T27_Lnom_Hnom | 138 ps |
| t_load | rc/tt_typ_typ_T27_Lnom_Hnom | 28 ps |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T1 | 0.9525 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T2 | 0.9179 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T3 | 0.8407 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T4 | 0.9905 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T5 | 0.9595 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T6 | 0.9894 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T7 | 0.998 |
| tap_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.004226 |
| tap_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.0006 |
| tap_errl | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.01697 |
| step_min | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.9996 |
| step_max | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.001 |
| t_kick | rc/ss_wcs_wcs_T85_Llow_Hlow | 149 ps |
| t_load | rc/ss_wcs_wcs_T85_Llow_Hlow | 35 ps |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T1 | 0.9728 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T2 | 0.9372 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T3 | 0.8584 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T4 | 1.012 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T5 | 0.9801 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T6 | 1.011 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T7 | 1.02 |
| tap_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.004318 |
| tap_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.0007 |
| tap_errl | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.01439 |
| step_min | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.9996 |
| step_max | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.001 |
| t_kick | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 127 ps |
| t_load | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 20 ps |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T1 | 0.9282 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T2 | 0.8944 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T3 | 0.8192 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T4 | 0.9648 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T5 | 0.9347 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T6 | 0.9644 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T7 | 0.9728 |
| tap_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.004117 |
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
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T1 | 0.8738 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T2 | 0.9487 |
| tap_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/T3 | 0.9393 |
| tap_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.006443 |
| tap_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 |
| tap_errl | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.00795 |
| step_min | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| step_max | sch/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | sch/ss_wcs_wcs_T85_Llow_Hlow | 82 ps |
| t_load | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 ps |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T1 | 0.8899 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T2 | 0.9659 |
| tap_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/T3 | 0.9566 |
| tap_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.00656 |
| tap_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| tap_errl | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00664 |
| step_min | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| step_max | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 71 ps |
| t_load | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 ps |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T1 | 0.854 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T2 | 0.9267 |
| tap_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/T3 | 0.9177 |
| tap_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.006294 |
| mc_runs | sch | 100 |
| tap_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.000105 |
| tap_errl | rc/tt_typ_typ_T27_Lnom_Hnom | 0.007655 |
| step_min | rc/tt_typ_typ_T27_Lnom_Hnom | 0.9998 |
| step_max | rc/tt_typ_typ_T27_Lnom_Hnom | 1 |
| t_kick | rc/tt_typ_typ_T27_Lnom_Hnom | 101 ps |
| t_load | rc/tt_typ_typ_T27_Lnom_Hnom | 0 ps |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T1 | 0.9115 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T2 | 0.9462 |
| tap_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/T3 | 0.941 |
| tap_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.006426 |
| tap_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.0001 |
| tap_errl | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.00832 |
| step_min | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.9998 |
| step_max | rc/ss_wcs_wcs_T85_Llow_Hlow | 1 |
| t_kick | rc/ss_wcs_wcs_T85_Llow_Hlow | 109 ps |
| t_load | rc/ss_wcs_wcs_T85_Llow_Hlow | 0 ps |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T1 | 0.9315 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T2 | 0.967 |
| tap_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/T3 | 0.9616 |
| tap_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.006567 |
| tap_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.000115 |
| tap_errl | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.00702 |
| step_min | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.9998 |
| step_max | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1 |
| t_kick | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 94 ps |
| t_load | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 ps |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T1 | 0.8874 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T2 | 0.9211 |
| tap_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/T3 | 0.9157 |
| tap_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.006256 |
| mc_runs | rc | 100 |

