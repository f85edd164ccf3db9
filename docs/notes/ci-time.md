# CI's time: the whole .ci/run against 30 minutes and 240 CPU-minutes, then 180 on two cores

The budget: the whole `.ci/run` within 30 minutes on 8 cores and 240 CPU-minutes of benches.
Design review R22 tightens it to 180 CPU-minutes, so that CI fits a machine of two cores
(its limit there is 120 minutes); see "Two cores" below.
Every figure below is a whole `.ci/run` on a clean clone (`env HOME= CI=true bash .ci/run`),
wall time from its start to its end, CPU from the run folders (each run's end less its start,
summed).

| commit | what it ran | wall | spec stage | faults | bench CPU | note |
|---|---|---|---|---|---|---|
| 2971794 | transistor rows only; mod_dc and mod_fs 58 cycles | 29.6 min | 1551 s | 137 s | 202 CPU-min | |
| d858673 | the same (comment changes) | 31.6 min | 1638 s | 163 s | about 202 | |
| 874a527 | mod_dc and mod_fs 40 cycles | 34.8 min | | | | other work loaded the machine (load about 10 on 8 cores): not a measure of the budget |
| 8fc3b3a | with the model's benches (model_replay, sndr, cal), fsm_bench, fsm_flow; mod_dc and mod_fs 32 cycles; int2_coef on bench phases | 37.9 min | 1830 s | 340 s | 243 CPU-min in the spec stage | exit 1: the planted fault cff_dac_uncrossed's copy stopped at ff_cold (int2_coef's operating point, bench phases) |
| 108568d | the same, int2_coef back on the transistor clock generator | 39.9 min | 1767 s | 527 s | 235 CPU-min in the spec stage, about 31 in the faults' | exit 0, SIGNOFF PASS for both configurations |
| 897e873 | the same benches (documents only over 108568d) | 33.9 min | 1543 s | 411 s | | exit 0, SIGNOFF PASS for both; every figure equal to 108568d's: the machine's own spread is about 6 minutes |

Where the time goes (8fc3b3a's spec stage, CPU-minutes): trim 40, startup 40, mod_dc 38,
model_replay 24, cal 18 (80 draws), int1_step 11, sndr 11, mod_fs 10, int1_ac 9, comp 7,
ota1_offset 7, int2_ac 6, fsm_bench 5, int2_coef 4, the rest 10. The spec stage runs its
benches in the order of the locked rows on 8 workers and packed them to within a minute of
its CPU over 8, so its wall time follows its CPU: 243 CPU-minutes is 30.4 minutes before the
faults (each reruns its row at that row's corners), int1's configuration and the set-up.

Attempts, each with its figure:
1. mod_dc and mod_fs from 58 to 40, then 32 cycles (the incremental read-out is exact for any
   record length): mod_dc 4 x 930 s to 4 x 565 s.
2. A longer largest internal step in the whole-modulator transients (5 and 10 ns against 2 ns,
   mod_dc at tt, 40 cycles): 615 and 581 s against 688 s, the same figures; 10-15% is within
   the machine's spread, not adopted.
3. startup from a 1 us supply ramp to 21 us instead of a 10 us ramp to 32 us: 376 s against
   about 490 s at tt, but start-up figures of 8.3-9.6 us (against 7.0-7.3) leave the run's
   hold margin thin; not adopted.
4. int2_coef on bench phases with the supplies at their levels (60% of its time, 48 s a run,
   12 runs with the sndr bench and the planted faults): the fault cff_dac_uncrossed's copy
   then stopped in its operating point at ff_cold (CI's run of 8fc3b3a); reverted.

What is left: the rows run where the specification puts them (every row at the four corners,
20 mismatch draws of the calibration at each), and each model bench runs its own block decks
(no results shared). The budget stays open in `signoff/pending` (ci-time) with these figures.

## Two cores (design review R22)

On two cores the whole `.ci/run` takes about its CPU-minutes over two: the review measured
about 300 CPU-minutes (spec stage 268, faults about 31), 150 minutes against the 120-minute
limit there. The target: 180 CPU-minutes and 30 minutes on 8 cores.

Attempts, each with its figure (single `signoff sim` runs at tt, one thread each, on this
machine with other work on it, CPU seconds):
5. startup to 24 us from 32, its figures held 6 cycles before the end instead of 10 (they
   are read 7.1-7.5 us after AVDD's 90 %, 16 us into the run): 383 s at tt, 7.101 us, the
   same figure; the post script fails on a waveform that ends before the deck's 24 us.
   Adopted.
6. mod_dc and mod_fs 26 cycles from 32, the record 12-16 cycles from cycle 8 (the incremental
   read-out is exact for any length): mod_dc 432 s against 576 s, conversion error 0.3102 mV
   both; mod_fs at ss_hot (the new project row) 531 s, 0.127 mV. Adopted.
7. The planted fault cff_dac_uncrossed aimed at the int2_coef bench, whose post script now
   runs the model's loop with the coefficients it measured (row int2_loop_model_dc): the
   fault's copy reruns int2_coef at four corners (about 2.5 CPU-minutes each) instead of the
   sndr bench (about 4.8 each, with the block runs that R17 added). At tt the copy reads
   c2 = -0.0999 and a +0.3 V estimate 209.6 mV off (at most 0.1 mV). Adopted.
8. reltol 1e-3 and vntol 1e-6 in the whole-modulator decks (from 1e-4 and 1e-8): mod_dc at tt
   ran 27 of its 31 us in 294 s against 576 s for the whole run, then stopped ('timestep too
   small' at 26.87 us, node vref): a looser step control brings the stops back (kit-notes,
   "Why ngspice stops"). Not adopted.

Added by the same issue's parts (estimates from the runs above): the overload bench at tt
and ss_hot, mod_fs at ss_hot (about 9 CPU-minutes), ota1_ac and ota2_swing in each sndr run
(about 1.2 minutes a corner), the calibration in both decision modes.

Whole `.ci/run` under `taskset -c 0,1` (two cores) on a clean clone of c136310 (attempts 5-7
in, the overload bench and the logic's new modes not yet), 2026-12-24, with other work on the
remaining six cores (machine load 7-8 on 8 cores; not a clean measure): 139.9 minutes,
exit 1 (signoff's unit check on int2_loop_model_dc's 2.5e-5 mV, fixed in 88b7060 with
as_printed; the planted fault cff_dac_uncrossed then had no passing row to fail). Spec stage
7240 s, faults 944 s; the run folders' times (each run's end less its start) sum to 291
minutes in the spec stage (model_replay 45, trim 41, sndr 39, mod_dc 31, startup 27, cal 27,
mod_fs 15, int2_coef 10, int1_step 10, int1_ac 10, the rest 36) and about 46 in the faults'
(cff_dac_uncrossed 22, cff_input_uncrossed 19, fsm_tie_as_overshoot 5): against 180
CPU-minutes and 120 minutes on two cores, not met. Two workers shared two cores with the
other work, so these times run above CPU time.

Whole `.ci/run` on 8 cores on a clean clone of 88b7060 (every part of this issue on main but
the layout of R18), 2026-12-24, the machine otherwise idle after its first two minutes:
47.8 minutes, exit 0; SIGNOFF OPEN for signoff/anchorzero.toml (spec 50 of 51, the one miss
overload_junction on the pending list; its three planted faults caught) and SIGNOFF PASS for
signoff/int1.toml. Spec stage 2464 s, faults 296 s. Run folders: 336 minutes in the spec stage
(sndr 49 with its 8 noise seeds and 10 block runs, model_replay 47, trim 44, mod_dc 36, cal 29
in both decision modes, startup 28, overload 17, mod_fs 16 at tt and ss_hot, int1_step 12,
int1_ac 11, int2_coef 11, the rest 36) and 21 in the faults' (cff_dac_uncrossed 10 on
int2_coef, where it cost 22 on sndr before; cff_input_uncrossed 9; fsm_tie_as_overshoot 2).
About 360 CPU-minutes against 180, and 48 minutes against 30: NOT met. The cuts of attempts
5-7 (about 25 CPU-minutes) are outweighed by what the review's other findings added (the
overload bench, mod_fs at ss_hot, sndr's extra block runs and seeds, both calibration modes).
What would meet it is not a shorter record but fewer whole-modulator corner runs per row,
which the locked rows fix; ci-time stays open in signoff/pending with these figures.
