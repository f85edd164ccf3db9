# Design review: the findings and what shows each

The architecture plan was reviewed before any circuit existed (the "Design review of the
architecture plan", findings R1-R6), and a second reading of the plan and the specification
added case C1 (below). Findings R7-R14 come from the review of the landed circuit; those not listed here are open. Each finding has a test or a run in this project that shows it cannot
come back; this table names it and gives its result with the run that made it. "tt" is the
typical corner (AVDD 3.3 V, DVDD 1.2 V, 27 C); every figure is from the schematic.

| finding | what shows it | result | run |
|---|---|---|---|
| R1: the trim array moved no net charge | `trim`: slope of v1 per pair of cycles for each of the 64 codes, loop open (DAC alternating) | tt: steps 0.770-0.776 mV, monotonic, code 0 at -24.38 mV and code 63 at +24.33 mV, a1 = 0.5000 (the array moves charge every cycle); ss_hot 0.759-0.773 mV, ss_cold 0.763-0.775 mV, ff_cold 0.772-0.780 mV | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| R2: Cff's input entered int2 with the wrong sign | `int2_coef`: a2, b2, c2 with their signs from a transient of int2 alone; `mod_dc`: mean of v1 at +0.3 V; planted fault `cff_input_uncrossed` on `int2_feedforward_coefficient` | b2 = +0.0999, a2 = +0.200, c2 = +0.0999 at tt (the same to 4 digits at every corner); mean of v1 -10.5 mV at tt, 7.0 / -10.5 / -10.4 mV at ss_hot / ss_cold / ff_cold (about +300 mV if wrong); the fault's copy gives b2 = -0.0999 or -0.1 at all four corners | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the planted fault caught at all four corners) |
| R3: the half unit's centring was unfounded | `fsm_bench` (offsets -20 to +20 mV at LSB 0.7, 0.8, 0.9 mV, tie counted as no overshoot) | not built (calibration FSM pending); the LSB is set by ratios, 0.773 mV at tt | - |
| R4: int1's slewing was under-budgeted | `int1_step`: the worst step (u = +FS, y = -VREF, from reset) with the real neighbours and int2 as load | settle_ns 181 (tt), 219 (ss_hot), 239 (ss_cold), 147 (ff_cold) against 400 ns; OTA1 tail is 11 x IB1, IB1 = 2.50 uA at tt (`bias_startup`) | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| R5: the calibration could count a dead modulator | `startup` (RDY and the bias from an AVDD ramp); `fsm_bench` (BS stuck, RDY late) | RDY rises before AVDD's 90% instant at every corner; the startup row is not met (R8); the FSM is not built | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| R6: CI time of whole-modulator transients | seconds per cycle of `mod_dc` at tt, and one whole `signoff run` | mod_dc's 94 cycles took 19-20 minutes at every corner (about 12 s a cycle, ss_cold too, with KLU); the whole `.ci/run` took 41 minutes (spec 2328 s, faults 125 s) and the bench runs add up to about 271 CPU-minutes (run folders' times), over the 30-minute and 240 CPU-minute aims (pending `ci-time`) | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| R7 (landed circuit): ngspice stops at random, Sparse slow at cold | every transient bench finishing at every corner, with breakpoint hints (`benches/hints.inc`) and KLU | every transient ran at every corner, mod_fs at reltol 1e-4 too, except int2_coef at ss_cold in the run of 2272c08 (stopped at 461.4 ns in the supply ramp); with a corner every 10 ns up to CLK's first edge in that deck, every transient and the planted fault's copy ran at all four corners in the run of 5e5f8f4 | CI's `signoff run` on clean clones of 2272c08 and 5e5f8f4, 2026-12-23 |
| R8 (landed circuit): the CMFB reset tie opens the common-mode loop on every RSTI | `startup` within 50 us at every corner | not fixed: 60.9-61.0 us at every corner, int1's output common mode open-loop at 0.64-0.90 V within each cycle at tt while RSTI is high (pending) | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| R9 (landed circuit): the conversion rows' estimator cannot resolve 3 mV | `meas.incremental_estimate` with tests on the ideal loop (a 2 mV error read within 0.1 mV, a wrong a1 sign or a factor of 2 caught, garbled input refused); `mod_dc` and `mod_fs` print it with the sinc2 estimate beside | +0.3 V: 0.440-0.450 mV at the four corners (sinc2 of 32 beside: 300.0-302.3 mV); -0.96 V: 0.192 mV at tt | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| R14 (landed circuit, in part): int1's swing near full scale | `mod_fs` and `mod_dc` print v1's held, differential and common-mode peaks apart | at -0.96 V, tt: held 1084 mV, 1836 mV differential and 90 mV common mode over all time points; OTA1's gain at that swing is not yet shown (open) | CI's `signoff run` on a clean clone of 5e5f8f4, 2026-12-23 (the same figures as that of 2272c08) |
| C1: RDY while AVDD is still low | `bias_startup` case 2 (AVDD 0 to 3.3 V in 20 ms): AVDD when RDY rises; case 3: RDY with VREF absent | RDY rises at 2.84 V at every corner (falls at 2.77 V), stays low without VREF; rows `rdy_supply_level` and `rdy_needs_vref` met | same run |

## Notes on the table

- R1. The trim array is a sampled branch on Cs1's top-plate nodes (`ip/trimdac.sp`,
  `ip/int1.sp`). The `trim` bench measures each code's input-referred offset from the slope
  of v1 over a pair of cycles with the loop open (the DAC alternating, so it cancels over the
  pair), never from a one-phase step; a dead array would give no step at any code.
- R2. Cff is crossed on both connections (`ip/int2.sp`, charge rule written beside its
  switches). `int2_coef` measures the coefficients a2, b2 and c2 with their signs from a
  transient of the second integrator alone (b2 = -0.1 if Cff's input were uncrossed; rows
  `int2_feedforward_coefficient` and `int2_v1_coefficient` of the project); `mod_dc` prints the
  mean of v1 at +0.3 V (near 0 when right, about +0.3 V when wrong) and its peak per side.
  The planted fault `tests/faults/cff_input_uncrossed.patch` takes Cff's input uncrossed, the
  plan's slip: sign-off must see `int2_feedforward_coefficient` fail with it.
- R3. The tie rule and the search belong to the calibration logic and its bench
  (`fsm_bench`), not built yet: listed in `signoff/pending`. The trim LSB is set by ratios
  (Cu/Cs1 x VREF/7, `ip/refgen.sp`, `ip/trimdac.sp`) near the low end of the row.
- R4. `int1_step` makes the worst step of the plan (u = +FS, y = -VREF, from reset), with
  the real clock generator, bias, comparator drivers and the second integrator as load, and
  prints `settle_ns`. OTA1's tail follows IB1 x 11; the bias block's IB1 at each corner is
  printed by `bias_startup`.
- R5. RDY comes from the bias block through a down-shifter and reads 0 with AVDD absent
  (`ip/lsdn.sp`); the FSM that waits for it is not built yet (pending). `startup` shows RDY
  and the bias rising from an AVDD ramp.
- R6. Seconds per cycle of the whole modulator at tt, and the time of one whole
  `signoff run`, are recorded in the table; the whole-modulator benches are sized from them
  (`benches/mod_dc.sp`, `benches/mod_fs.sp`).
- C1 (second reading, section 4 and 6 of the plan: RDY while AVDD is still low). The case:
  AVDD ramping from 0 to 3.3 V in 20 ms, the bias starting near 1.5 V, and a RDY that only
  looks at bias current would let the offset search start while the NMOS reference switches
  (gated at AVDD) can't pass 1.2 V; their P/N threshold mismatch then shows as millivolts of
  false offset, and the search can end about 3 mV off with done high. The case held for the
  plan. The bias block's RDY now also needs AVDD above its working level (a divider of AVDD
  against VREF, 2.84 V rising and 2.77 V falling at tt) and VREF present; `bias_startup` ramps
  AVDD over 20 ms and prints the AVDD at which RDY rises (project row `rdy_supply_level`,
  at least 2.7 V) and RDY with VREF absent (`rdy_needs_vref`). The FSM's part (synchronise
  rdy, restart the search whenever it falls) is written into the FSM's pending entry. Not yet
  shown: the whole modulator converting at AVDD = 2.84 V, the lowest level RDY admits.
