# Crossings of the specification's ranges (outside CI)

The four locked corners pair the process with its own supply and temperature. The
specification also asks for each block's shortest bench once at the crossings that its ranges
allow. `make crossings` runs them with `signoff sim` on `crossings/crossings.toml`: the
project's configuration (`signoff/anchorzero.toml`, so every row that names no corners is
judged there too) with four more corners, nominal (no mismatch samples):

| corner | MOS | AVDD | DVDD | temperature | resistors, capacitors | what it crosses |
|---|---|---|---|---|---|---|
| x_ss_cold_wide | ss | 3.6 V | 1.08 V | -40 C | wcs | slow and cold at the widest gap between the supplies (the level shifters) |
| x_ff_hot_low | ff | 3.0 V | 1.32 V | 105 C | bcs | fast and hot at the lowest AVDD (and the narrowest gap) |
| x_ss_bcs | ss | 3.3 V | 1.2 V | 27 C | bcs | slow MOS against fast passives |
| x_ff_wcs | ff | 3.3 V | 1.2 V | 27 C | wcs | fast MOS against slow passives |

The drawn leaves (ota1, cmfb, int1_sc) are simulated from their extracted netlists, the other
blocks from their schematics.

## Results

Runs: `signoff sim crossings/crossings.toml BENCHES --corner x_ss_cold_wide,x_ff_hot_low,x_ss_bcs,x_ff_wcs --samples 0`,
2026-12-24, rounded from the printed figures. int1_ac and int1_step ran on the drawn int1_sc
before its trim array's plate wiring was made equal (docs/notes/trim-plate-wiring.md);
trim_weights ran after, on the layout committed with this file; the others do not read
int1_sc. Every row of the project and of the specification that these benches
feed was met at all four crossings; no block stopped working, and no transient stopped.

| bench: figure (row limit) | x_ss_cold_wide | x_ff_hot_low | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|
| ota1_ac: DC gain, dB (>= 60) | 82.1 | 87.2 | 87.2 | 86.9 |
| ota1_ac: unity-gain frequency, MHz / open-loop margin, deg | 20.0 / 79.4 | 23.6 / 79.3 | 24.6 / 79.1 | 18.7 / 80.3 |
| ota1_ac: IB from the bias block, uA | 1.93 | 3.42 | 2.97 | 2.15 |
| ota1_swing: gain at +-1.1 V differential, dB (>= 60) | 84.6 | 74.0 | 82.2 | 84.3 |
| ota1_swing: gain at +1.5 V differential, dB (not a row) | 77.0 | 51.5 | 56.7 | 69.4 |
| int1_ac: loop margin, worse phase, deg (>= 60) | 79.4 | 79.5 | 79.1 | 80.1 |
| int1_ac: CMFB margin, deg (>= 45) | 93.0 | 93.8 | 93.7 | 93.0 |
| int1_step: settling to 0.1%, ns (<= 400) | 226 | 172 | 171 | 259 |
| int1_step: outputs' common mode at the step, V | 1.240 | 1.258 | 1.254 | 1.205 |
| int2_ac: loop margin / CMFB margin, deg (>= 45) | 83.6 / 86.5 | 83.4 / 86.6 | 83.2 / 86.5 | 83.9 / 86.7 |
| int2_coef: a2 / b2 (0.18-0.22 / 0.09-0.11) | 0.1999 / 0.0999 | 0.1999 / 0.0999 | 0.1998 / 0.0999 | 0.2000 / 0.0999 |
| comp: wrong decisions (0) / A-B overlap, ns (0) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| comp: decision time, ns / offset, mV / hysteresis, mV (no mismatch) | 1.00 / 0.008 / 0.016 | 1.06 / 0.008 / 0.016 | 1.16 / 0.008 / 0.016 | 0.87 / 0.008 / 0.016 |
| clkgen: non-overlap / delay / lost, ns (>= 5 / >= 3 / <= 40) | 9.2 / 6.2 / 17.6 | 11.5 / 8.7 / 24.1 | 10.9 / 7.4 / 21.1 | 9.4 / 7.1 / 19.5 |
| clkgen: up-shifter / down-shifter delay, ns | 1.17 / 3.92 | 1.12 / 2.44 | 1.24 / 3.55 | 0.96 / 2.49 |
| bias_startup: IB1, uA / AVDD at RDY, V (>= 2.7) / RDY without VREF (0) | 1.93 / 2.839 / 0 | 3.42 / 2.834 / 0 | 2.97 / 2.838 / 0 | 2.15 / 2.837 / 0 |
| trim_weights: smallest / largest step, mV (0.7-0.9) | 0.799 / 0.810 | 0.811 / 0.824 | 0.811 / 0.825 | 0.799 / 0.810 |

Notes:
- OTA1's gain at +1.5 V differential (beyond the swing v1 reaches, `mod_fs`) falls to 51.5 dB
  fast and hot at 3.0 V; at +-1.1 V it keeps 74 dB there.
- The comparator's offset and hysteresis here are without mismatch (the bisection's
  resolution is 31 uV); under mismatch they are the rows `comp_offset` and `comp_hysteresis`
  at the locked corners.
- Not run at the crossings: the whole-modulator benches (mod_dc, mod_fs, startup) and the
  trim bench, which run at the locked corners in CI; their blocks are each covered here by
  their own shortest bench.
