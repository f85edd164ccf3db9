# Whole modulator: slow transients, and 'timestep too small' at looser settings

Seen (whole-modulator DC deck, tt, about 330 PSP transistors): 20 cycles took 278 s with gear
integration at reltol 1e-4 and a 2 ns step limit, about 1100 time points per cycle, most of
them in the 25 ns after each clock edge, at about 12 ms a point.
Tried, each on 10-14 cycles: trapezoidal or gear at reltol 1e-3 or 5e-4, gear at 3e-4, with
more Newton iterations (itl4 100), rshunt 1e12, gmin 1e-11, backward Euler, trapezoidal
damping (xmu 0.4), and a 20 ns, 5 ns or 2 ns step limit. Trapezoidal at reltol 1e-3 ran at
about 3 s per cycle when it ran, but every one of these stopped at some point with 'timestep
too small', mostly 7-10 ns after a clock edge, the node named varying with the deck (vref,
inp, an internal clock node). Gear at reltol 1e-4 with a 20 ns limit also stopped once (in
the sign-off run of mod_dc, cycle 15).
Narrowed down (the first integrator alone with its clocks, bias, references and comparator,
trapezoidal at 1e-3): it runs without the trim array and without its capacitors, and stops
with the array's capacitors on the top plates, whether they switch or sit on VCM through
1 kohm, with plain capacitors in place of cap_cmim, with plain resistors in place of rhigh
and rppd, without the cmfb dummies and with either OTA. The cause is not found.
Fix (a work-round, not a cure): every transient bench uses gear at reltol 1e-4 with the step
held to 2 ns, the setting that ran every deck tried; the whole-modulator decks are sized for
its speed (docs/review.md, R6).
