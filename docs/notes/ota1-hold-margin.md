# ota1: phase margin in the hold phase was close to 60 degrees

Seen (scratch loop with the real capacitor network, tt): 62 degrees with no input-gate load,
65-68 degrees with it, in the hold phase (P1, feedback factor about 0.9, light load), against
the 60 degree row.
Cause: in hold the loop is fast (high feedback factor, little load) and meets the folded
nodes' non-dominant poles.
Fix: 0.1 pF cap_cmim from each output to AVSS inside ota1: about 70 degrees, at about 7% of
the integrating phase's crossover; the full-scale step still settles well inside 400 ns.
