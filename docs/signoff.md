# Sign-off status

Written by `make` (flow/status.tcl) from build/ on 2026-12-17.

## Targets of the last `make` (2026-12-17 23:25 UTC)

Each target ran in a make of its own, in turn, whatever the ones before it gave; the
targets listed after `status` are not in this table (they had not run when it was written).

| target | verdict | exit | time (s) |
|---|---|---|---|
| caparray | PASS | 0 | 168 |
| comparator | FAIL | 2 | 1970 |
| digital | FAIL | 2 | 5402 |
| tc_small-signoff | PASS | 0 | 18 |
| ladder | PASS | 0 | 144 |
| mirror | PASS | 0 | 189 |
| quad | PASS | 0 | 89 |
| spec | PASS | 0 | 207 |
| tc_small-sch | PASS | 0 | 5 |
| tech | PASS | 0 | 0 |
| tgate | PASS | 0 | 337 |

11 targets before status, 2 failed: comparator, digital.

## Sign-off steps

Each row is one step of flow/signoff.tcl: the tool's own verdict, device counts compared on both sides.

| cell | step | verdict | time (s) | detail |
|---|---|---|---|---|
| cap11 | build | PASS | 0.4 | wrote cap11.gds |
| cap11 | extract | PASS | 0.5 | 16 cap_cmim |
| cap11 | netlist | PASS | 0.1 | 16 cap_cmim |
| cap11 | klayout_drc | PASS | 16.8 | clean |
| cap11 | klayout_lvs | PASS | 7.0 | match, 3 cap_cmim |
| cap11 | netgen_lvs | PASS | 0.0 | match, 16 cap_cmim |
| cap11 | parasitics | PASS | 1.0 | cap11_c.spice, cap11_rc.spice with 16 cap_cmim |
| cap11 | magic_drc | PASS | 1.0 | clean |
| cap1124 | build | PASS | 0.6 | wrote cap1124.gds |
| cap1124 | extract | PASS | 0.5 | 36 cap_cmim |
| cap1124 | netlist | PASS | 0.1 | 36 cap_cmim |
| cap1124 | klayout_drc | PASS | 18.9 | clean |
| cap1124 | klayout_lvs | PASS | 6.5 | match, 5 cap_cmim |
| cap1124 | netgen_lvs | PASS | 0.0 | match, 36 cap_cmim |
| cap1124 | parasitics | PASS | 1.0 | cap1124_c.spice, cap1124_rc.spice with 36 cap_cmim |
| cap1124 | magic_drc | PASS | 1.1 | clean |
| cap1248 | build | PASS | 0.5 | wrote cap1248.gds |
| cap1248 | extract | PASS | 0.5 | 35 cap_cmim |
| cap1248 | netlist | PASS | 0.1 | 35 cap_cmim |
| cap1248 | klayout_drc | PASS | 17.7 | clean |
| cap1248 | klayout_lvs | PASS | 5.7 | match, 5 cap_cmim |
| cap1248 | netgen_lvs | PASS | 0.0 | match, 35 cap_cmim |
| cap1248 | parasitics | PASS | 1.1 | cap1248_c.spice, cap1248_rc.spice with 35 cap_cmim |
| cap1248 | magic_drc | PASS | 1.1 | clean |
| comparator | build | PASS | 0.8 | wrote comparator.gds |
| comparator | extract | PASS | 0.5 | 3 rppd, 31 sg13_lv_nmos, 24 sg13_lv_pmos, 16 npn13G2 |
| comparator | netlist | PASS | 0.2 | 16 npn13G2, 3 rppd, 31 sg13_lv_nmos, 24 sg13_lv_pmos |
| comparator | klayout_drc | PASS | 19.4 | clean |
| comparator | klayout_lvs | PASS | 4.5 | match, 6 npn13g2, 3 rppd, 18 sg13_lv_nmos, 15 sg13_lv_pmos |
| comparator | netgen_lvs | PASS | 0.1 | match, 3 rppd, 31 sg13_lv_nmos, 24 sg13_lv_pmos, 16 npn13G2 |
| comparator | parasitics | PASS | 1.3 | comparator_c.spice, comparator_rc.spice with 3 rppd, 31 sg13_lv_nmos, 24 sg13_lv_pmos, 16 npn13G2 |
| comparator | magic_drc | PASS | 1.3 | clean |
| comparator_stack3 | build | PASS | 2.4 | wrote comparator_stack3.gds |
| comparator_stack3 | extract | PASS | 0.8 | 93 sg13_lv_nmos, 9 rppd, 72 sg13_lv_pmos, 56 npn13G2 |
| comparator_stack3 | netlist | PASS | 0.2 | 56 npn13G2, 9 rppd, 93 sg13_lv_nmos, 72 sg13_lv_pmos |
| comparator_stack3 | klayout_drc | PASS | 22.0 | clean |
| comparator_stack3 | klayout_lvs | PASS | 5.7 | match, 18 npn13g2, 9 rppd, 50 sg13_lv_nmos, 43 sg13_lv_pmos |
| comparator_stack3 | netgen_lvs | PASS | 0.1 | match, 93 sg13_lv_nmos, 9 rppd, 72 sg13_lv_pmos, 56 npn13G2 |
| comparator_stack3 | parasitics | PASS | 2.2 | comparator_stack3_c.spice, comparator_stack3_rc.spice with 93 sg13_lv_nmos, 9 rppd, 72 sg13_lv_pmos, 56 npn13G2 |
| comparator_stack3 | magic_drc | PASS | 1.0 | clean |
| abbar | build | PASS | 0.8 | wrote abbar.gds |
| abbar | extract | PASS | 0.7 | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| abbar | netlist | PASS | 0.3 | 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| abbar | klayout_drc | PASS | 21.7 | clean |
| abbar | klayout_lvs | PASS | 6.4 | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| abbar | netgen_lvs | PASS | 0.1 | match, 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| abbar | parasitics | PASS | 1.9 | abbar_c.spice, abbar_rc.spice with 119 sg13_lv_nmos, 119 sg13_lv_pmos |
| abbar | magic_drc | PASS | 1.9 | clean |
| encoder | build | PASS | 0.6 | wrote encoder.gds |
| encoder | extract | PASS | 0.6 | 36 sg13_lv_nmos, 9 sg13_lv_pmos |
| encoder | netlist | PASS | 0.1 | 36 sg13_lv_nmos, 9 sg13_lv_pmos |
| encoder | klayout_drc | PASS | 24.4 | clean |
| encoder | klayout_lvs | PASS | 6.7 | match, 36 sg13_lv_nmos, 9 sg13_lv_pmos |
| encoder | netgen_lvs | PASS | 0.0 | match, 36 sg13_lv_nmos, 9 sg13_lv_pmos |
| encoder | parasitics | PASS | 1.1 | encoder_c.spice, encoder_rc.spice with 36 sg13_lv_nmos, 9 sg13_lv_pmos |
| encoder | magic_drc | PASS | 1.1 | clean |
| mux | build | PASS | 0.4 | wrote mux.gds |
| mux | extract | PASS | 0.5 | 40 sg13_lv_pmos, 40 sg13_lv_nmos |
| mux | netlist | PASS | 0.2 | 40 sg13_lv_nmos, 40 sg13_lv_pmos |
| mux | klayout_drc | PASS | 20.3 | clean |
| mux | klayout_lvs | PASS | 5.6 | match, 40 sg13_lv_nmos, 40 sg13_lv_pmos |
| mux | netgen_lvs | PASS | 0.0 | match, 40 sg13_lv_pmos, 40 sg13_lv_nmos |
| mux | parasitics | PASS | 1.3 | mux_c.spice, mux_rc.spice with 40 sg13_lv_pmos, 40 sg13_lv_nmos |
| mux | magic_drc | PASS | 1.2 | clean |
| tgate_m | build | PASS | 0.7 | wrote tgate_m.gds |
| tgate_m | extract | PASS | 0.6 | 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | netlist | PASS | 0.1 | 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | klayout_drc | PASS | 21.1 | clean |
| tgate_m | klayout_lvs | PASS | 6.9 | match, 4 sg13_lv_nmos, 4 sg13_lv_pmos |
| tgate_m | netgen_lvs | PASS | 0.0 | match, 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | parasitics | PASS | 1.1 | tgate_m_c.spice, tgate_m_rc.spice with 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | magic_drc | PASS | 1.4 | clean |
| timing | build | PASS | 0.6 | wrote timing.gds |
| timing | extract | PASS | 0.6 | 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| timing | netlist | PASS | 0.2 | 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| timing | klayout_drc | PASS | 22.1 | clean |
| timing | klayout_lvs | PASS | 5.8 | match, 61 sg13_lv_nmos, 61 sg13_lv_pmos |
| timing | netgen_lvs | PASS | 0.1 | match, 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| timing | parasitics | PASS | 1.6 | timing_c.spice, timing_rc.spice with 88 sg13_lv_nmos, 88 sg13_lv_pmos |
| timing | magic_drc | PASS | 1.7 | clean |
| ladder16 | build | PASS | 0.3 | wrote ladder16.gds |
| ladder16 | extract | PASS | 0.3 | 34 rppd |
| ladder16 | netlist | PASS | 0.1 | 34 rppd |
| ladder16 | klayout_drc | PASS | 11.7 | clean |
| ladder16 | klayout_lvs | PASS | 3.5 | match, 18 rppd |
| ladder16 | netgen_lvs | PASS | 0.0 | match, 34 rppd |
| ladder16 | parasitics | PASS | 0.6 | ladder16_c.spice, ladder16_rc.spice with 34 rppd |
| ladder16 | magic_drc | PASS | 0.6 | clean |
| ladder4 | build | PASS | 0.3 | wrote ladder4.gds |
| ladder4 | extract | PASS | 0.3 | 10 rppd |
| ladder4 | netlist | PASS | 0.1 | 10 rppd |
| ladder4 | klayout_drc | PASS | 10.9 | clean |
| ladder4 | klayout_lvs | PASS | 3.8 | match, 6 rppd |
| ladder4 | netgen_lvs | PASS | 0.0 | match, 10 rppd |
| ladder4 | parasitics | PASS | 0.6 | ladder4_c.spice, ladder4_rc.spice with 10 rppd |
| ladder4 | magic_drc | PASS | 0.9 | clean |
| ladder8 | build | PASS | 0.3 | wrote ladder8.gds |
| ladder8 | extract | PASS | 0.3 | 34 rppd |
| ladder8 | netlist | PASS | 0.1 | 34 rppd |
| ladder8 | klayout_drc | PASS | 10.1 | clean |
| ladder8 | klayout_lvs | PASS | 3.4 | match, 10 rppd |
| ladder8 | netgen_lvs | PASS | 0.0 | match, 34 rppd |
| ladder8 | parasitics | PASS | 0.7 | ladder8_c.spice, ladder8_rc.spice with 34 rppd |
| ladder8 | magic_drc | PASS | 0.7 | clean |
| mirror_n11 | build | PASS | 0.4 | wrote mirror_n11.gds |
| mirror_n11 | extract | PASS | 0.4 | 6 sg13_lv_nmos |
| mirror_n11 | netlist | PASS | 0.1 | 6 sg13_lv_nmos |
| mirror_n11 | klayout_drc | PASS | 14.4 | clean |
| mirror_n11 | klayout_lvs | PASS | 5.6 | match, 3 sg13_lv_nmos |
| mirror_n11 | netgen_lvs | PASS | 0.0 | match, 6 sg13_lv_nmos |
| mirror_n11 | parasitics | PASS | 0.8 | mirror_n11_c.spice, mirror_n11_rc.spice with 6 sg13_lv_nmos |
| mirror_n11 | magic_drc | PASS | 0.9 | clean |
| mirror_n12 | build | PASS | 0.5 | wrote mirror_n12.gds |
| mirror_n12 | extract | PASS | 0.3 | 10 sg13_lv_nmos |
| mirror_n12 | netlist | PASS | 0.1 | 10 sg13_lv_nmos |
| mirror_n12 | klayout_drc | PASS | 13.4 | clean |
| mirror_n12 | klayout_lvs | PASS | 4.5 | match, 3 sg13_lv_nmos |
| mirror_n12 | netgen_lvs | PASS | 0.0 | match, 10 sg13_lv_nmos |
| mirror_n12 | parasitics | PASS | 0.8 | mirror_n12_c.spice, mirror_n12_rc.spice with 10 sg13_lv_nmos |
| mirror_n12 | magic_drc | PASS | 0.8 | clean |
| mirror_n14 | build | PASS | 0.5 | wrote mirror_n14.gds |
| mirror_n14 | extract | PASS | 0.4 | 14 sg13_lv_nmos |
| mirror_n14 | netlist | PASS | 0.1 | 14 sg13_lv_nmos |
| mirror_n14 | klayout_drc | PASS | 15.0 | clean |
| mirror_n14 | klayout_lvs | PASS | 5.8 | match, 3 sg13_lv_nmos |
| mirror_n14 | netgen_lvs | PASS | 0.0 | match, 14 sg13_lv_nmos |
| mirror_n14 | parasitics | PASS | 0.9 | mirror_n14_c.spice, mirror_n14_rc.spice with 14 sg13_lv_nmos |
| mirror_n14 | magic_drc | PASS | 1.1 | clean |
| mirror_n23 | build | PASS | 0.5 | wrote mirror_n23.gds |
| mirror_n23 | extract | PASS | 0.4 | 7 sg13_lv_nmos |
| mirror_n23 | netlist | PASS | 0.1 | 7 sg13_lv_nmos |
| mirror_n23 | klayout_drc | PASS | 15.8 | clean |
| mirror_n23 | klayout_lvs | PASS | 5.1 | match, 3 sg13_lv_nmos |
| mirror_n23 | netgen_lvs | PASS | 0.0 | match, 7 sg13_lv_nmos |
| mirror_n23 | parasitics | PASS | 0.9 | mirror_n23_c.spice, mirror_n23_rc.spice with 7 sg13_lv_nmos |
| mirror_n23 | magic_drc | PASS | 0.9 | clean |
| mirror_nc12 | build | PASS | 0.4 | wrote mirror_nc12.gds |
| mirror_nc12 | extract | PASS | 0.4 | 10 sg13_lv_nmos |
| mirror_nc12 | netlist | PASS | 0.1 | 10 sg13_lv_nmos |
| mirror_nc12 | klayout_drc | PASS | 15.8 | clean |
| mirror_nc12 | klayout_lvs | PASS | 5.4 | match, 10 sg13_lv_nmos |
| mirror_nc12 | netgen_lvs | PASS | 0.0 | match, 10 sg13_lv_nmos |
| mirror_nc12 | parasitics | PASS | 0.9 | mirror_nc12_c.spice, mirror_nc12_rc.spice with 10 sg13_lv_nmos |
| mirror_nc12 | magic_drc | PASS | 0.9 | clean |
| mirror_p112 | build | PASS | 0.5 | wrote mirror_p112.gds |
| mirror_p112 | extract | PASS | 0.3 | 12 sg13_lv_pmos |
| mirror_p112 | netlist | PASS | 0.1 | 12 sg13_lv_pmos |
| mirror_p112 | klayout_drc | PASS | 14.1 | clean |
| mirror_p112 | klayout_lvs | PASS | 5.5 | match, 4 sg13_lv_pmos |
| mirror_p112 | netgen_lvs | PASS | 0.0 | match, 12 sg13_lv_pmos |
| mirror_p112 | parasitics | PASS | 0.8 | mirror_p112_c.spice, mirror_p112_rc.spice with 12 sg13_lv_pmos |
| mirror_p112 | magic_drc | PASS | 1.1 | clean |
| quad_e2 | build | PASS | 0.5 | wrote quad_e2.gds |
| quad_e2 | extract | PASS | 0.4 | 16 npn13G2 |
| quad_e2 | netlist | PASS | 0.1 | 16 npn13G2 |
| quad_e2 | klayout_drc | PASS | 12.4 | clean |
| quad_e2 | klayout_lvs | PASS | 4.2 | match, 3 npn13g2 |
| quad_e2 | netgen_lvs | PASS | 0.0 | match, 16 npn13G2 |
| quad_e2 | parasitics | PASS | 0.8 | quad_e2_c.spice, quad_e2_rc.spice with 16 npn13G2 |
| quad_e2 | magic_drc | PASS | 0.7 | clean |
| quad_e4 | build | PASS | 0.6 | wrote quad_e4.gds |
| quad_e4 | extract | PASS | 0.4 | 24 npn13G2 |
| quad_e4 | netlist | PASS | 0.1 | 24 npn13G2 |
| quad_e4 | klayout_drc | PASS | 14.4 | clean |
| quad_e4 | klayout_lvs | PASS | 3.8 | match, 3 npn13g2 |
| quad_e4 | netgen_lvs | PASS | 0.0 | match, 24 npn13G2 |
| quad_e4 | parasitics | PASS | 0.8 | quad_e4_c.spice, quad_e4_rc.spice with 24 npn13G2 |
| quad_e4 | magic_drc | PASS | 0.8 | clean |
| tc_small | build | PASS | 0.3 | wrote tc_small.gds |
| tc_small | extract | PASS | 0.3 | 1 rppd, 1 cap_cmim, 1 sg13_lv_nmos |
| tc_small | netlist | PASS | 0.1 | 1 sg13_lv_nmos, 1 rppd, 1 cap_cmim |
| tc_small | klayout_drc | PASS | 11.3 | clean |
| tc_small | klayout_lvs | PASS | 3.5 | match, 1 cap_cmim, 1 rppd, 1 sg13_lv_nmos |
| tc_small | netgen_lvs | PASS | 0.0 | match, 1 rppd, 1 cap_cmim, 1 sg13_lv_nmos |
| tc_small | parasitics | PASS | 0.5 | tc_small_c.spice, tc_small_rc.spice with 1 rppd, 1 cap_cmim, 1 sg13_lv_nmos |
| tc_small | magic_drc | PASS | 0.6 | clean |
| tgate_l | build | PASS | 0.4 | wrote tgate_l.gds |
| tgate_l | extract | PASS | 0.3 | 36 sg13_lv_nmos, 36 sg13_lv_pmos |
| tgate_l | netlist | PASS | 0.1 | 36 sg13_lv_nmos, 36 sg13_lv_pmos |
| tgate_l | klayout_drc | PASS | 13.3 | clean |
| tgate_l | klayout_lvs | PASS | 3.7 | match, 4 sg13_lv_nmos, 4 sg13_lv_pmos |
| tgate_l | netgen_lvs | PASS | 0.0 | match, 36 sg13_lv_nmos, 36 sg13_lv_pmos |
| tgate_l | parasitics | PASS | 0.7 | tgate_l_c.spice, tgate_l_rc.spice with 36 sg13_lv_nmos, 36 sg13_lv_pmos |
| tgate_l | magic_drc | PASS | 0.9 | clean |
| tgate_m | build | PASS | 0.4 | wrote tgate_m.gds |
| tgate_m | extract | PASS | 0.3 | 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | netlist | PASS | 0.1 | 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | klayout_drc | PASS | 11.4 | clean |
| tgate_m | klayout_lvs | PASS | 3.6 | match, 4 sg13_lv_nmos, 4 sg13_lv_pmos |
| tgate_m | netgen_lvs | PASS | 0.0 | match, 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | parasitics | PASS | 0.6 | tgate_m_c.spice, tgate_m_rc.spice with 20 sg13_lv_nmos, 20 sg13_lv_pmos |
| tgate_m | magic_drc | PASS | 0.8 | clean |
| tgate_s | build | PASS | 0.3 | wrote tgate_s.gds |
| tgate_s | extract | PASS | 0.3 | 10 sg13_lv_pmos, 10 sg13_lv_nmos |
| tgate_s | netlist | PASS | 0.1 | 10 sg13_lv_nmos, 10 sg13_lv_pmos |
| tgate_s | klayout_drc | PASS | 11.6 | clean |
| tgate_s | klayout_lvs | PASS | 3.5 | match, 4 sg13_lv_nmos, 4 sg13_lv_pmos |
| tgate_s | netgen_lvs | PASS | 0.0 | match, 10 sg13_lv_pmos, 10 sg13_lv_nmos |
| tgate_s | parasitics | PASS | 0.6 | tgate_s_c.spice, tgate_s_rc.spice with 10 sg13_lv_pmos, 10 sg13_lv_nmos |
| tgate_s | magic_drc | PASS | 0.7 | clean |

25 cells, 25 pass, 0 fail.
