# Design review: the findings and what shows each

The architecture plan was reviewed before any circuit existed (the "Design review of the
architecture plan", findings R1-R6), and a second reading of the plan and the specification
added case C1 (below). Each finding has a test or a run in this project that shows it cannot
come back; this table names it and gives its result with the run that made it. "tt" is the
typical corner (AVDD 3.3 V, DVDD 1.2 V, 27 C); every figure is from the schematic.

| finding | what shows it | result | run |
|---|---|---|---|
| R1: the trim array moved no net charge | `trim`: slope of v1 per pair of cycles for each of the 64 codes, loop open (DAC alternating) | tt: steps 0.769-0.776 mV, monotonic, code 0 at -24.38 mV and code 63 at +24.33 mV, a1 = 0.5000 (the array moves charge every cycle); ss_hot 0.759-0.773 mV, ss_cold 0.763-0.774 mV; ff_cold not measured (ngspice stopped at 13.7 us, pending) | CI's `signoff run` on a clean clone, 2026-12-23 |
| R2: Cff's input entered int2 with the wrong sign | `int2_coef`: a2, b2, c2 with their signs from a transient of int2 alone; `mod_dc`: mean and peak of v1 at +0.3 V; planted fault `cff_input_uncrossed` on `int2_feedforward_coefficient` | b2 = +0.0999, a2 = +0.200, c2 = +0.0999 at tt (the same to 4 digits at every corner); mean of v1 10.2 mV at tt and 8.8 mV at ss_hot (about +300 mV if wrong); peak 721 mV per side; the fault's copy stopped at ff_cold in CI's run (ngspice, 3.9 us), so its result was void; int2_coef now runs at reltol 7e-5, where the product's deck and that copy ran their 20 cycles at every corner (scratch runs: b2 +0.0999 and -0.0999) | same run, and scratch runs |
| R3: the half unit's centring was unfounded | `fsm_bench` (offsets -20 to +20 mV at LSB 0.7, 0.8, 0.9 mV, tie counted as no overshoot) | not built (calibration FSM pending); the LSB is set by ratios, 0.773 mV at tt | - |
| R4: int1's slewing was under-budgeted | `int1_step`: the worst step (u = +FS, y = -VREF, from reset) with the real neighbours and int2 as load | settle_ns 181 (tt), 219 (ss_hot), 239 (ss_cold), 146 (ff_cold) against 400 ns; OTA1 tail is 11 x IB1, IB1 = 2.50 uA at tt and 1.86 uA at ss_cold (`bias_startup`): tail about 27.5 and 20.4 uA | same run |
| R5: the calibration could count a dead modulator | `startup` (RDY and the bias from an AVDD ramp); `fsm_bench` (BS stuck, RDY late) | RDY rises with the bias, 0.8 us after AVDD's 90% at ss_cold; the startup row is not met (tt and ss_cold runs stopped, ss_hot 60.9 us: the CMFBs hold CMC at VBCM while RSTI is high, so the outputs' CM settles open-loop); the FSM is not built | same run |
| R6: CI time of whole-modulator transients | seconds per cycle of `mod_dc` at tt, and one whole `signoff run` | about 11 s per cycle at tt (scratch runs of the deck, 24 cycles in 267-272 s; in CI's run, 150 cycles took 34 min beside seven other runs); at ss_cold the 150-cycle run had not finished after 63 min; CI's whole run took 82 minutes (4894 s) on 8 cores, over the 30-minute aim (not met; the benches are already at the shortest sinc2 that resolves the 3 mV rows) | same run, and scratch runs of the deck at tt |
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
