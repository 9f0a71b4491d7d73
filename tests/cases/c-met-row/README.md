# c-met-row: a row met on main that a run misses fails CI (issue 26)

The case shared/cases/c-met-row, written out. Each `caseN/` is a build tree holding the three
results files the ledger reads for the rows under test, in the benches' own format
(`<quantity> <condition> <value>`):

- `tests/digital/tb_timing/results.txt`: width_min, width_max, skew (ps), rows `pulse_window` and
  `channel_skew`;
- `comparator/test/pex/results.txt`: vce_max (V), row `npn_vce`;
- `tgate/test/bench_rc/results.txt`: settle (V), row `switch_settle`.

`met_rows.txt` is the planted record of the rows met on main (the form of spec/met_rows.txt):
pulse_window, channel_skew, npn_vce. switch_settle is not recorded (never met).

tests/ledger.test (ledger-6.*) runs `flow/ledger.tcl` with the project's ledger, `-met met_rows.txt`
and `-build caseN`:

1. pulse_window at ss 149.85 ps (0.1 % below 150): NOT MET, MISSED, exit 1.
2. channel_skew at ff 5.005 ps (0.1 % above 5): NOT MET, MISSED, exit 1.
3. npn_vce at ff 1.5015 V (0.1 % above 1.5): NOT MET, MISSED, exit 1.
4. switch_settle 9.61 / 16.91 / 3.027 mV, the recorded rows inside their limits: NOT MET, in the
   unmet list, exit 0.
5. every row exactly at its limit at an extreme corner (150 and 200 ps, 5 ps, 1.5 V, 6.25 mV): all
   four MET, exit 0 (switch_settle named "newly met").
6. case 1 without the ss window values: pulse_window NOT MEASURED, MISSED, exit 1.
