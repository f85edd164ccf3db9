# Runs of equal bits near full scale, against the overload reset's N_OVL

Seen (benches/stable_range.py at tt, 90 cycles from reset, 2026-12-24): at +1.1 and -1.1 V the
whole modulator converts (incremental read-out 0.49 and 0.29 mV off, density 0.973 and 0.027
over the record against 0.958 and 0.042, within 1.5 bits of 74), but its longest run of equal
bits is 39 and 40: the start-up from reset, during which v2 rests on its clamp (1.497 and
1.482 V held) for about 15 cycles while v1 ramps by a1 (u - y) = 0.05 V a cycle. Those runs
were read against the post scripts' first placeholder, a run of 32: an overload reset there
would have acted on a loop that converts. rtl/cal_fsm.sv now sets N_OVL = 64, and the
overload bench and the stable-range runs take --n-ovl 64.

The ideal loop with +-1.5 V clamps (architecture section 1, hard clipping, 5000 cycles, at
+u and -u) gives the longest runs in steady state and from reset:

| input, V | 0.9 | 1.0 | 1.05 | 1.08 | 1.1 | 1.12 | 1.15 | 1.18 |
|---|---|---|---|---|---|---|---|---|
| steady state | 14 | 22 | 22 | 28 | 30 | 34 | 47 | 119 |
| from reset | 14 | 22 | 28 | 34 | 39 | 47 | 70 | 157 |

(without clamps: 30 at 1.05 V, 46 at 1.1 V, 76 at 1.15 V in steady state). A run of equal
bits is the loop's normal way of converting near full scale: one 0 in 24 cycles at 1.1 V.

The overload bench's own runs: 13 after +1.4 V for 8 cycles (tt, ss_hot), 30 after +1.4 V for
20 cycles (tt, scratch run). An N_OVL that leaves the stable range alone lies above the runs
of the largest input the datasheet states: 64 leaves +-1.1 V alone (40 from reset), and in
the ideal loop it is first reached from reset between 1.12 and 1.15 V (47 and 70), in steady
state between 1.15 and 1.18 V (47 and 119).
