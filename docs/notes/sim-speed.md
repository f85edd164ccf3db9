# Whole modulator: 'timestep too small', and the speed of the transients

Seen (whole-modulator DC deck and the block transients, tt): runs stopped with 'timestep too
small' at random points, mostly 7-10 ns after a clock edge or during the supply ramp, the
node named varying (vref, inp, an internal clock node, a resistor's internal node); with the
supply up at t = 0 the operating point failed on every node. Trapezoidal or gear integration
at reltol 1e-3, 5e-4 or 3e-4 failed sooner; gear at reltol 1e-4 failed less often.
Causes found, each by removing it from a deck that failed (runs in the project's scratch
folders, each 10-24 cycles):
1. The CMFB's CMC node had no DC path: only capacitors and switches. The operating point
   was singular there, and so was the state through the supply ramp. Fix: a reset switch in
   `ip/cmfb.sp` ties CMC to VBCM while RST is high (a designed power-up state as well).
2. The kit resistors' thermal node (r3_cmc) keeps only about 1e-12 S to ground with
   self-heating off; the second integrator's block deck stopped on that node. Fix: sw_et=1
   on every rhigh/rppd (the kit's self-heating network on; the heating is nil at these
   currents).
   Correction (read later in the kit's r3_cmc.va): with sw_et=0 the model ties its thermal
   node to ground with 1e6 S ("becomes singular without this"), so the node does not float;
   the stop named that node without it being the cause (see 8). sw_et=1 stays: harmless.
3. A 100 nF board capacitor behind the reference's 10 ohm made the same deck stop; 1 nF, or
   1 ohm, or no capacitor, ran. Fix: no board capacitor on the benches' reference.
4. Still, the trim deck stopped at tt (10.75 us) and at ss_hot (10.27 us) with gear at 1e-4;
   vntol 1e-7 with gmin 1e-13 let the tt deck run its 130 cycles, and vntol 1e-8 with gmin
   1e-14 (or reltol 5e-5) let the ss_hot one run past its stop. Fix: vntol 1e-8 and gmin
   1e-14 in every transient bench. The cause inside the devices is not found.
5. With all of that, CI's first whole run still stopped in mod_dc (tt at 46.9 us, ss_cold,
   ss_hot) and trim (tt at 57.6 us). In the trim deck, trim levels from ideal sources, or
   VREF through 1 ohm or 1 mohm instead of 10 ohm, ran; the kit resistors replaced by plain
   ones did not. Fix: the benches' reference is 1.2 V through 1 ohm, a buffered bench
   reference. The cause inside the devices is still not found.
6. The trim deck then stopped at tt at 2.94 us. It ran without the second integrator, or
   without the trim array, or with the inputs from a 0.6 V source instead of VCM, or with
   32 pF on VCM, or with refgen's string at a quarter of its resistance: VCM, loaded by every
   top plate and (as with CAL high) both integrators' inputs, sat behind only
   8 pF and about 70 kohm (its jumps were not measured). Fix: refgen gives VCM 16 pF and units of about 4.7 kohm (a stiffer
   VCM is needed on silicon too, in CAL); the benches ramp VREF and the inputs with AVDD.
7. CI's whole run with all of this still stopped mod_fs at tt (108 us), mod_dc at ff_cold
   (51.8 us), trim at ff_cold (13.7 us) and startup at tt, ss_cold and ff_cold. The same
   generated mod_fs deck at reltol 5e-5 ran all 150 cycles in a scratch run (2.58 mV from
   -0.96 V), as did the ff_cold trim deck to past its stop: the next step is reltol 5e-5 in
   every transient bench, at about 20% more time. Open.
8. Bisection with fast-failing copies of the planted fault's int2_coef deck (ff_cold; runs
   in scratch folders; trap or gear at reltol 1e-3 stop within 0.5-15 us, so each variant
   takes seconds): the stop is a Newton failure at every step size (it stays with the
   truncation-error test switched off, trtol 1e6), and at the same instant with the KLU
   solver as with Sparse, so not round-off. The node named is mostly the first free node of
   the deck (vref; clk when vref is made a source node), not the seat of the trouble. It
   stays with: the kit resistors' self-heating off or the resistors plain; cap_cmim's 55
   mohm series resistor replaced by a short; any one block replaced by ideal sources
   (clkgen, refgen, bias, the comparators); rshunt 1e12, cshunt 1e-17 to 1e-15, abstol
   1e-10, itl4 100, pivtol or pivrel. int2 alone with ideal clocks, bias and levels runs
   its 20 cycles; adding the two comparators makes it stop. Three bare StrongARM cores on
   one input pair (bench square wave through 1 kohm and 1 pF) stop at trap 1e-3, 1.2 ns
   into P2's rise as the tails turn on; one or two cores do not, and at gear 1e-4 none
   does. So the stops are rare Newton failures of the kit's PSP devices in ordinary
   switching, their chance growing with the number of devices, the cycles and the looser
   tolerance; cshunt 1e-14 (10 fF on every node, devices' inner nodes too) ran through,
   but it changes the circuit and is not used. With sw_et=0, the trim deck at ff_cold
   still stopped (35.2 us), the startup deck at tt too (48.4 us).
   The planted fault's int2_coef copy at ff_cold (stop at 3.9 us with reltol 1e-4) ran its
   20 cycles at reltol 5e-5, but the product's deck then stopped at tt (3.9 us); at 7e-5
   and at 4e-5 both decks ran at all four corners (scratch runs of `signoff sim`), so
   int2_coef runs at 7e-5, and mod_fs at 5e-5 (item 7's run). ngspice is deterministic: the
   same deck stops at the same instant run after run (the fault's copy stopped at 3.91233 us
   in CI's run and again here), so a deck that ran once at a corner runs again. mod_dc at ss_cold (scratch run with the power-up CMFB tie of
   cmfb-reset-startup.md, reltol 1e-4) ran its 150 cycles in 83 minutes (33 s a cycle),
   with 0.59 mV. The cause inside the devices is not found. Open.
9. Cause found (kit-notes, "Why ngspice stops"): PSP103 as compiled for OSDI applies no Newton
   voltage limiting; near a clock edge, where the transistor clock generator's delayed phases
   switch while the step has grown back to 1-2 ns, an iterate can diverge and turn NaN, and
   every smaller step is retried from it. gmin has no effect on these devices. Fix, in every
   transient bench that runs the transistor clock generator: breakpoint hints
   (`benches/hints.inc`: sources into 1 kohm each with corners 2, 4, 6, 8, 10 and 13 ns after
   every CLK edge and every 20 ns before the first edge, so the step stays short where the
   delayed phases switch), KLU, and one setting for all (gear, reltol 1e-4, vntol 1e-8, no
   gmin); the per-deck reltol of items 7 and 8 (mod_fs 5e-5, int2_coef 7e-5) is gone. The
   benches whose phases are bench sources (comp, int1_ac, int2_ac) or that run no clock
   (bias_startup) get the same setting, and KLU, but for bias_startup: with KLU its 26 ms run
   of three bias blocks had not finished in 30 minutes at tt (signoff's time-out), against
   23 s with Sparse (scratch runs of the generated deck, each solver alone changed), so it
   keeps Sparse. clkgen's step is held to 0.1 ns throughout.
   Runs (CI's whole run on a clean clone of 2272c08): every transient finished at every
   corner (mod_dc, trim and startup at ff_cold, startup at tt and ss_cold, mod_fs at reltol
   1e-4, all of which had stopped), except int2_coef at ss_cold: 'timestep too small' at
   461.4 ns, in the supply ramp before CLK's first edge, 1.4 ns after one of VHINTC's corners.
   A fourth source in that deck alone puts a corner every 10 ns up to the first edge; its
   generated deck and the planted fault's copy then ran their 20 cycles at all four corners
   (scratch runs of `signoff sim`: b2 +0.0999 and -0.0999 or -0.1), and again in CI's whole
   run on a clean clone of 5e5f8f4, where every transient finished. Hints every 20 ns up to
   1 us stopped at the same instant.
   Speed with KLU and hints: mod_dc's 94 cycles took 19-20 minutes at every corner, ss_cold
   as well (about 12 s a cycle); trim 18 minutes, startup 14 (run folders of that run).
   A stop is still a failed run, reported with its instant.
Looser settings (reltol 1e-3 or 3e-4, either integration) still stop during the supply
ramp, so all transient benches keep gear at 1e-4.
Speed: about 11 s per cycle of the whole modulator at tt (about 770 time points a cycle, most
in the 25 ns after each clock edge, about 14 ms a point for some 330 PSP transistors), the
same with a 2 ns or a 20 ns step limit. The whole-modulator benches are sized from it
(docs/review.md, R6).
