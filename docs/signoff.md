# Sign-off status

Written by `make` (flow/status.tcl) from the sign-off runs under build/ on 2026-12-16.
Each row is one step of flow/signoff.tcl: the tool's own verdict, device counts compared on both sides.

| cell | step | verdict | time (s) | detail |
|---|---|---|---|---|
| ladder16 | build | PASS | 0.4 | wrote ladder16.gds |
| ladder16 | extract | PASS | 0.3 | 34 rppd |
| ladder16 | netlist | PASS | 0.1 | 34 rppd |
| ladder16 | klayout_drc | PASS | 12.2 | clean |
| ladder16 | klayout_lvs | PASS | 4.4 | match, 18 rppd |
| ladder16 | netgen_lvs | PASS | 0.0 | match, 34 rppd |
| ladder16 | parasitics | PASS | 0.7 | ladder16_c.spice, ladder16_rc.spice with 34 rppd |
| ladder16 | magic_drc | PASS | 0.8 | clean |
| ladder4 | build | PASS | 0.3 | wrote ladder4.gds |
| ladder4 | extract | PASS | 0.3 | 10 rppd |
| ladder4 | netlist | PASS | 0.1 | 10 rppd |
| ladder4 | klayout_drc | PASS | 10.3 | clean |
| ladder4 | klayout_lvs | PASS | 3.4 | match, 6 rppd |
| ladder4 | netgen_lvs | PASS | 0.0 | match, 10 rppd |
| ladder4 | parasitics | PASS | 0.6 | ladder4_c.spice, ladder4_rc.spice with 10 rppd |
| ladder4 | magic_drc | PASS | 0.7 | clean |
| ladder8 | build | PASS | 0.3 | wrote ladder8.gds |
| ladder8 | extract | PASS | 0.3 | 34 rppd |
| ladder8 | netlist | PASS | 0.1 | 34 rppd |
| ladder8 | klayout_drc | PASS | 12.4 | clean |
| ladder8 | klayout_lvs | PASS | 3.8 | match, 10 rppd |
| ladder8 | netgen_lvs | PASS | 0.0 | match, 34 rppd |
| ladder8 | parasitics | PASS | 0.7 | ladder8_c.spice, ladder8_rc.spice with 34 rppd |
| ladder8 | magic_drc | PASS | 0.7 | clean |
| tc_small | build | PASS | 0.3 | wrote tc_small.gds |
| tc_small | extract | PASS | 0.3 | 1 rppd, 1 cap_cmim, 1 sg13_lv_nmos |
| tc_small | netlist | PASS | 0.1 | 1 sg13_lv_nmos, 1 rppd, 1 cap_cmim |
| tc_small | klayout_drc | PASS | 11.2 | clean |
| tc_small | klayout_lvs | PASS | 4.0 | match, 1 cap_cmim, 1 rppd, 1 sg13_lv_nmos |
| tc_small | netgen_lvs | PASS | 0.0 | match, 1 rppd, 1 cap_cmim, 1 sg13_lv_nmos |
| tc_small | parasitics | PASS | 0.7 | tc_small_c.spice, tc_small_rc.spice with 1 rppd, 1 cap_cmim, 1 sg13_lv_nmos |
| tc_small | magic_drc | PASS | 0.8 | clean |

4 cells, 4 pass, 0 fail.
