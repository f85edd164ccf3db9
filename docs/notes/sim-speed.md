# Whole modulator: the first deck ran at 11-14 s per cycle

Seen (whole-modulator DC deck, tt, about 330 PSP transistors): 20 cycles took 278 s with
gear integration at reltol 1e-4 and a 2 ns print step (which also caps the internal step),
about 780 time points per cycle, most of them in the 25 ns after each clock edge. At that
rate a 300-cycle run takes about an hour, against CI's 30 minutes.
Cause: the time step follows the fast edges (clock phases, comparator regeneration) at a
tight reltol; each point costs about 14 ms of PSP evaluations.
Fix: trapezoidal integration at reltol 1e-3 with a 20 ns print step: about 3 s per cycle,
177 points per cycle. Gear at reltol 1e-3 could not pass the supply ramp (see
vref-before-avdd.md). The two integrations were compared on the same 40 cycles (figures in
docs/review.md, R6).
