# tgate_kat: known answers of the transmission-gate bench (issue 28)

Inputs of tests/tgate_kat.test. Each stub replaces tgate_m in the bench's own decks
(cells/tgate/bench/run_bench.tcl -dut FILE -corners nominal); its first lines give the planted
values and the answers, found by arithmetic:

- stub_ron_first.spice / stub_ron_last.spice: a resistor IN-OUT whose value follows V(IN);
  its largest in 0.8..1.2 V (250 ohm) at 0.85 V (first) or 1.15 V (last), 500 ohm just outside the
  window, 100 ohm at 1.0 V: ron_max 250, ron_1v0 100 (both decks: the bench's dc sweep and the
  second method's operating points).
- stub_tran_first.spice / stub_tran_last.spice: OUT = IN + e(IN) in track and IN + p(IN) in hold;
  the worst settling error (6 mV, negative) in the up step (first) or the down step (last); a
  dummy line that lowers OUT by 1 mV in hold, so that ped and ped_nodum differ by 1 mV.
- raw_garbled.txt, wave_garbled.txt, ronop_garbled.txt: one line each that the readers must
  refuse, naming it (line 3 in each).
