# cap_cmim unit arrays: measured results

Written by `make caparray` (bench/caparray_flow.tcl), 2026-12-17.
Capacitances at 1 MHz (AC current into Pj per volt on BOT). Corners: `ci` set of spec/corners.tcl.
Monte Carlo: seed 1, 200 runs per corner (mismatch library of the corner).

## cap11  `rows 2 cols 2 u 4.0 ratio {1 1}`

- pattern (bottom row first) `DDDD/DABD/DBAD/DDDD`, KLayout units 16/16, checker: GROUP caparray PASS 16 units, ring caparray closed, common centroid

| quantity | netlist/corner | value |
|---|---|---|
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P1 | 49.28 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P2 | 49.28 |
| cunit | sch/tt_typ_typ_T27_Lnom_Hnom | 24.64 |
| cdens | sch/tt_typ_typ_T27_Lnom_Hnom | 1.54 |
| ratio_err | sch/tt_typ_typ_T27_Lnom_Hnom | 0 |
| c_cross | sch/tt_typ_typ_T27_Lnom_Hnom | 0 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P1 | 1.087 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P2 | 1.087 |
| ratio_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.1359 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P1 | 54.09 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P2 | 54.09 |
| cunit | sch/ss_wcs_wcs_T85_Llow_Hlow | 27.05 |
| cdens | sch/ss_wcs_wcs_T85_Llow_Hlow | 1.69 |
| ratio_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 |
| c_cross | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P1 | 1.087 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P2 | 1.087 |
| ratio_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.1359 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 44.47 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 44.47 |
| cunit | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 22.23 |
| cdens | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.39 |
| ratio_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| c_cross | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 1.087 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 1.087 |
| ratio_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.1359 |
| mc_runs | sch | 200 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P1 | 50.78 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P2 | 50.78 |
| cunit | rc/tt_typ_typ_T27_Lnom_Hnom | 25.39 |
| cdens | rc/tt_typ_typ_T27_Lnom_Hnom | 1.587 |
| ratio_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.002363 |
| c_cross | rc/tt_typ_typ_T27_Lnom_Hnom | 2.112 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P1 | 0.9807 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P2 | 0.9807 |
| ratio_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.1226 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P1 | 55.59 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P2 | 55.59 |
| cunit | rc/ss_wcs_wcs_T85_Llow_Hlow | 27.8 |
| cdens | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.737 |
| ratio_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.002248 |
| c_cross | rc/ss_wcs_wcs_T85_Llow_Hlow | 2.112 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P1 | 0.9833 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P2 | 0.9833 |
| ratio_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.1229 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 45.97 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 45.97 |
| cunit | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 22.99 |
| cdens | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.437 |
| ratio_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.002719 |
| c_cross | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 2.112 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 0.9776 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 0.9776 |
| ratio_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.1222 |
| mc_runs | rc | 200 |

## cap1248  `rows 3 cols 5 u 4.0 ratio {1 2 4 8}`

- pattern (bottom row first) `DDDDDDD/DCECBED/DEEAEED/DEBCECD/DDDDDDD`, KLayout units 35/35, checker: GROUP caparray PASS 35 units, ring caparray closed, common centroid

| quantity | netlist/corner | value |
|---|---|---|
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P1 | 24.64 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P2 | 49.28 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P3 | 98.56 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P4 | 197.1 |
| cunit | sch/tt_typ_typ_T27_Lnom_Hnom | 24.64 |
| cdens | sch/tt_typ_typ_T27_Lnom_Hnom | 1.54 |
| ratio_err | sch/tt_typ_typ_T27_Lnom_Hnom | 2.22e-14 |
| c_cross | sch/tt_typ_typ_T27_Lnom_Hnom | 0 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P1 | 1.101 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P2 | 0.8765 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P3 | 0.997 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P4 | 1.007 |
| ratio_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.2659 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P1 | 27.05 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P2 | 54.09 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P3 | 108.2 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P4 | 216.4 |
| cunit | sch/ss_wcs_wcs_T85_Llow_Hlow | 27.05 |
| cdens | sch/ss_wcs_wcs_T85_Llow_Hlow | 1.69 |
| ratio_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.0003081 |
| c_cross | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P1 | 1.101 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P2 | 0.8766 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P3 | 0.9971 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P4 | 1.007 |
| ratio_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.2659 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 22.23 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 44.47 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 88.94 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 177.9 |
| cunit | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 22.23 |
| cdens | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.39 |
| ratio_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.0002399 |
| c_cross | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 1.101 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 0.8765 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 0.997 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 1.007 |
| ratio_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.2659 |
| mc_runs | sch | 200 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P1 | 25.32 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P2 | 50.63 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P3 | 101.3 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P4 | 202.5 |
| cunit | rc/tt_typ_typ_T27_Lnom_Hnom | 25.32 |
| cdens | rc/tt_typ_typ_T27_Lnom_Hnom | 1.582 |
| ratio_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.008953 |
| c_cross | rc/tt_typ_typ_T27_Lnom_Hnom | 1.511 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P1 | 1.003 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P2 | 0.9677 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P3 | 0.9825 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P4 | 1.003 |
| ratio_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.2423 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P1 | 27.72 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P2 | 55.44 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P3 | 110.9 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P4 | 221.8 |
| cunit | rc/ss_wcs_wcs_T85_Llow_Hlow | 27.72 |
| cdens | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.733 |
| ratio_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.008273 |
| c_cross | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.511 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P1 | 1.006 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P2 | 0.9701 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P3 | 0.9849 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P4 | 1.006 |
| ratio_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.2429 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 22.91 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 45.82 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 91.64 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 183.3 |
| cunit | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 22.91 |
| cdens | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.432 |
| ratio_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.009879 |
| c_cross | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.511 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 1 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 0.965 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 0.9797 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 1.001 |
| ratio_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.2416 |
| mc_runs | rc | 200 |

## cap1124  `rows 4 cols 4 u 5.0 ratio {1 1 2 4}`

- pattern (bottom row first) `DDDDDD/DCABED/DEECED/DECEED/DEBACD/DDDDDD`, KLayout units 36/36, checker: GROUP caparray PASS 36 units, ring caparray closed, common centroid

| quantity | netlist/corner | value |
|---|---|---|
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P1 | 76.6 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P2 | 76.6 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P3 | 153.2 |
| c | sch/tt_typ_typ_T27_Lnom_Hnom/P4 | 306.4 |
| cunit | sch/tt_typ_typ_T27_Lnom_Hnom | 38.3 |
| cdens | sch/tt_typ_typ_T27_Lnom_Hnom | 1.532 |
| ratio_err | sch/tt_typ_typ_T27_Lnom_Hnom | 0 |
| c_cross | sch/tt_typ_typ_T27_Lnom_Hnom | 0 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P1 | 0.9843 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P2 | 0.9613 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P3 | 0.9917 |
| ratio_sigma_rel | sch/tt_typ_typ_T27_Lnom_Hnom/P4 | 1.014 |
| ratio_sigma | sch/tt_typ_typ_T27_Lnom_Hnom | 0.1302 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P1 | 84.12 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P2 | 84.12 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P3 | 168.2 |
| c | sch/ss_wcs_wcs_T85_Llow_Hlow/P4 | 336.5 |
| cunit | sch/ss_wcs_wcs_T85_Llow_Hlow | 42.06 |
| cdens | sch/ss_wcs_wcs_T85_Llow_Hlow | 1.682 |
| ratio_err | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.0001783 |
| c_cross | sch/ss_wcs_wcs_T85_Llow_Hlow | 0 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P1 | 0.9843 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P2 | 0.9613 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P3 | 0.9914 |
| ratio_sigma_rel | sch/ss_wcs_wcs_T85_Llow_Hlow/P4 | 1.014 |
| ratio_sigma | sch/ss_wcs_wcs_T85_Llow_Hlow | 0.1302 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 69.08 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 69.08 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 138.2 |
| c | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 276.3 |
| cunit | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 34.54 |
| cdens | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.382 |
| ratio_err | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| c_cross | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 0.9841 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 0.9614 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 0.9914 |
| ratio_sigma_rel | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 1.014 |
| ratio_sigma | sch/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.1302 |
| mc_runs | sch | 200 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P1 | 78.31 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P2 | 78.31 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P3 | 156.6 |
| c | rc/tt_typ_typ_T27_Lnom_Hnom/P4 | 313.3 |
| cunit | rc/tt_typ_typ_T27_Lnom_Hnom | 39.16 |
| cdens | rc/tt_typ_typ_T27_Lnom_Hnom | 1.566 |
| ratio_err | rc/tt_typ_typ_T27_Lnom_Hnom | 0.006289 |
| c_cross | rc/tt_typ_typ_T27_Lnom_Hnom | 2.348 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P1 | 1.049 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P2 | 1.027 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P3 | 0.954 |
| ratio_sigma_rel | rc/tt_typ_typ_T27_Lnom_Hnom/P4 | 0.9437 |
| ratio_sigma | rc/tt_typ_typ_T27_Lnom_Hnom | 0.1388 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P1 | 85.83 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P2 | 85.83 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P3 | 171.7 |
| c | rc/ss_wcs_wcs_T85_Llow_Hlow/P4 | 343.3 |
| cunit | rc/ss_wcs_wcs_T85_Llow_Hlow | 42.91 |
| cdens | rc/ss_wcs_wcs_T85_Llow_Hlow | 1.717 |
| ratio_err | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.005811 |
| c_cross | rc/ss_wcs_wcs_T85_Llow_Hlow | 2.348 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P1 | 1.051 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P2 | 1.029 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P3 | 0.9558 |
| ratio_sigma_rel | rc/ss_wcs_wcs_T85_Llow_Hlow/P4 | 0.9457 |
| ratio_sigma | rc/ss_wcs_wcs_T85_Llow_Hlow | 0.1391 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 70.8 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 70.79 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 141.6 |
| c | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 283.2 |
| cunit | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 35.4 |
| cdens | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 1.416 |
| ratio_err | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.006957 |
| c_cross | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 2.348 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P1 | 1.047 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P2 | 1.025 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P3 | 0.9515 |
| ratio_sigma_rel | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh/P4 | 0.9414 |
| ratio_sigma | rc/ff_bcs_bcs_T-40_Lhigh_Hhigh | 0.1385 |
| mc_runs | rc | 200 |

