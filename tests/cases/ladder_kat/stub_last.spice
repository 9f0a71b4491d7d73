* worst last: T15 -2 mV unloaded (0.04 LSB), step T14-T15 0.92, T15-T16 1.08; loaded worst T1 -2.5 mV (0.05 LSB); t_kick 600 ps, t_load 910 ps
* A stub of ladder16 for the bench's own deck (tests/ladder_kat.test): every inner tap Tk
* is a DC source Pk (planted voltage) behind a resistor Rk; the bench's 1.26 uA load drops
* 1.26e-6 * Rk across it. T8 is a PWL source: the planted middle-tap wave. One rppd strip across
* the ends only so that the bench sees a device; its end sources drive it.
.subckt ladder16 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VSS
XD T0 T16 VSS rppd w=2e-6 l=1.4e-6
VP1 P1 VSS 0.8245
R1 T1 P1 1587.3015873015873
VP2 P2 VSS 0.8500
R2 T2 P2 1m
VP3 P3 VSS 0.8750
R3 T3 P3 1m
VP4 P4 VSS 0.9000
R4 T4 P4 1m
VP5 P5 VSS 0.9250
R5 T5 P5 1m
VP6 P6 VSS 0.9500
R6 T6 P6 1m
VP7 P7 VSS 0.976
R7 T7 P7 1m
V8 T8 VSS dc 1.0 pwl(0 1.0 100p 1.0 150p 1.001 250p 1.0 500p 1.0 510p 0.990 710p 1.0 1.5n 1.0 1.55n 1.0008 1.65n 1.0 2.0n 1.0 2.05n 0.995 2.45n 1.0 3n 1.0)
VP9 P9 VSS 1.0250
R9 T9 P9 1m
VP10 P10 VSS 1.0500
R10 T10 P10 1m
VP11 P11 VSS 1.0750
R11 T11 P11 1m
VP12 P12 VSS 1.1000
R12 T12 P12 1m
VP13 P13 VSS 1.1250
R13 T13 P13 1m
VP14 P14 VSS 1.1500
R14 T14 P14 1m
VP15 P15 VSS 1.173
R15 T15 P15 1m
.ends
