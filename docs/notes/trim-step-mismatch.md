# trim: the code step had little room under mismatch

Seen (design review R11): ss_hot's worst step was 0.759 mV against the 0.7 mV row; TH - TL
spread 1.9 % (refgen's 28 rhigh units of 1u x 3.2u, 30 seeds) and each 4.87 fF unit
0.57 %, so the mid-code step (31 -> 32) spread about 3.7 % and its 3 sigma reached 0.675 mV.
Cause: both spreads are set by area. The kit's rhigh mismatch is 5 %um / sqrt(W L) on the
sheet resistance (2.9 % for that unit); cap_cmim's is 1 %um / sqrt(W L). The mid-code step
is bit 5's 32 units against bits 0-4's 31, so its spread is sqrt(63) units' for a side.
Fix: refgen is a string of 70 rppd units of 2u x 13.5u (1.5 %um / sqrt(W L): 0.32 % a unit,
about 0.16 % on TH - TL, taps VCM +- VREF/35); the trim unit is 1.97u x 1.97u (6.14 fF,
0.51 %), the largest that keeps 63 units a side within the plan's 0.4 pF (0.387 pF). The
differential mid-code step then spreads about 2.9 %. The LSB is 0.780 mV on the schematic
and 0.804 mV on the extracted int1_sc of 23:47, whose plate wiring adds about 0.4 fF to each
unit: centred in the row for the drawn array.
Check: benches/trim_weights.sp (capacitances and taps by AC, one draw a run, 15 draws at
every corner) with rows on the 3 sigma steps; benches/trim.sp (every code in a transient)
for the locked rows.
Figures (extracted int1_sc of 23:47, the same netlist to 00:55; `signoff sim
signoff/anchorzero.toml BENCH --corner C -j 1`): trim, smallest / largest step and LSB in mV,
tt 0.6959 / 0.8358 / 0.8042, ss_hot 0.6995 / 0.8274 / 0.7988, ss_cold 0.7006 / 0.8274 /
0.7989, ff_cold 0.6896 / 0.8459 / 0.8108, monotonic at all four; on the schematic
(`--schematic`) tt 0.7776 / 0.7809 / 0.7793, ss_hot 0.7731 / 0.7769 / 0.7761, ss_cold
0.7744 / 0.7774 / 0.7762, ff_cold 0.7802 / 0.7863 / 0.7832; trim_weights, mean - 3 sigma
of the smallest step and mean + 3 sigma of the largest over 15 draws, tt 0.670 / 0.868,
ss_hot 0.674 / 0.859, ss_cold 0.674 / 0.859, ff_cold 0.665 / 0.879. On the schematic
(`--schematic`): trim_weights 0.721 / 0.823, 0.717 / 0.819, 0.718 / 0.819, 0.724 / 0.827.
Found on the first drawn array (extraction of 23:47), since mended (docs/notes/trim-plate-wiring.md:
every unit drawn with the same plate wiring; trim 0.803-0.812 mV at tt): the drawn array's plate
wiring was not the same for every unit. A unit's bottom plate
couples to its own side's top-plate wiring by 0.33 fF (bit 0) down to 0.25 fF (bits 4, 5),
and to the other side's by 0.31 fF (bit 0), 0.15, 0.10, 0.06 (bit 3), 0.12 (bit 4) and
0.09 fF (bit 5) a unit (topn to B4P 0.87 fF, topp to B4N 0.98 fF, topn to B5P 1.30 fF, topp
to B5N 1.57 fF). The differential unit is then about 6.16 fF in bit 0, 6.37 fF in bit 3 and
6.28 fF in bit 4, and binary weighting multiplies the difference: the step 15 -> 16 (bit 4
against bits 0-3) is 0.70 mV at tt against 0.78 mV on the schematic, under the locked 0.7 mV
at tt, ss_hot and ff_cold by up to 0.011 mV, and under it at 3 sigma at every corner. The
step 15 -> 16 is 16 units against 15, so a difference of d a unit between bit 4 and bits
0-3 moves it by about 16 d: to keep it within 1 % (0.06 fF) each unit's wiring to both top
plates has to match across the bits to about 0.004 fF, which asks for every unit drawn with
the same wiring (the unit cell, not the bit, owning its plate connections).
