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
Sizes raised (maj3b 2.4/4.8, inv 2.0/4.0, nor2 1.6/6.0) after the extracted row took about
240 ps from T to C at ss/85 C/1.08 V, leaving the ROM too little of the 800 ps period.
Ports: VDD T1..T15 C1..C15 VSS
```

## Layout

- size: 160.7 x 17.1 um (2750 um^2), 7 routing tracks
- devices (extracted): 119 sg13_lv_nmos, 119 sg13_lv_pmos

## Sign-off (flow/signoff.tcl)

| step | verdict | time | detail |
|---|---|---|---|
| build | PASS | 0.8 s | wrote abbar.gds |
| extract | PASS | 1.0 s | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| netlist | PASS | 0.4 s | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| klayout_drc | PASS | 37.4 s | clean |
| klayout_lvs | PASS | 8.8 s | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| netgen_lvs | PASS | 0.1 s | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| parasitics | PASS | 2.1 s | abbar_c.spice, abbar_rc.spice with 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| magic_drc | PASS | 2.2 s | clean |

## Benches (extracted netlist abbar_c.spice)

Truth table of abbar + encoder (cells/encoder/bench/tb_encoder.tcl), one code per 800 ps.

### All 16 codes and all 210 single-bubble codes, corners `ci`

| corner | codes_bad | valid_bad | bubble_err | settle | power_abbar | power_encoder | istatic |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | 0 .. 0 | 0 .. 1 | - .. 600 | - .. 2 | - .. 1 | - .. 750 |
| tt_T27_Lnom | 0 | 0 | 1 | 478.453 | 0.069 | 0.277 | 429.672 |
| ss_T85_Llow | 0 | 0 | 1 | **738.433** | 0.054 | 0.156 | 268.940 |
| ff_T-40_Lhigh | 0 | 0 | 1 | 326.184 | 0.085 | 0.487 | 702.285 |

checker: 21 checked, 20 passed, 1 failed

### 16 codes and the 28 bubbles next to the transition, corners `digital`

| corner | codes_bad | valid_bad | bubble_err | settle | power_abbar | power_encoder | istatic |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | 0 .. 0 | 0 .. 1 | - .. 600 | - .. 2 | - .. 1 | - .. 750 |
| tt_T-40_Llow | 0 | 0 | 1 | 573.228 | 0.142 | 0.247 | 364.424 |
| tt_T-40_Lnom | 0 | 0 | 1 | 452.991 | 0.177 | 0.357 | 490.197 |
| tt_T-40_Lhigh | 0 | 0 | 1 | 376.420 | 0.216 | 0.492 | 628.221 |
| tt_T27_Llow | 0 | 0 | 1 | 594.077 | 0.144 | 0.225 | 322.497 |
| tt_T27_Lnom | 0 | 0 | 1 | 478.453 | 0.180 | 0.322 | 429.672 |
| tt_T27_Lhigh | 0 | 0 | 1 | 402.891 | 0.219 | 0.441 | 547.624 |
| tt_T85_Llow | 0 | 0 | 1 | **608.287** | 0.147 | 0.215 | 300.940 |
| tt_T85_Lnom | 0 | 0 | 1 | 498.575 | 0.183 | 0.304 | 395.929 |
| tt_T85_Lhigh | 0 | 0 | 1 | 425.030 | 0.223 | 0.412 | 500.361 |
| ss_T-40_Llow | 0 | 0 | 1 | **687.118** | 0.140 | 0.221 | 325.278 |
| ss_T-40_Lnom | 0 | 0 | 1 | 528.565 | 0.174 | 0.325 | 438.397 |
| ss_T-40_Lhigh | 0 | 0 | 1 | 430.885 | 0.212 | 0.453 | 572.193 |
| ss_T27_Llow | 0 | 0 | 1 | **719.261** | 0.141 | 0.201 | 287.655 |
| ss_T27_Lnom | 0 | 0 | 1 | 563.841 | 0.176 | 0.292 | 382.577 |
| ss_T27_Lhigh | 0 | 0 | 1 | 465.546 | 0.215 | 0.405 | 496.789 |
| ss_T85_Llow | 0 | 0 | 1 | **738.433** | 0.143 | 0.191 | 268.764 |
| ss_T85_Lnom | 0 | 0 | 1 | 590.029 | 0.179 | 0.274 | 350.843 |
| ss_T85_Lhigh | 0 | 0 | 1 | 493.735 | 0.218 | 0.376 | 450.880 |
| ff_T-40_Llow | 0 | 0 | 1 | 473.347 | 0.145 | 0.280 | 423.471 |
| ff_T-40_Lnom | 0 | 0 | 1 | 384.593 | 0.181 | 0.399 | 557.410 |
| ff_T-40_Lhigh | 0 | 0 | 1 | 326.184 | 0.221 | 0.542 | 702.285 |
| ff_T27_Llow | 0 | 0 | 1 | 491.084 | 0.148 | 0.256 | 376.057 |
| ff_T27_Lnom | 0 | 0 | 1 | 405.885 | 0.184 | 0.361 | 490.765 |
| ff_T27_Lhigh | 0 | 0 | 1 | 348.388 | 0.225 | 0.488 | 615.001 |
| ff_T85_Llow | 0 | 0 | 1 | 504.684 | 0.151 | 0.244 | 351.335 |
| ff_T85_Lnom | 0 | 0 | 1 | 423.489 | 0.188 | 0.341 | 453.712 |
| ff_T85_Lhigh | 0 | 0 | 1 | 367.399 | 0.230 | 0.457 | 564.458 |
| sf_T-40_Llow | 0 | 0 | 1 | 575.210 | 0.143 | 0.261 | 393.499 |
| sf_T-40_Lnom | 0 | 0 | 1 | 454.951 | 0.178 | 0.376 | 523.569 |
| sf_T-40_Lhigh | 0 | 0 | 1 | 378.675 | 0.216 | 0.515 | 665.352 |
| sf_T27_Llow | 0 | 0 | 1 | 596.549 | 0.145 | 0.239 | 348.679 |
| sf_T27_Lnom | 0 | 0 | 1 | 481.138 | 0.180 | 0.340 | 459.689 |
| sf_T27_Lhigh | 0 | 0 | 1 | 405.978 | 0.220 | 0.462 | 580.940 |
| sf_T85_Llow | 0 | 0 | 1 | **611.541** | 0.147 | 0.227 | 325.498 |
| sf_T85_Lnom | 0 | 0 | 1 | 501.825 | 0.183 | 0.320 | 424.176 |
| sf_T85_Lhigh | 0 | 0 | 1 | 428.533 | 0.224 | 0.432 | 531.860 |
| fs_T-40_Llow | 0 | 0 | 1 | 568.126 | 0.142 | 0.235 | 341.335 |
| fs_T-40_Lnom | 0 | 0 | 1 | 448.317 | 0.177 | 0.342 | 464.560 |
| fs_T-40_Lhigh | 0 | 0 | 1 | 371.959 | 0.215 | 0.474 | 600.839 |
| fs_T27_Llow | 0 | 0 | 1 | 590.969 | 0.144 | 0.214 | 301.279 |
| fs_T27_Lnom | 0 | 0 | 1 | 474.841 | 0.179 | 0.309 | 406.011 |
| fs_T27_Lhigh | 0 | 0 | 1 | 398.953 | 0.219 | 0.424 | 522.366 |
| fs_T85_Llow | 0 | 0 | 1 | **605.754** | 0.146 | 0.204 | 280.680 |
| fs_T85_Lnom | 0 | 0 | 1 | 495.502 | 0.182 | 0.290 | 373.063 |
| fs_T85_Lhigh | 0 | 0 | 1 | 421.561 | 0.223 | 0.396 | 475.595 |

checker: 315 checked, 309 passed, 6 failed
