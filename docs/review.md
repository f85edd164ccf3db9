# Design review: the findings and what shows each

The architecture plan was reviewed before any circuit existed (the "Design review of the
architecture plan", findings R1-R6), and a second reading of the plan and the specification
added case C1 (below). Findings R7-R14 come from the review of the landed circuit, R15-R22 from the review of the built specification. Each
finding has a test or a run in this project that shows it cannot come back; this table names
it and gives its result with the run that made it. "tt" is the typical corner (AVDD 3.3 V,
DVDD 1.2 V, 27 C); corners are listed tt / ss_hot / ss_cold / ff_cold. The drawn leaves of the
first integrator (ota1, cmfb, int1_sc: `layout/int1.py`) are simulated from their extracted
netlists (capacitance only); every other block from its schematic.

| finding | what shows it | result | run |
|---|---|---|---|
| R1: the trim array moved no net charge | `trim`: v1's move per cycle for each of the 64 codes, loop open (each code held two cycles, read in the cycle where the DAC adds VREF) | steps 0.803-0.812 / 0.798-0.806 / 0.797-0.807 / 0.809-0.820 mV, monotonic, LSB 0.806 mV at tt, a1 0.500 (the array moves charge every cycle) | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R2: Cff's input entered int2 with the wrong sign | `int2_coef`: a2, b2, c2 with their signs; `mod_dc`: mean of v1 at +0.3 V; planted fault `cff_input_uncrossed` on `int2_feedforward_coefficient`; the model (`sndr`) reads c2's sign from `int2_coef`, and planted fault `cff_dac_uncrossed` (Cff's DAC connection uncrossed) on `sndr_m6dbfs` | b2 = +0.0999, a2 = +0.1999-0.2000, c2 = +0.0999 at every corner; mean of v1 -8.0 / -7.5 / -8.3 / -8.7 mV (about +300 mV if wrong); `cff_input_uncrossed`'s copy: b2 = -0.0999 / -0.1000 / -0.1000 / -0.0999; `cff_dac_uncrossed`'s copy: c2 = -0.0999, the model's SNDR at -6 dBFS 21.8 / 43.4 / 25.3 / 24.3 dB | CI's whole run on a clean clone of 108568d, 2026-12-24 |
| R3: the half unit's centring was unfounded | `fsm_bench`: rtl/cal_fsm.sv on Icarus under cocotb around the model, offsets -20 to +20 mV in 0.05 mV steps at LSB 0.7, 0.8 and 0.9 mV with the half unit and codes 0 and 63 (tie counted as no overshoot), each code checked against a reference search on the same model windows; `cal`: the FSM on the model of each of 20 mismatch draws at every corner; planted fault `fsm_tie_as_overshoot` | residues -0.60..+0.45 / -0.70..+0.45 / -0.75..+0.45 mV at LSB 0.7 / 0.8 / 0.9 mV, failures 0 of 2,449 cases; `cal`: offset after trim at most 0.517 / 0.585 / 0.540 / 0.659 mV (row 1 mV), from -1.66..+1.43 mV before; the fault's copy: 1,796 failures, residues down to -1.15 / -1.25 / -1.35 mV | CI's whole run on a clean clone of 108568d, 2026-12-24 |
| R4: int1's slewing was under-budgeted | `int1_step`: the worst step (u = +FS, y = -VREF, after 6 cycles of reset) with the real neighbours and int2 as load | settle_ns 212 / 252 / 269 / 171 against 400 ns, extracted int1 | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R5: the calibration could count a dead modulator | `startup` (RDY and the bias from an AVDD ramp); `fsm_bench` special cases: BS stuck at 0 and at 1 for 150 us after start and for good, a +-100 mV offset (the 256 guard), RDY late | RDY before AVDD's 90% instant at every corner, bias settled 1.2 us after it; every special case passes: DONE never rises on a stuck bitstream, and rises only after RDY, 24,654 cycles after it. The stuck case needed a guard that the plan did not list (16 equal BS samples in a row restart the search: `docs/notes/cal-fsm-stuck-bs.md`) | CI's whole run on a clean clone of 108568d, 2026-12-24 |
| R6: CI time of whole-modulator transients | the whole `.ci/run` and the sum of the bench runs' times (run folders); `docs/notes/ci-time.md` | 39.9 minutes on 8 cores (spec 1767 s, faults 527 s), exit 0; about 235 CPU-minutes in the spec stage (trim 39, startup 38, mod_dc 36, model_replay 23, cal 15, sndr 14, the rest 70) and 31 in the faults', against 30 minutes and 240: not met, `ci-time` in `signoff/pending` with four recorded attempts | CI's whole run on a clean clone of 108568d, 2026-12-24 (897e873's, the same benches: 33.9 minutes; 2971794's, before the model's benches: 29.6 minutes, 202 CPU-minutes) |
| R7 (landed circuit): ngspice stops at random, Sparse slow at cold | every transient bench finishing at every corner, with breakpoint hints (`benches/hints.inc`) and KLU | every transient ran at every corner but the planted fault's copy of int2_coef at ff_cold ('timestep too small' at 516 ns, 28 ns after CLK's first edge, in its 1 us supply ramp); with corners every 10 ns through the rest of that ramp in int2_coef, every transient and the fault's copy ran at all four corners | CI's whole runs on clean clones of ba6a020 and 2971794, 2026-12-24 |
| R8 (landed circuit): the CMFB reset tie opens the common-mode loop on every RSTI | `startup` within 50 us at every corner (IB1 and the common modes sampled once a cycle, held 10 cycles); `int1_step` prints the outputs' common mode at the step | startup 7.13 / 7.02 / 6.98 / 7.27 us (was 60.9-61.0, never settled); common mode at the step 1.228 / 1.248 / 1.273 / 1.210 V (1.116 V at ss_cold before) | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R9 (landed circuit): the conversion rows' estimator cannot resolve 3 mV | `meas.incremental_estimate` with tests on the ideal loop; `mod_dc` and `mod_fs` print it with the sinc2 estimate beside; `model_replay` replays the circuit's bitstream on the model | +0.3 V: 0.310 / 0.274 / 0.337 / 0.358 mV over a record of 16-22 cycles (the sinc2 estimate of the same record: 262.5 mV); -0.96 V: 0.222 mV at tt; the model's v1 within 0.95 / 0.89 / 0.95 / 1.00 % of 1.2 V of the circuit's | CI's whole run on a clean clone of 108568d, 2026-12-24 |
| R10 (landed circuit): OTA1's flicker noise about 15 times the plan's | `ota1_noise` (.noise, an estimate) and the noise budget in `docs/blocks.md`; project rows `ota1_input_noise`, `ota1_noise_devices`, `poly_resistor_noise` | OTA1 over 10 Hz-2 kHz at the modulator's input 5.86 / 7.10 / 5.13 / 4.74 uV (at most 8.0; 17.1 / 20.5 / 14.8 / 14.0 before the resize), every OTA1 device noisy, rppd at 1.0001 of 4kTR; budget 96.1 / 95.3 / 97.3 / 96.9 dB of dynamic range (schematic runs, docs/blocks.md) | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in that of ba6a020); the budget: scratch `signoff sim` runs, 2026-12-24 |
| R11 (landed circuit): the trim step had little room under mismatch | `trim_weights` under 15 fixed-seed mismatch draws at every corner (rows `trim_step_min_mismatch`, `trim_step_max_mismatch`: mean -/+ 3 sigma; `trim_monotonic_mismatch`: every draw) | LSB centred at 0.80-0.81 mV (unit 1.97u, taps VREF/35 from 70 rppd units); smallest step mean - 3 sigma 0.771-0.818 mV, largest mean + 3 sigma 0.791-0.867 mV over the corners, monotonic in all 60 draws | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R12 (landed circuit): the OTA and stability benches biased from an ideal 2.5 uA | `ota1_ac`, `int1_ac`, `int2_ac`, `ota1_noise`, `ota1_swing`, `trim` and `int1_coef` take IB from the bias block (2.50 / 2.61 / 1.86 / 2.54 uA) | int1 margin 79.6 / 80.5 / 79.6 / 78.4 deg, CMFB 93.3 / 93.2 / 93.0 / 93.5 deg; int2 83.6 / 84.4 / 83.8 / 82.7 deg, CMFB 86.6 / 86.7 / 86.5 / 86.4 deg | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R13 (landed circuit): the comparator's rows failed under mismatch | `comp` bisects the thresholds after each full-scale decision: offset and hysteresis, 4 mismatch draws at every corner (rows `comp_offset`, `comp_hysteresis`, `comp_errors_mismatch`) | offset -16.2 to +15.1 mV over the 16 draws (within +-50 mV), hysteresis within +-0.016 mV (the bisection's resolution), no wrong decision | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R14 (landed circuit): int1's swing near full scale | `mod_fs` and `mod_dc` print v1's held, differential and common-mode peaks apart; `ota1_swing` prints OTA1's gain at +-1.1 V differential (row `ota1_gain_at_swing`) | at -0.96 V, tt: held 1072 mV, 1459 mV differential and 34 mV common mode over all time points; gain at +-1.1 V 83.7 / 79.0 / 85.1 / 84.3 dB, so a1 stays 1/2; at +0.3 V the held peak is 907 mV on the extracted int1 against 608 mV on the schematic (not investigated) | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |
| R15 (built specification): the plain count decides bits wrongly within about 0.5 mV of the threshold | `rtl/cal_fsm.sv`'s fine decision mode (pin fine: S2, the window's sum of running sums, against FINE_T = half a 0.8 mV LSB); `fsm_bench` in both modes over -20..+20 mV in 0.05 mV steps at LSB 0.7 / 0.8 / 0.9 mV; `cal` runs both modes on each of 20 draws at every corner (project row `offset_after_trim_fine`, at most 0.45 mV) | fsm_bench: fine residues -0.30..+0.40 / -0.40..+0.40 / -0.50..+0.40 mV (plain -0.60..+0.45 / -0.70..+0.45 / -0.75..+0.45), failures 0 of 4,908 cases; the estimate's error on the model +-2.4 uV (noise off), -15..+20 uV (noise on); cal: fine worst 0.413 / 0.384 / 0.403 / 0.381 mV (plain 0.489 / 0.514 / 0.600 / 0.640 mV; stretch 0.5 still missed by 7 of 80 plain draws), 0 FAIL draws | scratch `signoff sim` and fsm_bench runs, 2026-12-24; CI's run: the whole `.ci/run` on a clean clone of 88b7060, 2026-12-24 (exit 0) |
| R16 (built specification): near full scale, the slow corners and the second integrator unmeasured | `mod_fs` at ss_hot (project row `conversion_near_fs_ss_hot`, 3 mV); `ota2_swing` (OTA2's gain against its output, the model's table); the stable input range from whole-modulator runs (`make stable-range`) | mod_fs at ss_hot 0.127 mV; OTA2 78.4 / 75.2 / 54.8 dB at 0 / 1.1 / 1.5 V (tt), 78.8 / 71.2 / 46.2 dB (ss_hot); stable range: +-1.1 V converts at tt over 90 cycles (read-out error 0.49 / 0.29 mV, `make stable-range`, 50 CPU-minutes); +-1.15 and +-1.2 V run 30 cycles only, not settled (open: stable-range-1v2) | scratch `signoff sim` runs, 2026-12-24; CI's run: the whole `.ci/run` on a clean clone of 88b7060, 2026-12-24 (exit 0) |
| R17 (built specification): some model parameters were not the corner's | `sndr` runs `ota1_ac` (int1's time constant and OTA1's noise bandwidth from f_u; IB1 gives the slew from the tail) and `ota2_swing`; `int1_coef` prints the extracted int1's wrong-way jump; Ci1 follows Cs1 in every bench (`benches/model_params.py`); the noise rows are the mean of 8 fixed seeds with their spread printed; every bench log lists each parameter with its source, 'plan' where none (`describe`) | tt: tau 15.1 ns (23 ns plan), noise bandwidth 16.6 MHz (18.1), jump 0.390 (0.58), slew 14.9 V/us, OTA2 8,279 V/V (1,000 assumed); SNDR at -6 dBFS 91.04 / 90.06 / 92.23 / 91.88 dB (means of 8 seeds; 89.85-91.86 at tt), DR 96.85 / 96.06 / 97.88 / 97.65 dB; still the plan's: Cp1, Cp2, Ci2, int2's settling, the slew's load (`signoff/pending`: model-plan-params) | scratch `signoff sim sndr --corner tt`, 2026-12-24; CI's run: the whole `.ci/run` on a clean clone of 88b7060, 2026-12-24 (exit 0) |
| R18 (built specification): OTA1's offset-setting devices not matched in the layout | on main, not built: `layout/int1.py` still draws the sinks and folded sources at opposite ends of their rows (open in `signoff/pending`: layout-r18). Drawn on the branch `r18-layout` (commit 05695f9), not landed: sinks `D A B X B A D` (X the VBCM diode) and sources `D A B B A D` in common centroid with one-finger dummies, guard rings round every row and the input pair, the block 56,594 um^2 | on that branch: `signoff run signoff/int1.toml` SIGNOFF PASS (DRC 0, LVS matched, a1 0.49907 / 0.49921 / 0.49942 / 0.49929); extracted rows ota1_dc_gain 87.10 / 87.42 / 87.15 / 86.71 dB, int1 phase margin 79.31 / 80.20 / 79.25 / 78.05 deg, settling 213.8 / 253.4 / 267.8 / 172.9 ns; OTA1's offset mean -/+ 3 sigma -2.28/+1.88 .. -2.12/+1.74 mV once ota1_offset and ota1_swing run with KLU (with Sparse 4 of 80 operating points failed) | scratch `signoff sim` and `signoff run` runs on that branch's tree, 2026-12-24; no whole `.ci/run` of it |
| R19 (built specification): an overload drove the integrators to the rails | `ip/clamp.sp` on both integrators' outputs; project row `ota1_gain_at_swing_clamped`; `overload` (whole modulator, +1.4 V for 8 cycles then +0.3 V, tt and ss_hot: rows `overload_recovery`, `overload_junction`); the calibration logic's overload guard (64 equal bits while converting: RSTI and OVL) in `fsm_bench` on the clamped model; the model's clamps (`Params.v1_clip`, `v2_clip`, tests) | clamp levels 1.54-1.72 V (int1), 1.44-1.66 V (int2) over the corners; OTA1 with the clamp 83.4 / 74.3 / 85.1 / 84.2 dB at +-1.1 V; recovery 5 cycles at tt and ss_hot (8 allowed; 11 cycles at tt after 20 cycles of +1.4 V, 27 without clamps); longest run 13 (the guard acts at 64; the model's longest at +-1.1 V DC was 40); junction forward bias 470.0 / 445.7 mV at tt / ss_hot against 300 mV: NOT met, from every RSTI's release, not the overload (`docs/notes/reset-release-junction.md`, open in `signoff/pending`); the output clamps leave int2's summing-node charge (`docs/notes/overload-int2-summing-node.md`, open: int2-state-clamp) | scratch `signoff sim` runs, 2026-12-24; CI's run: the whole `.ci/run` on a clean clone of 88b7060, 2026-12-24 (exit 0) |
| R20 (built specification): the calibration's results at its limits not told apart | `rtl/cal_fsm.sv`: FAIL (the search ending at code 0 or 63 with a further window there still beyond half an LSB outward, or a fourth guard trip in a row), DONE low within 3 cycles of RDY falling after a search and a new search when it returns; `fsm_bench` cases at +-26, +-30, +-80 mV and RDY lost after DONE; `cal` counts draws ending with FAIL (row `cal_fail_draws`, 0) | every case passes: +-26 and +-30 mV end with DONE = 1, FAIL = 1 at code 0 / 63, +-80 mV with FAIL after the fourth guard trip; RDY lost after DONE takes DONE low and the new search ends with a good code; cal: 0 FAIL draws at tt and ss_cold; planted fault fsm_tie_as_overshoot still caught (1,800 failures) | fsm_bench and `signoff sim cal` scratch runs, 2026-12-24; CI's run: the whole `.ci/run` on a clean clone of 88b7060, 2026-12-24 (exit 0) |
| R21 (built specification): the reference's range, and two weak spots in the project's tools | the datasheet's VREF range 1.2 V +-3 %; `bias_startup` cases 4 and 5 (rows `rdy_at_vref_max`, at most 2.97 V at VREF 1.236 V and AVDD to 3.0 V; `rdy_supply_level_vref_min`, at least 2.7 V at 1.164 V); `meas.check_end` in mod_post, startup_post, trim_post, coef_post and model_replay (a waveform ending before the deck's stop fails), with tests that hold each post script's length equal to its deck's (`tests/test_netlists.py`) and a cut record refused (`meas/tests`); `layout/int1.py` on a wrong PDK_ROOT (`tests/test_layout_script.py`) | RDY rises at 2.922-2.924 V with VREF 1.236 V and at 2.752-2.755 V with 1.164 V at the four corners; mod_post refuses a record cut after 21 of 26 cycles; the layout script's kit error not on main (open: layout-pdk-error; built on the branch r18-layout with tests/test_layout_script.py) | scratch `signoff sim bias_startup`, 2026-12-24; CI's run: the whole `.ci/run` on a clean clone of 88b7060, 2026-12-24 (exit 0) |
| R22 (built specification): the sign-off did not fit a two-core machine | the whole `.ci/run` under `taskset -c 0,1` on a clean clone, and on 8 cores; `docs/notes/ci-time.md` (attempts 5-8: startup 24 us, mod_dc and mod_fs 26 cycles, cff_dac_uncrossed aimed at int2_coef's model figure; reltol 1e-3 stopped) | 8 cores: 47.8 minutes, exit 0, spec stage 2464 s (336 CPU-minutes of run folders), faults 296 s (21; cff_dac_uncrossed now 10 on int2_coef against 22 on sndr); two cores (`taskset -c 0,1`, c136310, other work on the machine): 139.9 minutes, exit 1 (a unit check fixed in 88b7060). NOT met against 180 CPU-minutes and 30 minutes: open as ci-time in `signoff/pending` | the whole `.ci/run` on clean clones of 88b7060 and c136310, 2026-12-24 |
| C1: RDY while AVDD is still low | `bias_startup` case 2 (AVDD 0 to 3.3 V in 20 ms): AVDD when RDY rises; case 3: RDY with VREF absent | RDY rises at 2.84 V at every corner, stays low without VREF; rows `rdy_supply_level` and `rdy_needs_vref` met; `fsm_bench`: with RDY late, or falling mid-search, the search restarts and DONE rises 24,654 cycles after RDY is back, with the residue within the row (108568d) | CI's whole run on a clean clone of 2971794, 2026-12-24 (the same figures in those of ba6a020 and 108568d) |

## Notes on the table

- R1. The trim array is a sampled branch on Cs1's top-plate nodes (`ip/trimdac.sp`,
  `ip/int1.sp`). The `trim` bench measures each code's input-referred offset from v1's move
  over a cycle with the loop open, comparing cycles with the same DAC sign, never from a
  one-phase step; a dead array would give no step at any code.
- R2. Cff is crossed on both connections (`ip/int2.sp`, charge rule written beside its
  switches). `int2_coef` measures the coefficients a2, b2 and c2 with their signs from a
  transient of the second integrator alone (b2 = -0.1 if Cff's input were uncrossed; rows
  `int2_feedforward_coefficient` and `int2_v1_coefficient` of the project); `mod_dc` prints the
  mean of v1 at +0.3 V (near 0 when right, about +0.3 V when wrong) and its peak per side.
  The planted fault `tests/faults/cff_input_uncrossed.patch` takes Cff's input uncrossed, the
  plan's slip: sign-off must see `int2_feedforward_coefficient` fail with it.
- R3. The tie rule and the search are in the calibration logic (`rtl/cal_fsm.sv`: a tie,
  ones = 2048 of 4096, keeps the bit) and its bench (`fsm_bench`, `tests/fsm/`), whose every
  case is also checked against a reference search in Python on the same model windows. The
  trim LSB is set by ratios (Cu/Cs1 x VREF x 4/35, `ip/refgen.sp`, `ip/trimdac.sp`), in the
  middle of the row. The planted fault `tests/faults/fsm_tie_as_overshoot.patch` takes a tie
  as an overshoot: fsm_bench must count failures with it.
- R4. `int1_step` makes the worst step of the plan (u = +FS, y = -VREF, from reset), with
  the real clock generator, bias, comparator drivers and the second integrator as load, and
  prints `settle_ns`. OTA1's tail follows IB1 x 11; the bias block's IB1 at each corner is
  printed by `bias_startup`.
- R5. RDY comes from the bias block through a down-shifter and reads 0 with AVDD absent
  (`ip/lsdn.sp`); the FSM synchronises it, waits for it, then 64 cycles, and restarts on a
  window beyond |ones - zeros| = 256. A bitstream stuck for 150 us after start with RDY high
  passed that guard (88 stuck samples in the first window); 16 equal BS samples in a row now
  restart the search too (`docs/notes/cal-fsm-stuck-bs.md`). `startup` shows RDY and the bias
  rising from an AVDD ramp.
- R6. What brought the transistor rows from 41 minutes and 271 CPU-minutes to 29.6 minutes
  and 202 (2971794): the incremental read-out needs a short record (mod_dc and mod_fs, now 32
  cycles in all, from 94); startup runs 32 us (from 70), since its figures are 7 us; the trim
  bench runs int1 with bench phases and int2 held in reset as its load (about 7-9 minutes a
  corner, from 18). The model's benches then added about 60 CPU-minutes (model_replay's
  14-cycle whole-modulator run at each corner, each bench's own block runs, the 80 draws of
  `cal`, fsm_bench) and their planted faults about 15 more: `docs/notes/ci-time.md` keeps the
  attempts and where the time goes; the budget stays open (`ci-time`).
- R7-R14. `docs/notes/`: sim-speed.md (R7), cmfb-reset-startup.md (R8),
  ota1-flicker-noise.md (R10), trim-step-mismatch.md and trim-plate-wiring.md (R11),
  ac-bench-bias-path.md and ac-bench-cmc-servo.md (R12), comp-offset-mismatch.md (R13).
- C1 (second reading, section 4 and 6 of the plan: RDY while AVDD is still low). The case:
  AVDD ramping from 0 to 3.3 V in 20 ms, the bias starting near 1.5 V, and a RDY that only
  looks at bias current would let the offset search start while the NMOS reference switches
  (gated at AVDD) can't pass 1.2 V; their P/N threshold mismatch then shows as millivolts of
  false offset, and the search can end about 3 mV off with done high. The case held for the
  plan. The bias block's RDY now also needs AVDD above its working level (a divider of AVDD
  against VREF, 2.84 V rising and 2.77 V falling at tt) and VREF present; `bias_startup` ramps
  AVDD over 20 ms and prints the AVDD at which RDY rises (project row `rdy_supply_level`,
  at least 2.7 V) and RDY with VREF absent (`rdy_needs_vref`). The FSM synchronises rdy
  and restarts the search whenever it falls (`fsm_bench`: RDY late, RDY falling mid-search).
  Not yet shown: the whole modulator converting at AVDD = 2.84 V, the lowest level RDY admits.
