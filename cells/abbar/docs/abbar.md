# abbar

Written by `make digital` (cells/timing/bench/digital.tcl, datasheet.tcl) from the build in
build/digital/abbar: do not edit by hand. Static CMOS on sg13_lv, drawn by
lib/matchgrid/logic.tcl from the gate list cells/abbar/gates.tcl.

## Function

```
Gate list of the AB-bar row (issue 8): 15 thermometer inputs T1..T15 (T1 = lowest comparator)
to the one-of-15 code C1..C15 (Ck = 1 for a thermometer code with k ones; none for 0 ones).
Single-bubble tolerance (docs/spec.md section 5): each input is first replaced by the majority of
itself and its two neighbours, Mk = maj(T[k-1], Tk, T[k+1]) with T0 = 1 and T16 = 0, then the
AB-bar row takes Ck = Mk . !M[k+1] (C15 = M15).
Corrected: every isolated bubble (one input that differs from both neighbours), so
- a 0 inside the ones, two or more below the transition, or a 1 inside the zeros, two or
more above it: output exact;
- the two bubbles next to the transition (1..1 0 1 | 0.. and ..1 | 0 1 0..): output one LSB
below / above the transition (1 LSB error, within the spec's "no further than 1 LSB").
Not corrected: two adjacent wrong inputs (a double bubble) -- the majority cannot see it.
Gates per bit: maj3b (10 T, mkb = !Mk), inv (Mk), nor2 (Ck = !(mkb_k + M[k+1])), sized to
drive the long C line and its ROM gates (three stages: a NAND2 + inverter version was slower).
Ports: VDD T1..T15 C1..C15 VSS
```

## Layout

- size: 160.7 x 14.3 um (2300 um^2), 7 routing tracks
- devices (extracted): 119 sg13_lv_pmos, 119 sg13_lv_nmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.4 s | wrote abbar.gds |
| extract | PASS | 0.4 s | 119 sg13_lv_pmos, 119 sg13_lv_nmos |
| netlist | PASS | 0.2 s | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| klayout_drc | PASS | 9.3 s | clean |
| klayout_lvs | PASS | 2.9 s | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| netgen_lvs | PASS | 0.0 s | match, 119 sg13_lv_pmos, 119 sg13_lv_nmos |
| parasitics | PASS | 1.0 s | abbar_c.spice, abbar_rc.spice with 119 sg13_lv_pmos, 119 sg13_lv_nmos |
| magic_drc | PASS | 0.9 s | clean |

## Benches (extracted netlist abbar_c.spice)

Truth table of abbar + encoder (cells/encoder/bench/tb_encoder.tcl), one code per 800 ps.

### All 16 codes and all 210 single-bubble codes, corners `ci`

| corner | codes_bad | valid_bad | bubble_err | settle | power_abbar | power_encoder | istatic |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | 0 .. 0 | 0 .. 1 | - .. 600 | - .. 2 | - .. 1 | - .. 750 |
| tt_T27_Lnom | 0 | 0 | 1 | 538.065 | 0.05 | 0.276 | 429.666 |
| ss_T85_Llow | **19** | **6** | **7** | **799.972** | 0.04 | 0.155 | 268.177 |
| ff_T-40_Lhigh | 0 | 0 | 1 | 366.132 | 0.062 | 0.486 | 702.285 |

checker: 21 checked, 17 passed, 4 failed

### 16 codes and the 28 bubbles next to the transition, corners `digital`

| corner | codes_bad | valid_bad | bubble_err | settle | power_abbar | power_encoder | istatic |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | 0 .. 0 | 0 .. 1 | - .. 600 | - .. 2 | - .. 1 | - .. 750 |
| tt_T-40_Llow | 0 | 0 | 1 | **643.072** | 0.106 | 0.243 | 364.251 |
| tt_T-40_Lnom | 0 | 0 | 1 | 508.252 | 0.132 | 0.353 | 490.195 |
| tt_T-40_Lhigh | 0 | 0 | 1 | 422.67 | 0.16 | 0.487 | 628.221 |
| tt_T27_Llow | 0 | 0 | 1 | **667.45** | 0.107 | 0.222 | 322.288 |
| tt_T27_Lnom | 0 | 0 | 1 | 538.065 | 0.133 | 0.318 | 429.666 |
| tt_T27_Lhigh | 0 | 0 | 1 | 453.95 | 0.162 | 0.436 | 547.624 |
| tt_T85_Llow | 0 | 0 | 1 | **686.636** | 0.109 | 0.211 | 300.665 |
| tt_T85_Lnom | 0 | 0 | 1 | 563.689 | 0.135 | 0.3 | 395.912 |
| tt_T85_Lhigh | 0 | 0 | 1 | 481.772 | 0.165 | 0.407 | 500.353 |
| ss_T-40_Llow | **5** | **3** | **3** | **771.467** | 0.104 | 0.217 | 324.424 |
| ss_T-40_Lnom | 0 | 0 | 1 | 593.525 | 0.129 | 0.32 | 438.315 |
| ss_T-40_Lhigh | 0 | 0 | 1 | 484.425 | 0.157 | 0.449 | 572.192 |
| ss_T27_Llow | **11** | **5** | **7** | **797.159** | 0.105 | 0.198 | 286.641 |
| ss_T27_Lnom | 0 | 0 | 1 | **634.108** | 0.131 | 0.288 | 382.394 |
| ss_T27_Lhigh | 0 | 0 | 1 | 524.567 | 0.159 | 0.4 | 496.781 |
| ss_T85_Llow | **13** | **6** | **7** | **799.946** | 0.106 | 0.188 | 267.962 |
| ss_T85_Lnom | 0 | 0 | 1 | **666.04** | 0.132 | 0.27 | 350.516 |
| ss_T85_Lhigh | 0 | 0 | 1 | 558.601 | 0.161 | 0.372 | 450.857 |
| ff_T-40_Llow | 0 | 0 | 1 | 530.427 | 0.108 | 0.276 | 423.469 |
| ff_T-40_Lnom | 0 | 0 | 1 | 431.114 | 0.134 | 0.394 | 557.41 |
| ff_T-40_Lhigh | 0 | 0 | 1 | 366.132 | 0.163 | 0.537 | 702.285 |
| ff_T27_Llow | 0 | 0 | 1 | 551.886 | 0.109 | 0.252 | 376.051 |
| ff_T27_Lnom | 0 | 0 | 1 | 456.877 | 0.136 | 0.357 | 490.761 |
| ff_T27_Lhigh | 0 | 0 | 1 | 393.183 | 0.166 | 0.483 | 614.997 |
| ff_T85_Llow | 0 | 0 | 1 | 570.92 | 0.111 | 0.24 | 351.306 |
| ff_T85_Lnom | 0 | 0 | 1 | 480.212 | 0.139 | 0.336 | 453.68 |
| ff_T85_Lhigh | 0 | 0 | 1 | 417.906 | 0.169 | 0.452 | 564.417 |
| sf_T-40_Llow | 0 | 0 | 1 | **647.95** | 0.106 | 0.258 | 393.387 |
| sf_T-40_Lnom | 0 | 0 | 1 | 512.15 | 0.132 | 0.372 | 523.568 |
| sf_T-40_Lhigh | 0 | 0 | 1 | 426.502 | 0.16 | 0.511 | 665.352 |
| sf_T27_Llow | 0 | 0 | 1 | **672.575** | 0.107 | 0.236 | 348.545 |
| sf_T27_Lnom | 0 | 0 | 1 | 542.681 | 0.133 | 0.336 | 459.687 |
| sf_T27_Lhigh | 0 | 0 | 1 | 458.682 | 0.162 | 0.457 | 580.94 |
| sf_T85_Llow | 0 | 0 | 1 | **692.336** | 0.109 | 0.224 | 325.317 |
| sf_T85_Lnom | 0 | 0 | 1 | 568.828 | 0.135 | 0.316 | 424.168 |
| sf_T85_Lhigh | 0 | 0 | 1 | 486.966 | 0.165 | 0.427 | 531.857 |
| fs_T-40_Llow | 0 | 0 | 1 | **634.947** | 0.105 | 0.231 | 341.079 |
| fs_T-40_Lnom | 0 | 0 | 1 | 501.516 | 0.131 | 0.338 | 464.557 |
| fs_T-40_Lhigh | 0 | 0 | 1 | 416.617 | 0.16 | 0.469 | 600.838 |
| fs_T27_Llow | 0 | 0 | 1 | **661.943** | 0.107 | 0.211 | 300.947 |
| fs_T27_Lnom | 0 | 0 | 1 | 532.668 | 0.133 | 0.304 | 406.0 |
| fs_T27_Lhigh | 0 | 0 | 1 | 448.52 | 0.162 | 0.419 | 522.364 |
| fs_T85_Llow | 0 | 0 | 1 | **682.049** | 0.108 | 0.201 | 280.247 |
| fs_T85_Lnom | 0 | 0 | 1 | 559.001 | 0.135 | 0.286 | 373.028 |
| fs_T85_Lhigh | 0 | 0 | 1 | 476.909 | 0.164 | 0.391 | 475.578 |

checker: 315 checked, 292 passed, 23 failed
