# Overload: the output clamps bound v2, not int2's stored charge

Seen (a scratch copy of benches/overload.sp with the overload held for 20 cycles, cycles 4 to
23, then +0.3 V, 46 cycles; `signoff sim` at tt, 2026-12-24; the review's case of design
review R19): the clamps hold v1 at 1.569 V and v2 at 1.497 V differential (held), against
both outputs at the rails without them; the loop is back in its normal range 11 cycles after
the overload (27 in the review without clamps) and BS stays 1 for 10 cycles after it (13
without). But v2 stays pinned at 1.497 V for 6 cycles after the input returns to +0.3 V,
while v1 runs to the other clamp (-1.56 V), and that, not v1, sets the 11 cycles.

Cause: with its output pinned by the clamp, OTA2 no longer holds its summing nodes at ground:
the charge that Cs2 (fed the clamped v1) and Cff keep delivering stays on the summing-node
island, whose difference grew from 0.04 V at cycle 15 to 0.90 V at cycle 23 (SUM2N down to
-0.008 V). It does not grow without bound: in each P2 the shared top plate returns to VCM and
takes Cs2 + Cff times the island's offset away, so the offset settles towards the inputs'
weighted level ((0.2 x 1.57 + 0.1 x 0.2)/0.3 = 1.1 V differential), with a time constant of
about (Ci2 + Cp)/(Cs2 + Cff), 3 to 4 cycles. After the overload it unwinds at the same rate
(0.86 V at cycle 24, 0.09 V at 29, 0 at 30) before OTA2 leaves the clamp. The same offset
moves Cff's floating bottom plate when the top plate switches: -0.378 V on Cff's P bottom
plate at 24.03 cycles (docs/notes/reset-release-junction.md has the other cause of that node).
int1 shows the same on a smaller scale (its island 0.10 V at cycle 23, and -0.41 V at cycle
33 with v1 on the other clamp; Cs1 and the trim array take back about a third of the
offset each cycle).

What the 8-cycle overload of the bench shows: v1 reaches 0.79 V and v2 0.69 V by the end of
the overload (the loop starts from reset with the input applied, and v1 grows by
a1 (1.4 - 1.2) = 0.1 V a cycle), so neither clamp conducts then; the clamps act on the way
back (v1 held -1.448 V, -1.434 V at ss_hot). Recovery 5 cycles at tt and at ss_hot.

Not fixed here: a clamp that limits int2's state sits across Ci2 (output to summing node), so
that OTA2 keeps its summing nodes at ground and the excess charge flows through the clamp;
that is inside ip/int2.sp. Its leak at the held swing is then a conductance across Ci2 (g T /
Ci2 per cycle, under 1e-3 needs g well under 1 nS at 105 C), and Ci2 holds VCMO - VCM = 0.6 V,
so its two directions sit at different voltages. The calibration logic's overload reset
(a run of N_OVL equal bits) also ends such a state; the 20-cycle case's longest run was 30.
