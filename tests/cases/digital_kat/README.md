# digital_kat: known answers for the encoder and mux benches' reductions (issue 28)

Synthetic output waves in the benches' own `wrdata` form (time, then one column per output), with
crossings of VDD/2 (VDD 1.2 V) planted at chosen times, for `tests/digital_kat.test`. Written by
`gen.tcl` (`tclsh gen.tcl` rewrites them); it does not source the benches. Every edge is a 10 ps
ramp centred on its crossing, on a 5 ps grid, so a linear interpolation finds the planted time
exactly. The answers below follow from the planted times by arithmetic.

The tests feed each file (1) to the bench's analysis alone (`tb_encoder.tcl -analyse FILE -codes
near`, `tb_mux.tcl -analyse FILE`) and (2) as PWL sources of a stub subcircuit in place of the
DUT to the bench's real deck (ngspice), where both methods of every figure (results.txt and
second.txt) must give the answer. Each scenario comes in two orders: `_a` and `_b`.

## Encoder (tb_encoder.tcl, near codes: 16 valid codes, 28 bubbles, code 15 held; 800 ps each)

Code order: valid0..valid15, then for k = 0..15 the bubbles bub`k`_`k-1` and bub`k`_`k+2` (input
j of code k flipped, where 1 <= j <= 15), then hold15. The majority model gives k-1 for
bub`k`_`k-1` (ones at 1..k-2 and k: M1..M(k-1) = 1, Mk = 0) and k+1 for bub`k`_`k+2`, so every
near bubble has error 1. Unless planted otherwise every output bit that changes from one code to
the next crosses 310 ps after the code change.

| file | planted | codes_bad | valid_bad | bubble_err | settle (ps) |
|---|---|---|---|---|---|
| enc_settle_a | valid3's bit 0 crosses at 210, 250 and 590 ps (the last crossing of the run); bub14_13's at 470 ps | 0 | 0 | 1 | 590 |
| enc_settle_b | the same, the 590 ps code being bub14_13 (late in the run) and the 470 ps one valid3 | 0 | 0 | 1 | 590 |
| enc_late_a | valid2's bit 1 rises 850 ps after the change (valid3 keeps it: the crossing lies in valid3's period), valid14's at 650 ps | 1 | 1 | 1 | 850 |
| enc_late_b | valid14 late (850 ps, valid15 keeps the bit), valid2 at 650 ps | 1 | 1 | 1 | 850 |
| enc_truth_a | bub0_2 reads 3 (k+3), bub14_13 reads 12 (k-2), valid1 reads 2 | 3 | 1 | 3 | 310 |
| enc_truth_b | bub12_11 reads 15 (k+3), bub3_5 reads 1 (k-2), valid14 reads 15 | 3 | 1 | 3 | 310 |
| enc_garbled | enc_settle_a with line 49 cut to 3 fields | error naming line 49 | | | |

The late code is read wrong 50 ps before the next code (its bit still low): codes_bad and
valid_bad 1. Taken modulo the period (the reduction before issue 28) its crossing would count
850 - 800 = 50 ps and settle would be 650. In enc_truth every wrong bit is one the next code
changes anyway, so no wrong bit reaches its value later and none counts as late.

Stub supplies (the deck on stubs): abbar 12 kohm from VDD (100 uA: power_abbar 0.12 mW); encoder
VB on 1 kohm to VDD (the bench's 120 uA reference flows through it) and a current source of
200 uA up to 100 ps after the last code, 500 uA from 10 ps later: power_encoder 1.2 V x 320 uA =
0.384 mW, istatic 620 uA, istatic_op (the operating point, the source's value at t = 0) 320 uA.

## Mux (tb_mux.tcl: 200 ps slots, sampling point slot start + 240 ps)

Part-1 slot q (0..31) starts at 1600 + 200 q ps and reads word (5c + 3k + 1) mod 16 (cycle c =
q div 4, channel k = q mod 4); unless planted otherwise every bit that changes crosses 150 ps after
its slot start: set-up margin 240 - 150 = 90 ps, hold margin 200 + 150 - 240 = 110 ps (the next
slot's first crossing), latency 150 ps. Set-up sweep cycle i (0..20) changes channel 0 at slot
start + 12 i ps, hold sweep cycle i at 100 + 12 i ps; data_tsu = 240 - (largest d up to which
every set-up cycle reads right), data_th = (smallest d from which on every hold cycle reads
right) - 240.

| file | planted | order_bad | latency | setup_margin | hold_margin | data_tsu | data_th |
|---|---|---|---|---|---|---|---|
| mux_timing_a | slot 2 at 220 ps with one bit at 100/120/220 (set-up 20), slot 29 at 200 (40); slot 30 at 60 with one bit at 60/100/120 (hold of slot 29: 200 + 60 - 240 = 20), slot 6 at 80 (hold of slot 5: 40); sweeps right for d <= 96 and d >= 148 | 0 | 220 | 20 | 20 | 144 | -92 |
| mux_timing_b | the same with slots 29 / 2 (set-up) and 2 / 25 (hold: slots 3 and 26) | 0 | 220 | 20 | 20 | 144 | -92 |
| mux_order_a | slots 1 and 4 read with bit 0 flipped; set-up right for d = 0..96 and 120 (wrong at 108 and from 132), hold right at 148 and from 172 (wrong at 100..136 and 160) | 2 | 150 | 90 | 110 | 240 - 96 = 144 | 172 - 240 = -68 |
| mux_order_b | slots 27 and 30 flipped; set-up right for 0..48 and 72..132 (wrong at 60 and from 144), hold right for 112..208 and from 232 (wrong at 100 and 220) | 2 | 150 | 90 | 110 | 240 - 48 = 192 | 232 - 240 = -8 |
| mux_garbled | mux_timing_a with the third output of line 213 replaced by x1.2 | error naming line 213 | | | | | |

The reduction before issue 28 took the last set-up cycle read right and the first hold cycle read
right: 120 / -92 for mux_order_a, 108 / -128 for mux_order_b. Stub supply: 2 kohm from VDD
(600 uA): power 0.72 mW.
