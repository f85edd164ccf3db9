# int1 layout: the trim array's plate wiring differed from bit to bit

Seen: in the extracted int1_sc of 00:53 a trim unit's bottom plate coupled 0.25 fF (bits 4, 5)
to 0.34 fF (bit 0) to its own side's top plate and 0.02 fF (bit 3 N) to 0.19 fF (bit 0 P) to
the other side's (topn-B5P 1.30 fF, topp-B5N 1.57 fF). The step 15 -> 16 (bit 4 against bits
0-3) read 0.6959 / 0.6995 / 0.6896 mV at tt / ss_hot / ff_cold in the trim bench, under the
locked 0.7 mV (docs/notes/trim-step-mismatch.md). The code lines coupled to the taps (T0-TH
7.7 fF, T5B-TL 6.9 fF) and P2D to T0 (12 fF).
Cause: a run of units shared one Metal5 plate and one 1.9 um TopMetal1 strip, so a unit's
share of the plate's edge and of the strip over it went with its run's length; each side's
TopMetal2 line crossed the other side's rows; rows of the same side lay next to each other in
places (6-7, 8-9), so some bits had fewer rows of the other side beside them; the bits' Metal4
lines crossed the TopMetal1 buses (TOPP, SUMN, TOPN, SUMP) under the array unshielded. T0's
trunk lay beside TH's, T5B's beside TL's, and P2D's track beside T0's in the trim switches'
gate channels.
Fix (layout/int1.py): every unit is drawn alike: its own Metal5 plate (the PCell's, 0.25 um from
the next), one Metal3-Metal5 via stack under the middle of its plate's lower edge, a Metal3 strap
under the row to its bit's Metal4 line, the line under the plates (never under a gap between two);
every row's top plates under one 2.36 um TopMetal1 strip that spans the block from one side's
TopMetal2 spine to the other's (the spines beside the block, none over it). P rows even and N rows
odd, so an inner row has the other side above and below; the two edge rows, which have it on
one side only, hold bits 5, 4 and 3 as 4:2:1 and the dummy (a Metal5 plate on VCM), so each of
those bits has an eighth of its units there; N rows are the P rows turned by 180 degrees, and
each bit is centred on the block's middle column and its side's middle row. AVSS Metal5: a strip
in every gap between rows, a plate at each end of the rows 0.25 um from the end units (as a
next unit would be), and a plate between the lines and the TopMetal1 buses. The code trunks
are last, beyond VCM and AVDD, away from TH and TL; AVSS lies between P2D and the code tracks.
Check: `signoff extract signoff/int1.toml int1_sc` (LVS match) and the couplings summed from
build/extracted/int1_sc.spice: per unit, own top plate minus other side's top plate, mean of P
and N, 231.2 / 230.9 / 231.2 aF for bits 5 / 4 / 3, 228.1 / 227.2 / 217.7 aF for bits 2 / 1 / 0
(bit 0 next to the other side's spine); T0-TH 0.05 fF, T5B-TL 0.08 fF, P2D-T0 0.72 fF.
`signoff run signoff/int1.toml`: SIGNOFF PASS (DRC zero, LVS, the fault ci1_unit_plate_open
caught); int1_coef a1 = 0.49893 / 0.49911 / 0.49930 / 0.49903 at tt / ss_hot / ss_cold / ff_cold.
A trunk order with the code trunks between AVSS and AVDD gave int1_coef no operating point at
ff_cold ('Transient op failed, timestep too small', node vref); the order above converged.
Figures (`signoff sim signoff/anchorzero.toml BENCH --corner C -j 1`, extracted int1_sc of 01:31):
trim (every code in a transient), smallest / largest step and LSB in mV: tt 0.8027 / 0.8120 /
0.8061, ff_cold 0.8085 / 0.8200 / 0.8129, monotonic at both (were 0.6959 / 0.8358 / 0.8042 and
0.6896 / 0.8459 / 0.8108). trim_weights, one draw (`--samples 0`): tt 0.8043 / 0.8167 / 0.8061,
ff_cold 0.8108 / 0.8249 / 0.8128; on the schematic (`--schematic`) tt 0.7794 / 0.7796 / 0.7796,
ff_cold 0.7833 / 0.7834 / 0.7834. trim_weights, 15 draws (`--samples 15`), mean - 3 sigma of
the smallest step and mean + 3 sigma of the largest: tt 0.778 / 0.858, ff_cold 0.786 / 0.867
(were 0.670 / 0.868 and 0.665 / 0.879).
Left: the wiring that every unit shares (about 0.34 fF, unit_ff 6.558 against 6.216 fF on the
schematic at tt) puts the drawn LSB 3.4 % above the schematic's (0.806 against 0.780 mV at tt),
as trimdac.sp allows for; the steps spread by 0.012 mV (bits 0-2 up to 13 aF a unit under bits
3-5), where the schematic's spread by 0.0002 mV.
