# mux

Written by `make digital` (cells/timing/bench/digital.tcl, datasheet.tcl) from the build in
build/digital/mux: do not edit by hand. Static CMOS on sg13_lv, drawn by
lib/matchgrid/logic.tcl from the gate list cells/mux/gates.tcl.

## Function

```
Gate list of the 4:1 output mux (issue 8, seed paper section 3.3): four 4-bit channel words
W<k>_<b> (channel k = 0..3, bit b = 0..3) onto one 4-bit output O0..O3 in channel order, with
the one-hot selects SEL0..SEL3 of the timing block (SELk high during channel k's 200 ps slot).
Per bit, two stages: x01 = !(SEL0.W0_b + SEL1.W1_b), x23 = !(SEL2.W2_b + SEL3.W3_b) (aoi22),
Ob = !(x01 . x23) (nand2) = OR over k of SELk . Wk_b. (A four-stage NAND-NAND-NOR-INV mux was
250 ps slow at ss: the latency spread over corners must fit in the 200 ps slot.)
Each SEL line drives 4 aoi22 inputs (one per bit).
Ports: VDD SEL0..SEL3 W0_0..W0_3 W1_0 .. W3_3 O0..O3 VSS
```

## Layout

- size: 53.2 x 19.4 um (1033 um^2), 8 routing tracks
- devices (extracted): 40 sg13_lv_pmos, 40 sg13_lv_nmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.3 s | wrote mux.gds |
| extract | PASS | 0.3 s | 40 sg13_lv_pmos, 40 sg13_lv_nmos |
| netlist | PASS | 0.2 s | 40 sg13_lv_nmos, 40 sg13_lv_pmos |
| klayout_drc | PASS | 13.6 s | clean |
| klayout_lvs | PASS | 3.7 s | match, 40 sg13_lv_nmos, 40 sg13_lv_pmos |
| netgen_lvs | PASS | 0.0 s | match, 40 sg13_lv_pmos, 40 sg13_lv_nmos |
| parasitics | PASS | 0.7 s | mux_c.spice, mux_rc.spice with 40 sg13_lv_pmos, 40 sg13_lv_nmos |
| magic_drc | PASS | 0.7 s | clean |

## Benches (extracted netlist mux_c.spice)

Channel order, output margins and data set-up/hold at 5 GS/s (cells/mux/bench/tb_mux.tcl).

| corner | order_bad | latency | setup_margin | hold_margin | data_tsu | data_th | power |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | - .. 240 | 10 .. - | 10 .. - | - .. 250 | - .. 100 | - .. 2 |
| tt_T-40_Llow | 0 | 176.14 | 63.86 | 62.34 | 180.0 | -128.00 | 0.75 |
| tt_T-40_Lnom | 0 | 141.34 | 98.66 | 39.98 | 168.0 | -128.00 | 0.96 |
| tt_T-40_Lhigh | 0 | 119.46 | 120.54 | 24.79 | 144.0 | -92.0 | 1.18 |
| tt_T27_Llow | 0 | 177.38 | 62.62 | 61.93 | 180.0 | -128.00 | 0.76 |
| tt_T27_Lnom | 0 | 145.58 | 94.42 | 41.54 | 168.0 | -128.00 | 0.97 |
| tt_T27_Lhigh | 0 | 124.97 | 115.03 | 27.24 | 168.0 | -92.0 | 1.19 |
| tt_T85_Llow | 0 | 181.86 | 58.14 | 58.53 | 192.0 | -128.00 | 0.77 |
| tt_T85_Lnom | 0 | 151.68 | 88.32 | 42.39 | 180.0 | -128.00 | 0.98 |
| tt_T85_Lhigh | 0 | 131.56 | 108.44 | 29.10 | 168.0 | -92.0 | 1.21 |
| ss_T-40_Llow | 0 | 210.35 | 29.65 | 66.28 | 228.0 | -128.00 | 0.71 |
| ss_T-40_Lnom | 0 | 163.64 | 76.36 | 58.57 | 180.0 | -128.00 | 0.93 |
| ss_T-40_Lhigh | 0 | 136.32 | 103.68 | 38.68 | 168.0 | -128.00 | 1.15 |
| ss_T27_Llow | 0 | 214.83 | 25.17 | 59.88 | 228.0 | -128.00 | 0.71 |
| ss_T27_Lnom | 0 | 170.41 | 69.59 | 61.40 | 180.0 | -128.00 | 0.94 |
| ss_T27_Lhigh | 0 | 144.26 | 95.74 | 42.68 | 168.0 | -128.00 | 1.16 |
| ss_T85_Llow | 0 | 227.45 | 12.55 | 39.77 | 228.0 | -92.0 | 0.71 |
| ss_T85_Lnom | 0 | 178.46 | 61.54 | 62.47 | 180.0 | -128.00 | 0.95 |
| ss_T85_Lhigh | 0 | 152.71 | 87.29 | 45.30 | 180.0 | -128.00 | 1.18 |
| ff_T-40_Llow | 0 | 148.57 | 91.43 | 39.71 | 180.0 | -128.00 | 0.78 |
| ff_T-40_Lnom | 0 | 122.48 | 117.52 | 23.00 | 168.0 | -92.0 | 0.99 |
| ff_T-40_Lhigh | 0 | 105.43 | 134.57 | 11.82 | 144.0 | -80.0 | 1.21 |
| ff_T27_Llow | 0 | 150.32 | 89.68 | 39.38 | 180.0 | -128.00 | 0.79 |
| ff_T27_Lnom | 0 | 126.33 | 113.67 | 24.10 | 168.0 | -92.0 | 1.00 |
| ff_T27_Lhigh | 0 | 110.18 | 129.82 | 13.59 | 144.0 | -80.0 | 1.23 |
| ff_T85_Llow | 0 | 154.78 | 85.22 | 38.86 | 180.0 | -128.00 | 0.80 |
| ff_T85_Lnom | 0 | 131.81 | 108.19 | 24.99 | 168.0 | -92.0 | 1.02 |
| ff_T85_Lhigh | 0 | 115.98 | 124.02 | 15.14 | 168.0 | -80.0 | 1.25 |
| sf_T-40_Llow | 0 | 181.45 | 58.55 | 56.11 | 192.0 | -128.00 | 0.75 |
| sf_T-40_Lnom | 0 | 144.44 | 95.56 | 36.25 | 180.0 | -128.00 | 0.97 |
| sf_T-40_Lhigh | 0 | 121.47 | 118.53 | 21.88 | 168.0 | -92.0 | 1.19 |
| sf_T27_Llow | 0 | 182.46 | 57.54 | 54.52 | 192.0 | -128.00 | 0.76 |
| sf_T27_Lnom | 0 | 148.72 | 91.28 | 37.73 | 180.0 | -128.00 | 0.97 |
| sf_T27_Lhigh | 0 | 127.10 | 112.90 | 24.23 | 168.0 | -92.0 | 1.20 |
| sf_T85_Llow | 0 | 186.72 | 53.28 | 49.27 | 192.0 | -128.00 | 0.77 |
| sf_T85_Lnom | 0 | 154.80 | 85.20 | 38.63 | 180.0 | -128.00 | 0.99 |
| sf_T85_Lhigh | 0 | 133.67 | 106.33 | 26.06 | 168.0 | -92.0 | 1.22 |
| fs_T-40_Llow | 0 | 171.41 | 68.59 | 67.14 | 180.0 | -128.00 | 0.75 |
| fs_T-40_Lnom | 0 | 138.91 | 101.09 | 43.08 | 168.0 | -128.00 | 0.95 |
| fs_T-40_Lhigh | 0 | 118.10 | 121.90 | 27.03 | 144.0 | -92.0 | 1.17 |
| fs_T27_Llow | 0 | 174.04 | 65.96 | 67.01 | 180.0 | -128.00 | 0.76 |
| fs_T27_Lnom | 0 | 143.94 | 96.06 | 45.03 | 168.0 | -128.00 | 0.96 |
| fs_T27_Lhigh | 0 | 124.18 | 115.82 | 29.86 | 144.0 | -128.00 | 1.18 |
| fs_T85_Llow | 0 | 179.27 | 60.73 | 65.20 | 180.0 | -128.00 | 0.77 |
| fs_T85_Lnom | 0 | 150.48 | 89.52 | 46.02 | 168.0 | -128.00 | 0.97 |
| fs_T85_Lhigh | 0 | 131.13 | 108.87 | 31.93 | 168.0 | -128.00 | 1.20 |

checker: 315 checked, 315 passed, 0 failed
