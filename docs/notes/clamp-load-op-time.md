# clamp_load: every operating point fell back to gmin stepping

Seen (benches/clamp_load.sp, first version, `signoff sim` at the four corners, 2026-12-24):
122 s a corner for twelve operating points (seven `op`, five `ac`), 5-14 s each, every one by
ngspice's dynamic gmin stepping. The deck then had six circuits: OTA1 and OTA2 without and
with the clamp in unity-gain feedback, and both with the clamp in open loop, inputs
overdriven by +-0.3 V, for the level that the clamp holds. The same deck without the
open-loop pair took 36 s.

Cause: PSP103 as compiled for OSDI has no Newton voltage limiting (kit-notes, "Why ngspice
stops"): after an `alter` that moves a source by 0.55 V, plain Newton from the junction
guess fails and each solution starts again from gmin stepping. The open-loop pair, two
high-impedance outputs resting on the clamp, is the hardest part of it, and it sat in every
solution of the deck.

Fix: one command source, VCTL, sets the swing of every closed-loop circuit through its shift
sources (E elements at 0.6 V +- v(ctl)/2, with the AC drive in series); a DC sweep of VCTL
from 0 to +2.2 V and from 0 to -2.2 V, each point solved from the last, gives the swings
reached and, at +-2.2 V commanded, where each clamp holds its overdriven OTA (the OTA's
input is then 0.6 V or more off: the open-loop case); AC points at 0, +-1.1 and +-1.3 V.
The level read this way is the open-loop circuit's to 0.1 mV (1566.2 mV at tt both ways).
25 s at tt.
