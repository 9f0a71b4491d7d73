# ladder_kat: known answers of the ladder bench (issue 28)

Inputs of tests/ladder_kat.test. The stubs replace ladder16 in the bench's own deck
(cells/ladder/bench/run_bench.tcl -netlist FILE -set nominal -tranonly 1); the first line of each
gives the planted answers (LSB 50 mV, ideal step 25 mV, load 1.26 uA per tap, band 0.5 mV):

- stub_first.spice: T1 +2 mV (tap_err 0.04 LSB, the worst first; steps 1.08 and 0.92 at the
  start), T15 +0.5 mV behind 2381 ohm (3 mV drop under load: tap_errl 0.05 LSB, the worst last);
  middle tap: a 10 mV excursion back in the band at 291 ps, then a 1 mV one back at 700 ps
  (t_kick 600 ps); under load 5 mV back at 1.91 ns, then 0.8 mV back at 2.2875 ns (t_load 787.5 ps).
- stub_last.spice: the mirror: T15 -2 mV (tap_err 0.04, last), T1 -0.5 mV behind 1587 ohm
  (tap_errl 0.05, first); a 1 mV excursion first, then a -10 mV one back at 700 ps (t_kick
  600 ps); 0.8 mV, then -5 mV back at 2.41 ns (t_load 910 ps).
- stub_flat.spice: ideal taps, the middle tap never leaves the band: 0, 1, 1, 0 ps, 0 ps.
- mc_first.txt / mc_last.txt: 4 Monte Carlo runs; tap offsets {0 d 0 d}, d = 2 mV at T1 (first)
  or T15 (last), 1 mV at T9 / T7, 0.5 mV elsewhere: sample sigma d / sqrt(3), tap_sigma 0.023094 LSB.
- net_small.spice: two segments (a 100 ohm strip + 15 ohm of wiring, a 200 ohm strip), V(T1) 0.946031746 V, 0.873015873 V
  with 1 mA drawn.
- values_garbled.txt, wave_garbled.txt, net_garbled.spice: a line each that the readers must refuse.
