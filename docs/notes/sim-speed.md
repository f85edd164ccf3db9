# Transients: 'timestep too small', and their speed

Seen: the whole-modulator and block transients stopped with 'timestep too small' at
deterministic instants, mostly 7-10 ns after a clock edge or in the supply ramp, the node
named varying (vref, inp, a clock node, a resistor's inner node); changing reltol, the solver
or one device moved the stop rather than removing it. The Sparse solver was also about 13
times slower at -40 C than KLU.

Causes and the fix of each, as they stand in the benches and blocks:

1. PSP103 as compiled for OSDI applies no Newton voltage limiting (kit-notes, "Why ngspice
   stops"). Near a clock edge, where the transistor clock generator's delayed phases switch
   while the step has grown back to 1-2 ns, an iterate can diverge and turn NaN, and every
   smaller step is retried from it. Fix: breakpoint hints in every transient that runs the
   transistor clock generator (`benches/hints.inc`: sources into 1 kohm each, with corners
   2, 4, 6, 8, 10 and 13 ns after every CLK edge and every 20 ns through the supply ramp);
   the ramp's corners are every 10 ns (with every 20 ns int2_coef stopped at ss_cold at
   461.4 ns, CI's run of 2272c08, and a copy of int1_step at 451.6 ns). int2_coef, whose 1 us
   ramp runs on past CLK's first edge, adds a corner every 10 ns from 485 ns to 1.095 us: the
   planted fault's copy stopped at ff_cold at 516 ns without them (CI's run of ba6a020); with
   them the copy and the product's deck ran at all four corners (scratch `signoff sim`). One setting for every
   transient: gear, reltol 1e-4, vntol 1e-8, no gmin (it has no effect on these devices).
   Hints are no guarantee: a stop is a failed run, reported with its instant, and is met
   with hint corners near it, never with a per-deck tolerance.
2. The Sparse solver's factorisation at cold. Fix: KLU in every transient (never in .noise),
   except bias_startup, whose 26 ms run of three bias blocks did not finish in 30 minutes
   with KLU at tt and takes 23 s with Sparse (the generated deck run with each solver).
3. The CMFB's CMC node has no DC path of its own (only capacitors and switches): the
   operating point was singular there. Fix: the power-up tie in `ip/cmfb.sp` (CMC to VBCM
   while PU is high, from power-up until RDY; design review R8).
4. A 100 nF board capacitor behind the bench reference's 10 ohm, and a VREF up before AVDD,
   stopped the decks. Fix: the benches' reference is 1.2 V through 1 ohm, ramped with AVDD
   (docs/notes/vref-before-avdd.md).
5. VCM behind 8 pF and about 70 kohm, loaded by every top plate and, in CAL, both
   integrators' inputs, stopped the trim deck. Fix: refgen gives VCM 16 pF behind about
   33 kohm (a stiffer VCM is needed on silicon too).
6. sw_et=1 on every kit resistor: the self-heating network on. It was taken for a cause and
   is not one (with sw_et=0 the model ties its thermal node to ground); it stays, harmless.

Speed: 81-84% of a whole-modulator transient is the PSP103 evaluation; time goes with cycles
times devices. With KLU and the hints, about 11-12 s a cycle of the whole modulator at every
corner (mod_dc's 94 cycles took 19-20 minutes, CI's run of 5e5f8f4); the benches are sized
from it (docs/review.md, R6).
