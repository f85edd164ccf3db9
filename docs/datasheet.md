# anchorzero-modulator: datasheet

Second-order, single-bit, fully differential switched-capacitor delta-sigma modulator with input
feedforward and a power-up offset trim, for the battery-current channel of a power-management
chip. IHP SG13G2: the analog on AVDD 3.0-3.6 V (sg13_hv MOS, cap_cmim, rppd), the calibration
logic and the level-shifters' logic side on DVDD 1.08-1.32 V (sg13g2_stdcell); -40 to 105 C.
1.024 MHz clock, OSR 256, 2 kHz band, full scale +-1.2 V differential against a 1.2 V
reference. At power-up the calibration logic shorts the inputs and searches a 6-bit trim code
that cancels the input offset to 1 mV or less, because any residue integrates into the
coulomb count.

Every figure below names its source: **model** (the behavioural model, `model/modulator.py`,
with its parameters from block runs at the same corner and mismatch seed), **schematic**
(transistor subcircuits with estimated wire loads), **extracted** (the drawn first
integrator's leaves ota1, cmfb and int1_sc from their extracted netlists, capacitance only),
or **logic** (RTL in Icarus; the flow's netlist in OpenSTA). A whole-modulator figure rests on
both extracted and schematic blocks. Noise figures are estimates from .noise: ngspice has no
periodic noise analysis and its devices are silent in transient.

Figures: CI's whole `.ci/run` on a clean clone of commit 108568d, 2026-12-24 (exit 0 in
39.9 minutes; SIGNOFF PASS for `signoff/anchorzero.toml`, spec 42 of 42 items and its three
planted faults caught, and for `signoff/int1.toml`), unless a row says otherwise. Corners: tt (AVDD 3.3 V, DVDD 1.2 V, 27 C), ss_hot (3.0 V,
1.08 V, 105 C), ss_cold (3.0 V, 1.08 V, -40 C), ff_cold (3.6 V, 1.32 V, -40 C). Margin is the
distance from the worst corner's figure to the limit.

## Pins

Analog macro (`ip/modulator.sp`):

| pin | dir | domain | function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0-3.6 V | analog supply and ground |
| DVDD, DVSS | supply | 1.08-1.32 V | the level-shifters' logic side |
| VREF | in | 1.2 V | reference: DAC levels (VREF, AVSS), VCM = VREF/2, the CMFB level, trim taps |
| INP, INN | in | analog | differential input, common mode 0.6 V, each pin 0 to 1.2 V |
| CLK | in | DVDD | 1.024 MHz; high = P2 (the comparator decides on CLK's rising edge) |
| RSTI | in | DVDD | 1: both integrators reset (Ci1 and Ci2 shorted) |
| CAL | in | DVDD | 1: inputs opened, int1's and Cff's inputs shorted to VCM |
| TRIM0..TRIM5 | in | DVDD | trim code c: (c - 31.5) LSB added to the input, LSB about 0.8 mV |
| BS | out | DVDD | bitstream, valid 50 ns after CLK rises; 1 = +VREF fed back |
| RDY | out | DVDD | 1: the bias runs with AVDD at its working level and VREF present |

Calibration logic (`rtl/cal_fsm.sv`, synthesisable SystemVerilog, sg13g2_stdcell):

| pin | dir | function |
|---|---|---|
| clk | in | the modulator's CLK; every flop on its falling edge (where BS is sampled) |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge begins a calibration (also while one runs) |
| fine | in | decision mode, latched at start: 0 the specification's plain count (default), 1 the fine estimate |
| bs | in | the modulator's BS |
| rdy | in | the modulator's RDY (asynchronous: two flops synchronise it) |
| trim[5:0] | out | to TRIM5..TRIM0 |
| cal | out | to CAL: 1 while the search runs |
| rsti | out | to RSTI: 2 cycles before each 4096-cycle window, and 2 cycles on an overload while converting |
| done | out | 1: the search ended; trim holds its result until the next start; low while RDY is low after a search (a new search runs when RDY returns) |
| fail | out | with done: the offset is beyond the trim's range (the search ended at code 0 or 63 and a further window there still reads beyond half an LSB outward, or the |ones - zeros| > 256 guard tripped a fourth time in a row) |
| ovl | out | 1: BS held one value for N_OVL = 64 cycles while converting, the integrators were reset; falls after 1024 cycles with no new overload |

## Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| AVDD | 3.0 V | 3.3 V | 3.6 V | |
| DVDD | 1.08 V | 1.2 V | 1.32 V | |
| temperature | -40 C | 27 C | 105 C | |
| VREF | 1.164 V | 1.2 V | 1.236 V | buffered, 1.2 V +-3 %; no higher than AVDD + 0.3 V at any time, also while AVDD ramps. RDY compares a divider of AVDD with VREF: at 1.236 V it rises at AVDD 2.922-2.924 V (row `rdy_at_vref_max`, at most 2.97 V), at 1.164 V at 2.752-2.755 V (row `rdy_supply_level_vref_min`, at least 2.7 V), the four corners (`bias_startup`, scratch `signoff sim` run of 2026-12-24); a VREF 5.7 % high keeps RDY low for good at AVDD 3.0 V (design review R21). Full scale is +-VREF |
| INP, INN | 0 V | 0.6 V common mode | 1.2 V | no higher than AVDD + 0.3 V at any time (the PMOS switches' junctions) |
| CLK | | 1.024 MHz | | DVDD level |
| full scale | | +-1.2 V differential | | +-0.96 V (80%) converted on transistors |

## Calibration

On start the logic raises CAL (inputs shorted), waits for RDY (synchronised), then 64 cycles
with BS toggling; then six successive-approximation steps from the MSB, each 2 cycles of RSTI
and a 4096-cycle window whose decision is the sign of ones minus zeros, a tie counting as no
overshoot (the bit is kept). A window with |ones - zeros| > 256, RDY falling, 16 equal BS
samples in a row, or start rising again restart the search. Then CAL = 0 and DONE = 1, the
code held. From RDY to DONE: 64 + 6 x 4098 = 24,652 cycles, 24.07 ms; 28,750 cycles when the
search ends at code 0 or 63 (one more window there, which decides FAIL).

Fine decision mode (fine = 1 at start, design review R15): each window's decision is the sign
of S2, the sum over the window of the running sum of +-1 (a cascade-of-integrators estimate
of the window's input), against half an LSB's weight, FINE_T = 2,796 (0.39987 mV against the
+-1.2 V full scale, N(N+1)/2 / 1.2 V = 6,992,213 a volt at N = 4096): the residue is centred,
(FINE_T - LSB, FINE_T]. The estimate's error on the model is +-2.4 uV without noise and
-15..+20 uV with it. The plain count stays the default, as the specification states it.

Limits (design review R20): an offset beyond the trim's range ends with DONE = 1 and FAIL = 1
and the end code nearest it; RDY falling after DONE takes DONE and FAIL low within 3 cycles,
and a new search starts when RDY returns. While converting (CAL = 0), BS equal for 64 cycles in
a row resets both integrators (RSTI, 2 cycles) and raises OVL for 1024 cycles: the model (its
integrators clamped at 1.4 V) held BS for at most 40 cycles at +-1.1 V DC (6 seeds x 2^17
cycles) and 36 for 1.1 V sines from 20 Hz to 2 kHz. Figures: `fsm_bench` (4,908 cases, both
modes, failures 0; plain residues -0.60..+0.45 / -0.70..+0.45 / -0.75..+0.45 mV and fine
-0.30..+0.40 / -0.40..+0.40 / -0.50..+0.40 mV at LSB 0.7 / 0.8 / 0.9 mV; +-26, +-30 and +-80 mV
end with FAIL; an overload of +1.4 V then +0.3 V: OVL high, the loop converting again),
scratch runs of 2026-12-24.

## Input range and overload

- Stable input range: +-1.1 V differential (92 % of full scale), from whole-modulator runs at
  tt (`benches/stable_range.py`, 90 cycles from reset: read-out error 0.49 / 0.29 mV at
  +1.1 / -1.1 V, bit density within 1.5 bits of the input's). +-1.15 and +-1.2 V were run for
  30 cycles only: v2 still on its clamp, no bit change yet (the ideal loop needs about 70
  cycles from reset at 1.15 V); not stated as converting. Not run at the other corners.
- Clamps (`ip/clamp.sp`) on both integrators' outputs hold an overdriven OTA near 1.54-1.72 V
  (int1) and 1.44-1.66 V (int2) differential over the four corners (`clamp_load`), and cost
  OTA1 at most 4.7 dB of gain at +-1.1 V (74.3 dB at ss_hot, row 60 dB).
- Recovery: +1.4 V for 8 cycles then +0.3 V: the integrators back within their +0.3 V range
  (|v1| <= 1.0 V, |v2| <= 0.6 V, held 8 cycles) 5 cycles after the overload at tt and at
  ss_hot (`overload`, rows at most 8); held for 20 cycles, 11 cycles at tt (scratch run; 27
  without the clamps): the output clamps bound v2 but not the charge on int2's summing node
  (`docs/notes/overload-int2-summing-node.md`). Beyond 64 equal bits while converting, the
  calibration logic resets both integrators and raises OVL.
- Not met: a switch junction forward-biased by 446-470 mV (row 300 mV) on Cff's bottom plate
  in the first cycle after every RSTI (the reset shorts the integrating capacitors, so the
  summing nodes start at the outputs' level): `docs/notes/reset-release-junction.md`, open in
  `signoff/pending`.

## Characteristics

Specification rows (binding):

| row | limit | worst (corner) | margin | source |
|---|---|---|---|---|
| offset after trim, worst of 20 mismatch draws | <= 1 mV | 0.659 mV (ff_cold) | 0.341 mV | model, the real FSM |
| peak SNDR in 2 kHz at -6 dBFS, Hann window | >= 80 dB | 91.1 dB (ss_hot) | 11.1 dB | model |
| first OTA DC gain | >= 60 dB | 86.7 dB (ff_cold) | 26.7 dB | extracted |
| first integrator phase margin (worse phase) | >= 60 deg | 78.4 deg (ff_cold) | 18.4 deg | extracted |
| first integrator settling to 0.1% of a full-scale step | <= 400 ns | 269 ns (ss_cold) | 131 ns | extracted |
| trim DAC monotonic over 64 codes | monotonic | monotonic (all) | - | extracted |
| trim step | 0.7-0.9 mV | 0.797 (ss_cold) - 0.820 mV (ff_cold) | 0.097 / 0.080 mV | extracted |
| AVDD current, converting | <= 170 uA | 91.8 uA (tt only) | 78 uA | extracted int1, the rest schematic |

Rows the sign-off asks for (locked):

| row | limit | worst (corner) | margin | source |
|---|---|---|---|---|
| conversion of +0.3 V DC, incremental read-out | <= 3 mV | 0.358 mV (ff_cold) | 2.64 mV | extracted int1, the rest schematic |
| conversion of -0.96 V DC (80% FS) | <= 3 mV | 0.222 mV (tt only) | 2.78 mV | as above |
| first integrator CM phase margin | >= 45 deg | 93.0 deg (ss_cold) | 48.0 deg | extracted |
| second integrator phase margin / CM | >= 45 deg | 82.7 deg (ff_cold) / 86.4 deg (ff_cold) | 37.7 / 41.4 deg | schematic OTA2, extracted CMFB |
| start-up, 90% AVDD to bias and integrators settled | <= 50 us | 7.27 us (ff_cold) | 42.7 us | extracted int1, the rest schematic |
| model agreement, replaying the transistor bitstream at +0.3 V | <= 3 % of 1.2 V | 1.00 % (ff_cold) | 2.00 % | model against extracted int1 |
| FSM bench failures (2,449 cases) and reset test | 0 | 0 | - | logic around the model |
| FSM route and DRC violations | 0 | 0 | - | logic (OpenROAD) |
| FSM setup slack, slow / fast, 5% derate | >= 0 ns | 9.70 / 9.88 ns | 9.70 ns | logic (OpenSTA) |
| FSM hold slack, slow / fast, 5% derate | >= 0 ns | 0.277 / 0.118 ns | 0.118 ns | logic (OpenSTA) |

Stretch rows (printed, gate nothing):

| row | goal | worst (corner) | met |
|---|---|---|---|
| offset after trim | <= 0.5 mV | 0.659 mV (ff_cold); 6 of 80 draws above 0.5 mV | no |
| dynamic range in 2 kHz | >= 95 dB | 97.0 dB (ss_hot) | yes |

The project's own rows (every one met at every corner in the same run): comparator offset
-16.2 to +15.1 mV and hysteresis within +-0.016 mV over 16 draws, no wrong decision; OTA1's
offset mean -/+ 3 sigma -2.0 to +2.5 mV; OTA1's noise over 10 Hz-2 kHz at the input 4.7-7.1 uV
(estimate); OTA1's gain at +-1.1 V 79.0 dB or more; the trim step's mean -/+ 3 sigma over 15
draws 0.771-0.867 mV, monotonic in all 60; int2's coefficients a2 0.1999-0.2000 and b2 0.0999; RDY at 2.84 V of a
20 ms AVDD ramp and never without VREF; clock non-overlap 6.3 ns or more, delay 4.2 ns or more,
at most 33.4 ns lost per phase. The drawn first integrator (`signoff/int1.toml`): DRC zero,
LVS matched, a1 0.4989-0.4993, 75,632 um^2; rules M2.e-M5.e zero (`layout/metal_wide_space.py`,
CI's run of c0e2288).

## Plots

Made by `docs/plots.py` (`make plots`) from the run folders of the run above (108568d); the
layout by `layout/int1.py`.

![The model's spectrum at -6 dBFS, tt](img/spectrum.png)

![SNDR against amplitude at the four corners (model)](img/sndr_amplitude.png)

![The trim transfer over 64 codes and its steps (transistors, extracted int1_sc)](img/trim_transfer.png)

![The first integrator's worst full-scale step, tt (extracted)](img/int1_step.png)

![Offset before (code 32) and after trim over the 80 draws (model, the real FSM)](img/cal_offsets.png)

![The first integrator's layout](int1_layout.png)

## What the figures rest on

- The model (`model/modulator.py`, `docs/blocks.md`): finite gain with OTA1's gain against
  swing, int1's settling and slew, kT/C at the corner, OTA1's noise from .noise (an estimate),
  offsets, the comparator's offset and hysteresis, the trim's bit weights; parameters from
  block runs in the same command at the same corner and seed. Estimates from no run: the
  summing nodes' parasitics, OTA1's slew rate and wrong-way jump, OTA2's gain; not modelled:
  OTA2's, the comparator's, the reference's and the CMFB's noise, charge injection, clipping.
  Replaying the transistor bitstream (14 cycles from power-up, 4 of them reset) it follows the
  extracted int1's v1 within 0.89-1.00% of full scale; the replay with the plan's a1 = 1/2 and
  no offsets follows it within 0.73-0.85%: in the first cycles after reset the circuit's
  common modes are still settling (start-up row), which no parameter of the model carries.
- The calibration rows: the FSM's RTL in Icarus; each draw's offset and trim weights from that
  draw's block runs (ota1_offset, trim_weights); the comparator's offset and hysteresis at zero
  in `cal` (at DC both integrators' gains divide them).
- Transistor figures: ngspice with the kit's PSP models; the first integrator's leaves from
  their extracted netlists (capacitance only); the other blocks as schematics with estimated
  wire loads. ngspice's devices are silent in transient: no transient figure carries noise.
- The logic flow: the kit's stock OpenROAD-flow-scripts for ihp-sg13g2, timed by OpenSTA with
  the slow and fast Liberty of sg13g2_stdcell one corner at a time; the KLayout deck with its
  whole-chip density rules off (`notes/fsm-flow-density-rules.md`).
- Not built: a sinc3 decimator and gain calibration against the reference (later).
