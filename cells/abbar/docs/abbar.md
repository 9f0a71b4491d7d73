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
| build | PASS | 0.9 s | wrote abbar.gds |
| extract | PASS | 1.3 s | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| netlist | PASS | 0.5 s | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| klayout_drc | PASS | 41.3 s | clean |
| klayout_lvs | PASS | 7.0 s | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| netgen_lvs | PASS | 0.1 s | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| parasitics | PASS | 2.5 s | abbar_c.spice, abbar_rc.spice with 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| magic_drc | PASS | 2.5 s | clean |

## Benches (extracted netlist abbar_c.spice)

Truth table of abbar + encoder (cells/encoder/bench/tb_encoder.tcl), one code per 800 ps.

### All 16 codes and all 210 single-bubble codes, corners `ci`

| corner | codes_bad | valid_bad | bubble_err | settle | power_abbar | power_encoder | istatic |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | 0 .. 0 | 0 .. 1 | - .. 600 | - .. 2 | - .. 1 | - .. 750 |
| tt_T27_Lnom | 0 | 0 | 1 | 464.494 | 0.069 | 0.451 | 599.414 |
| ss_T85_Llow | 0 | 0 | 1 | **633.862** | 0.055 | 0.397 | 602.420 |
| ff_T-40_Lhigh | 0 | 0 | 1 | 396.120 | 0.086 | 0.505 | 604.968 |

checker: 21 checked, 20 passed, 1 failed

### 16 codes and the 28 bubbles next to the transition, corners `digital`

| corner | codes_bad | valid_bad | bubble_err | settle | power_abbar | power_encoder | istatic |
|---|---|---|---|---|---|---|---|
| limits | 0 .. 0 | 0 .. 0 | 0 .. 1 | - .. 600 | - .. 2 | - .. 1 | - .. 750 |
| tt_T-40_Llow | 0 | 0 | 1 | 523.168 | 0.144 | 0.438 | 598.257 |
| tt_T-40_Lnom | 0 | 0 | 1 | 466.679 | 0.179 | 0.500 | 600.980 |
| tt_T-40_Lhigh | 0 | 0 | 1 | 434.433 | 0.218 | 0.564 | 603.531 |
| tt_T27_Llow | 0 | 0 | 1 | 515.229 | 0.145 | 0.437 | 595.984 |
| tt_T27_Lnom | 0 | 0 | 1 | 464.494 | 0.181 | 0.500 | 599.394 |
| tt_T27_Lhigh | 0 | 0 | 1 | 435.011 | 0.221 | 0.563 | 602.285 |
| tt_T85_Llow | 0 | 0 | 1 | 514.586 | 0.148 | 0.436 | 593.822 |
| tt_T85_Lnom | 0 | 0 | 1 | 467.720 | 0.184 | 0.499 | 597.987 |
| tt_T85_Lhigh | 0 | 0 | 1 | 439.918 | 0.225 | 0.564 | 601.292 |
| ss_T-40_Llow | 0 | 0 | 1 | **600.449** | 0.140 | 0.434 | 604.723 |
| ss_T-40_Lnom | 0 | 0 | 1 | 520.295 | 0.175 | 0.497 | 600.403 |
| ss_T-40_Lhigh | 0 | 0 | 1 | 477.240 | 0.213 | 0.561 | 602.556 |
| ss_T27_Llow | 0 | 0 | 1 | **604.444** | 0.142 | 0.432 | 603.479 |
| ss_T27_Lnom | 0 | 0 | 1 | 522.863 | 0.177 | 0.496 | 598.943 |
| ss_T27_Lhigh | 0 | 0 | 1 | 482.137 | 0.216 | 0.560 | 601.378 |
| ss_T85_Llow | 0 | 0 | 1 | **601.232** | 0.144 | 0.431 | 602.241 |
| ss_T85_Lnom | 0 | 0 | 1 | 528.455 | 0.180 | 0.495 | 597.609 |
| ss_T85_Lhigh | 0 | 0 | 1 | 489.578 | 0.219 | 0.559 | 600.343 |
| ff_T-40_Llow | 0 | 0 | 1 | 457.978 | 0.147 | 0.442 | 598.963 |
| ff_T-40_Lnom | 0 | 0 | 1 | 418.384 | 0.182 | 0.504 | 602.250 |
| ff_T-40_Lhigh | 0 | 0 | 1 | 396.120 | 0.222 | 0.568 | 604.955 |
| ff_T27_Llow | 0 | 0 | 1 | 451.726 | 0.149 | 0.441 | 596.913 |
| ff_T27_Lnom | 0 | 0 | 1 | 416.415 | 0.185 | 0.504 | 600.780 |
| ff_T27_Lhigh | 0 | 0 | 1 | 396.181 | 0.226 | 0.568 | 603.761 |
| ff_T85_Llow | 0 | 0 | 1 | 452.442 | 0.152 | 0.441 | 595.043 |
| ff_T85_Lnom | 0 | 0 | 1 | 419.829 | 0.190 | 0.504 | 599.599 |
| ff_T85_Lhigh | 0 | 0 | 1 | 400.747 | 0.232 | 0.570 | 602.940 |
| sf_T-40_Llow | 0 | 0 | 1 | 544.094 | 0.144 | 0.438 | 599.400 |
| sf_T-40_Lnom | 0 | 0 | 1 | 482.960 | 0.179 | 0.501 | 601.995 |
| sf_T-40_Lhigh | 0 | 0 | 1 | 448.595 | 0.218 | 0.564 | 604.483 |
| sf_T27_Llow | 0 | 0 | 1 | 536.948 | 0.146 | 0.437 | 597.272 |
| sf_T27_Lnom | 0 | 0 | 1 | 482.087 | 0.182 | 0.500 | 600.544 |
| sf_T27_Lhigh | 0 | 0 | 1 | 450.626 | 0.221 | 0.564 | 603.331 |
| sf_T85_Llow | 0 | 0 | 1 | 536.799 | 0.148 | 0.436 | 595.264 |
| sf_T85_Lnom | 0 | 0 | 1 | 486.157 | 0.185 | 0.500 | 599.291 |
| sf_T85_Lhigh | 0 | 0 | 1 | 456.450 | 0.225 | 0.565 | 602.463 |
| fs_T-40_Llow | 0 | 0 | 1 | 502.030 | 0.143 | 0.438 | 597.422 |
| fs_T-40_Lnom | 0 | 0 | 1 | 450.224 | 0.178 | 0.500 | 600.155 |
| fs_T-40_Lhigh | 0 | 0 | 1 | 420.267 | 0.217 | 0.563 | 602.734 |
| fs_T27_Llow | 0 | 0 | 1 | 495.685 | 0.145 | 0.436 | 595.127 |
| fs_T27_Lnom | 0 | 0 | 1 | 448.583 | 0.181 | 0.499 | 598.489 |
| fs_T27_Lhigh | 0 | 0 | 1 | 420.948 | 0.220 | 0.563 | 601.428 |
| fs_T85_Llow | 0 | 0 | 1 | 495.658 | 0.147 | 0.435 | 592.919 |
| fs_T85_Lnom | 0 | 0 | 1 | 451.954 | 0.184 | 0.498 | 596.982 |
| fs_T85_Lhigh | 0 | 0 | 1 | 425.807 | 0.224 | 0.563 | 600.344 |

checker: 315 checked, 312 passed, 3 failed
