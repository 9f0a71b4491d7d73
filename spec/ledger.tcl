# matchgrid spec ledger: THE single source of every specification row (issue 14).
# Plain data, like spec/corners.tcl. Read it with flow/ledger.tcl (`make ledger` prints it, filled
# with the values measured in the same `make test` run; `make release` refuses while a row is
# NOT MET or NOT MEASURED). docs/spec.md gives the engineering reason of every row.
#
# One row per line of the brief's table (brief = the brief's figure verbatim) and per derived line
# that docs/spec.md added (brief = derived; from = the docs/spec.md section that sets it). Fields:
#   id        short name, unique
#   line      what is measured, in a designer's words
#   brief     the brief's figure verbatim, or "derived"
#   from      where the line comes from: "brief" or "docs/spec.md <section>"
#   first     {min max} the limit as first written (SI units; - for an open side): the brief's
#             figure for a brief row, and for every row the figure of docs/spec.md section 13's
#             table and the one the row was first committed with (flow/ledger.tcl holds all three)
#   limit     {min max} the limit in force. It differs from `first` only through `revision`.
#   revision  {} or one dict {section "<docs/spec.md heading>" factor F reason "..."}: the limit
#             changes once, by a factor of 2 at most, for the reason written in that section
#             (tests/ledger.test holds every row to this rule)
#   unit      display unit; scale: SI value of one display unit
#   block     the block that is measured; bench: the bench and netlist, in words
#   src       where `make test` leaves the measured values (none: NOT MEASURED until the block exists):
#               file   results file under build/ ("<quantity> <condition> <value>" lines)
#               q      quantities (every value of each, at a column's corner, is judged)
#               si     factor from the file's unit to SI (1 unless the bench writes ps, mW ...)
#               stat   value (default) or ucb95: the value is a Monte Carlo sample sigma and the
#                      row judges its 95 % upper confidence bound (chi-square, runs - 1 degrees of
#                      freedom); runs: the quantity holding the run count, its condition ending
#                      in /seed<N>; minruns: fewer runs than this (default 20, the short form's
#                      least) leave the corner NOT MEASURED
#               cond   optional: a glob for the condition instead of the column's corner tag
#               kit    optional {q Q limits FILE}: a Monte Carlo sigma counts at a corner only
#                      with the bench's ratio Q of it over what the kit's mismatch gives there,
#                      inside FILE's limits for Q (the floor: a Monte Carlo that draws less than
#                      the kit's mismatch is NOT MET, however small its sigma)
#   corners   the columns: typical and two extremes, names of spec/corners.tcl sets
#   mc        1 when a seeded Monte Carlo is part of the row (its runs and seed are printed)
#   use       the datasheets that carry this limit: {{file quantity side ?si?} ...}; side min|max|both;
#             si: SI value of the file's unit (.limits; default 1; a CACE YAML states its unit).
#             tests/datasheets.test compares them with `limit` (a drifted limit fails).
namespace eval matchgrid::ledger {
    variable rows {
        {id full_scale line "converter full scale (16 x mean code width, ramp test)"
         brief "0.8 Vpp differential (LSB 50 mV)" from brief first {0.775 0.825} limit {0.775 0.825} revision {}
         unit Vpp scale 1 block converter bench "4-channel converter ramp test, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id rate line "aggregate conversion rate with all codes correct (4-channel timing check)"
         brief "5 GS/s aggregate" from brief first {5e9 -} limit {5e9 -} revision {}
         unit GS/s scale 1e9 block converter bench "4-channel converter timing check, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id rate_channel line "per-channel conversion rate with all codes correct"
         brief "1.25 GS/s per channel" from brief first {1.25e9 -} limit {1.25e9 -} revision {}
         unit GS/s scale 1e9 block "converter channel" bench "channel ramp test, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id offset_sigma line "comparator input offset sigma (95 % upper confidence bound of the seeded MC sigma)"
         brief "<= 5 mV" from brief first {- 5e-3} limit {- 5e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C), seeded MC"
         src {file comparator/test/pex/results.txt q offset_mc_sigma stat ucb95 runs mc_runs
              kit {q offset_mc_sigma_rel limits cells/comparator/bench/comparator.limits}}
         corners {nominal speed_worst vce_worst} mc 1
         use {{cells/comparator/bench/comparator.limits offset_mc_sigma max}}}

        {id dnl line "static DNL over corners and mismatch (ramp / trip points of a channel)"
         brief "within 0.5 LSB over corners and mismatch" from brief first {-0.5 0.5} limit {-0.5 0.5} revision {}
         unit LSB scale 1 block "comparator array + ladder" bench "channel trip points, extracted, seeded MC" src none
         corners {nominal speed_worst vce_worst} mc 1 use {}}

        {id inl line "static INL over corners and mismatch"
         brief "within 0.5 LSB over corners and mismatch" from brief first {-0.5 0.5} limit {-0.5 0.5} revision {}
         unit LSB scale 1 block "comparator array + ladder" bench "channel trip points, extracted, seeded MC" src none
         corners {nominal speed_worst vce_worst} mc 1 use {}}

        {id power_total line "total converter power, all supplies and clocks"
         brief "< 50 mW" from brief first {- 50e-3} limit {- 50e-3} revision {}
         unit mW scale 1e-3 block converter bench "converter, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id area line "converter area (bounding box of the drawn converter)"
         brief "< 0.15 mm^2" from brief first {- 0.15e-6} limit {- 0.15e-6} revision {}
         unit mm^2 scale 1e-6 block converter bench "converter layout" src none
         corners {nominal} mc 0 use {}}

        {id npn_vce line "largest npn13G2 Vce over the whole clock cycle, every tap"
         brief "no Vce above 1.5 V at the fast corner and high supply" from brief first {- 1.5} limit {- 1.5} revision {}
         unit V scale 1 block comparator bench "comparator slice, extracted (Magic C), taps -0.35/0/+0.35 V"
         src {file comparator/test/pex/results.txt q vce_max}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits vce_max max} {cells/comparator/cace/comparator.yaml vce_max max} {cells/quad/bench/quad_e2.limits vce max} {cells/quad/bench/quad_e4.limits vce max}}}

        {id ctle_gain line "CTLE low-frequency gain"
         brief "0 dB +-1 dB" from brief first {-1 1} limit {-1 1} revision {}
         unit dB scale 1 block ctle bench "CTLE, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id ctle_peaking line "CTLE peaking near 2.5 GHz over the low-frequency gain"
         brief ">= 6 dB near 2.5 GHz" from brief first {6 -} limit {6 -} revision {}
         unit dB scale 1 block ctle bench "CTLE, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id ctle_offset line "CTLE input-referred offset sigma (95 % upper confidence bound)"
         brief "<= 3 mV" from brief first {- 3e-3} limit {- 3e-3} revision {}
         unit mV scale 1e-3 block ctle bench "CTLE, extracted, seeded MC" src none
         corners {nominal speed_worst vce_worst} mc 1 use {}}

        {id hold_cap line "capacitance on one sample-and-hold node, 15 preamp inputs included"
         brief derived from "docs/spec.md 1" first {- 150e-15} limit {- 150e-15} revision {}
         unit fF scale 1e-15 block "channel front end" bench "switch + comparator array inputs, extracted" src none
         corners {nominal speed_worst vce_worst} mc 0 use {}}

        {id switch_settle line "sampling switch settling error at the end of the track window (0.4 V step, 150 fF)"
         brief derived from "docs/spec.md 3" first {- 6.25e-3} limit {- 6.25e-3} revision {}
         unit mV scale 1e-3 block tgate bench "tgate_m, extracted R+C"
         src {file tgate/test/bench_rc/results.txt q settle}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/tgate/bench/tgate_spec.limits settle max}}}

        {id latch_tau line "latch regeneration time constant (from the 30 -> 300 mV growth, and again from the decision times at two overdrives)"
         brief derived from "docs/spec.md 5" first {- 27e-12} limit {- 27e-12} revision {}
         unit ps scale 1e-12 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q {tau tau_decision}}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits tau max} {cells/comparator/bench/comparator.limits tau_decision max}}}

        {id p_meta line "probability of a metastable decision per comparison (400 ps evaluate phase)"
         brief derived from "docs/spec.md 5" first {- 1e-6} limit {- 1e-6} revision {}
         unit "" scale 1 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q p_meta}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits p_meta max}}}

        {id preamp_f3db line "preamp -3 dB bandwidth (settles a full-scale step in the 360 ps window)"
         brief derived from "docs/spec.md 12" first {1.8e9 -} limit {1.8e9 -} revision {}
         unit GHz scale 1e9 block comparator bench "comparator slice, extracted (Magic C), latch in reset"
         src {file comparator/test/pex/results.txt q f3db}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits f3db min}}}

        {id resolve_time line "decision time at 2 LSB, 1/2 LSB and 1/4 LSB (100, 25, 12.5 mV) after a full-scale opposite input, both signs"
         brief derived from "docs/spec.md 12" first {0 400e-12} limit {0 400e-12} revision {}
         unit ps scale 1e-12 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q {tres_100m_p tres_100m_n tres_25m_p tres_25m_n tres_12.5m_p tres_12.5m_n}}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits tres_100m_p both} {cells/comparator/bench/comparator.limits tres_100m_n both}
              {cells/comparator/bench/comparator.limits tres_25m_p both} {cells/comparator/bench/comparator.limits tres_25m_n both}
              {cells/comparator/bench/comparator.limits tres_12.5m_p both} {cells/comparator/bench/comparator.limits tres_12.5m_n both}
              {cells/comparator/cace/comparator.yaml tres_12.5m_p both}}}

        {id latch_decision line "latch times to 30 mV, 300 mV and the decision for a +-1 mV input, inside the 400 ps evaluate phase"
         brief derived from "docs/spec.md 5" first {0 400e-12} limit {0 400e-12} revision {}
         unit ps scale 1e-12 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q {tl30_ap tl30_an tl300_ap tl300_an tld_ap tld_an tld_bp tld_bn}}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits tl30_ap both} {cells/comparator/bench/comparator.limits tl30_an both}
              {cells/comparator/bench/comparator.limits tl300_ap both} {cells/comparator/bench/comparator.limits tl300_an both}
              {cells/comparator/bench/comparator.limits tld_ap both} {cells/comparator/bench/comparator.limits tld_an both}
              {cells/comparator/bench/comparator.limits tld_bp both} {cells/comparator/bench/comparator.limits tld_bn both}}}

        {id memory line "threshold shift after the opposite previous decision (memory)"
         brief derived from "docs/spec.md 12" first {-0.5e-3 0.5e-3} limit {-0.5e-3 0.5e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q hysteresis}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits hysteresis both}}}

        {id comparator_offset_sys line "systematic decision threshold at the middle tap (typical models per corner, no mismatch)"
         brief derived from "docs/spec.md 13" first {-0.5e-3 0.5e-3} limit {-0.5e-3 0.5e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q offset_sys}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits offset_sys both}}}

        {id comparator_offset_tap line "systematic decision threshold at an extreme tap (vr = 0.35 V: the base currents through the 0.5 kohm taps)"
         brief derived from "docs/spec.md 13" first {-1.5e-3 1.5e-3} limit {-1.5e-3 1.5e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q offset_sys_tap}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits offset_sys_tap both}}}

        {id comparator_tap_pair line "threshold of the comparator that shares both taps with its mirror comparator of the differential ladder"
         brief derived from "docs/spec.md 13" first {-2e-3 2e-3} limit {-2e-3 2e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C), tap pair"
         src {file comparator/test/pex/results.txt q thr_tap_pair}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits thr_tap_pair both}}}

        {id preamp_gain line "preamp differential gain (the latch's offset referred through it)"
         brief derived from "docs/spec.md 13" first {2.5 5.0} limit {2.5 5.0} revision {}
         unit "" scale 1 block comparator bench "comparator slice, extracted (Magic C), latch in reset"
         src {file comparator/test/pex/results.txt q gain}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits gain both}}}

        {id preamp_offset_sigma line "preamp input offset sigma alone (its share of the 5 mV offset line)"
         brief derived from "docs/spec.md 4" first {0.5e-3 4e-3} limit {0.5e-3 4e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C), seeded MC, latch in reset"
         src {file comparator/test/pex/results.txt q offset_pre_mc_sigma runs mc_runs
              kit {q offset_pre_mc_sigma_rel limits cells/comparator/bench/comparator.limits}}
         corners {nominal speed_worst vce_worst} mc 1
         use {{cells/comparator/bench/comparator.limits offset_pre_mc_sigma both}}}

        {id comparator_power line "power per comparator slice, every supply and its clock load (the comparators' share of 50 mW: 60 x 0.60 mW)"
         brief derived from "docs/spec.md 13" first {- 0.83e-3} limit {- 0.60e-3}
         revision {section 12 factor 0.7229 reason "the converter's power budget block by block (issue 15): 60 slices at 0.60 mW leave about 14 mW for the ladders, bias, clock drivers, sampling front end and the digital side at the worst corner; 0.83 mW per slice left nothing for them"}
         unit mW scale 1e-3 block comparator bench "comparator slice, extracted (Magic C; the bare slice: its own supplies and clock)"
         src {file comparator/test/pex/results.txt q power_total}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits power_total max} {cells/comparator/cace/comparator.yaml power_total max}}}

        {id comparator_power_clock line "clock power per comparator slice (its share of the clock budget)"
         brief derived from "docs/spec.md 13" first {- 0.2e-3} limit {- 0.2e-3} revision {}
         unit mW scale 1e-3 block comparator bench "comparator slice, extracted (Magic C)"
         src {file comparator/test/pex/results.txt q power_clock}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits power_clock max}}}

        {id comparator_icc_vddh line "comparator VDDH current at the end of the reset phase (2 x 80 uA tails + 20 uA bias + leakage)"
         brief derived from "docs/spec.md 13" first {150e-6 280e-6} limit {150e-6 280e-6} revision {}
         unit uA scale 1e-6 block comparator bench "comparator slice, extracted (Magic C), latch in reset"
         src {file comparator/test/pex/results.txt q icc_vddh}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits icc_vddh both}}}

        {id comparator_icc_vddl line "comparator VDDL static current with the output latch holding (leakage only)"
         brief derived from "docs/spec.md 13" first {-1e-6 1e-6} limit {-1e-6 1e-6} revision {}
         unit uA scale 1e-6 block comparator bench "comparator slice, extracted (Magic C), latch in reset"
         src {file comparator/test/pex/results.txt q icc_vddl}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits icc_vddl both}}}

        {id comparator_area line "area of one comparator slice in a 15-slice channel array (pitch x width with its share of the end rows)"
         brief derived from "docs/spec.md 12" first {- 1500e-12} limit {- 1500e-12} revision {}
         unit um^2 scale 1e-12 block comparator bench "15-slice comparator array layout (bench/array.tcl)"
         src {file comparator/test/array/area.txt q area_slice cond array/*}
         corners {nominal} mc 0
         use {{cells/comparator/bench/comparator.limits area_slice max}}}

        {id kick_residual line "ladder tap error left at the next decision by a comparator's kickback (LSB/20)"
         brief derived from "docs/spec.md 13" first {- 2.5e-3} limit {- 2.5e-3} revision {}
         unit mV scale 1e-3 block comparator bench "comparator slice, extracted (Magic C), 0.5 kohm taps"
         src {file comparator/test/pex/results.txt q kick_residual}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/comparator/bench/comparator.limits kick_residual max}}}

        {id ladder_tap_err line "ladder tap error with the preamps' base currents (worst tap)"
         brief derived from "docs/spec.md 6" first {0 0.1} limit {0 0.1} revision {}
         unit LSB scale 1 block ladder bench "ladder16, extracted R+C"
         src {file tests/ladder/bench16_rc/results.txt q tap_errl}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/ladder/bench/ladder16.limits tap_errl both} {cells/ladder/cace/ladder16.yaml tap_errl max}}}

        {id ladder_settle line "ladder middle tap settling to 0.01 LSB after a comparator kick (one channel period)"
         brief derived from "docs/spec.md 10" first {0 800e-12} limit {0 800e-12} revision {}
         unit ps scale 1e-12 block ladder bench "ladder16, extracted R+C"
         src {file tests/ladder/bench16_rc/results.txt q {t_kick t_load}}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/ladder/bench/ladder16.limits t_kick both} {cells/ladder/bench/ladder16.limits t_load both} {cells/ladder/cace/ladder16.yaml t_kick max}}}

        {id pulse_order line "four sampling pulses in order, each channel once a cycle (1 = yes)"
         brief derived from "docs/spec.md 11" first {1 1} limit {1 1} revision {}
         unit "" scale 1 block timing bench "timing block, extracted (Magic C), loaded by four extracted tgate_m"
         src {file tests/digital/tb_timing/results.txt q {order_ok sel_ok}}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/timing/bench/timing.limits order_ok both} {cells/timing/bench/timing.limits sel_ok both}}}

        {id pulse_gap line "non-overlap of the sampling pulses (n gates, p gates, switch windows)"
         brief derived from "docs/spec.md 11" first {5e-12 -} limit {5e-12 -} revision {}
         unit ps scale 1e-12 block timing bench "timing block, extracted (Magic C), loaded by four extracted tgate_m"
         src {file tests/digital/tb_timing/results.txt q {gap_p gap_pb gap_sw} si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/timing/bench/timing.limits gap_p min 1e-12} {cells/timing/bench/timing.limits gap_pb min 1e-12} {cells/timing/bench/timing.limits gap_sw min 1e-12}}}

        {id pulse_window line "switch on-window (track time)"
         brief derived from "docs/spec.md 11" first {150e-12 200e-12} limit {150e-12 200e-12} revision {}
         unit ps scale 1e-12 block timing bench "timing block, extracted (Magic C), loaded by four extracted tgate_m"
         src {file tests/digital/tb_timing/results.txt q {width_min width_max} si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/timing/bench/timing.limits width_min min 1e-12} {cells/timing/bench/timing.limits width_max max 1e-12}}}

        {id channel_skew line "systematic sampling-instant skew of a channel against the 200 ps grid"
         brief derived from "docs/spec.md 11" first {- 5e-12} limit {- 5e-12} revision {}
         unit ps scale 1e-12 block timing bench "timing block, extracted (Magic C), loaded by four extracted tgate_m"
         src {file tests/digital/tb_timing/results.txt q skew si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/timing/bench/timing.limits skew max 1e-12}}}

        {id np_skew line "n-gate against p-gate skew at the sampling edge"
         brief derived from "docs/spec.md 11" first {- 40e-12} limit {- 40e-12} revision {}
         unit ps scale 1e-12 block timing bench "timing block, extracted (Magic C), loaded by four extracted tgate_m"
         src {file tests/digital/tb_timing/results.txt q np_skew si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/timing/bench/timing.limits np_skew max 1e-12}}}

        {id encoder_bubble line "encoder output error for any single bubble next to the transition"
         brief derived from "docs/spec.md 5" first {0 1} limit {0 1} revision {}
         unit LSB scale 1 block encoder bench "AB-bar row + encoder, extracted (Magic C), near-transition codes"
         src {file tests/digital/tb_encoder/results.txt q bubble_err}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/encoder/bench/encoder.limits bubble_err both}}}

        {id encoder_codes line "encoder codes wrong for a valid thermometer input (count)"
         brief derived from "docs/spec.md 5" first {0 0} limit {0 0} revision {}
         unit "" scale 1 block encoder bench "AB-bar row + encoder, extracted (Magic C), near-transition codes"
         src {file tests/digital/tb_encoder/results.txt q {codes_bad valid_bad}}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/encoder/bench/encoder.limits codes_bad both} {cells/encoder/bench/encoder.limits valid_bad both}}}

        {id encoder_settle line "encoder settle: last output crossing after the input change"
         brief derived from "docs/spec.md 11" first {- 600e-12} limit {- 600e-12} revision {}
         unit ps scale 1e-12 block encoder bench "AB-bar row + encoder, extracted (Magic C), near-transition codes"
         src {file tests/digital/tb_encoder/results.txt q settle si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/encoder/bench/encoder.limits settle max 1e-12}}}

        {id encoder_istatic line "encoder static current per channel (worst code)"
         brief derived from "docs/spec.md 11" first {- 750e-6} limit {- 750e-6} revision {}
         unit uA scale 1e-6 block encoder bench "AB-bar row + encoder, extracted (Magic C)"
         src {file tests/digital/tb_encoder/results.txt q istatic si 1e-6}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/encoder/bench/encoder.limits istatic max 1e-6}}}

        {id mux_setup line "output mux set-up margin at the 5 GS/s sampling point"
         brief derived from "docs/spec.md 13" first {10e-12 -} limit {10e-12 -} revision {}
         unit ps scale 1e-12 block mux bench "4:1 mux, extracted (Magic C)"
         src {file tests/digital/tb_mux/results.txt q setup_margin si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/mux/bench/mux.limits setup_margin min 1e-12}}}

        {id mux_hold line "output mux hold margin at the 5 GS/s sampling point"
         brief derived from "docs/spec.md 13" first {10e-12 -} limit {10e-12 -} revision {}
         unit ps scale 1e-12 block mux bench "4:1 mux, extracted (Magic C)"
         src {file tests/digital/tb_mux/results.txt q hold_margin si 1e-12}
         corners {nominal speed_worst vce_worst} mc 0
         use {{cells/mux/bench/mux.limits hold_margin min 1e-12}}}
    }
}
