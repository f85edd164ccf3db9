# anchorzero-modulator

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator with
input feedforward, for the battery-current channel of a power-management chip, on IHP SG13G2:
sg13_hv MOS, cap_cmim and rhigh/rppd on AVDD 3.0-3.6 V, the level-shifters' logic side on DVDD
1.08-1.32 V, -40 to 105 C. It runs at 1.024 MHz with an OSR of 256 (2 kHz band), full scale
+-1.2 V differential against a 1.2 V reference, and trims its own input offset at power-up
with a 6-bit capacitor trim DAC (the calibration logic that runs the search is not built yet).

Every block is a hand-written transistor subcircuit in `ip/`; nothing ideal stands inside or
between the blocks. The input reaches the second integrator through Cff, crossed on both of its
connections and sharing that integrator's switches, so the signal transfer is one and the first
integrator carries only shaped quantization noise (the mean of v1 is the check).

## Block diagram

```
                 CAL                   int1 (a1 = Cs1/Ci1 = 1/2)             int2 (a2 = 1/5)
 INP/INN --[mux]--+--> Cs1 (P1D: u, P2D: DAC) --> OTA1 + CMFB --v1--> Cs2 --+--> OTA2 + CMFB --v2--> comp --> Y --> lsdn --> BS
            VCM --'    trim array on Cs1's top plates (TRIM<5:0>)            |                                |
                  |                                                         |   A/B (Y and P2D)          |
                  '--> Cff (crossed, P1D: u, P2D: DAC of the other side) ---'  <--------------------------'
 CLK --lsup--> clkgen --> P1 P1D P2 P2D (+ complements)      bias (constant-gm, start-up) --> OTA biases, RDY --lsdn--> RDY
 VREF --> refgen --> VCM = VREF/2, trim taps VCM +- VREF/28; CMFB level VCMO = VREF; DAC levels VREF / AVSS
```

Ports of the top (`ip/modulator.sp`): AVDD AVSS DVDD DVSS VREF INP INN CLK RSTI CAL TRIM0..TRIM5
BS RDY. Block ports and levels: `docs/blocks.md`. The loop, timing and budgets follow the
architecture plan; the faults found in its review and how each is shown: `docs/review.md`.

## Results

Figures from CI's whole `signoff run` (`bash .ci/run`, exit 0, SIGNOFF OPEN) on a clean clone
of commit 5e5f8f4, 2026-12-23, 8 cores, on the schematic (every block as transistors, estimated
wire loads), at the four locked corners: tt (AVDD 3.3 V, DVDD 1.2 V, 27 C), ss_hot (3.0 V,
1.08 V, 105 C), ss_cold (3.0 V, 1.08 V, -40 C), ff_cold (3.6 V, 1.32 V, -40 C). The figures
that are not rows (peaks, the sinc2 estimate, currents at other corners) were read from its
run folders.

| row (specification or project) | limit | tt | ss_hot / ss_cold / ff_cold |
|---|---|---|---|
| conversion_dc: +0.3 V DC, incremental read-out | <= 3 mV | **0.449 mV** | 0.440 / 0.446 / 0.450 |
| conversion_near_fs: -0.96 V DC, incremental read-out | <= 3 mV | **0.192 mV** | tt only |
| supply_current (AVDD, while converting) | <= 170 uA | **91.0 uA** | tt only (93.5 / 67.7 / 93.9 printed) |
| sinc2 estimate beside the read-out (project; length 32 at +0.3 V, 40 at -0.96 V) | - | 302.3 / -963.0 mV | 300.0 / 302.3 / 302.3 mV at +0.3 V |
| mean of v1 at +0.3 V (feedforward check, R2) | near 0 | -10.5 mV | 7.0 / -10.5 / -10.4 mV |
| peak of v1 at +0.3 V: held (mid-P1 samples) / differential / common mode, all time points (R14) | - | 762 / 1273 / 92 mV | 761 / 1254 / 136; 762 / 1294 / 70; 762 / 1275 / 75 |
| peak of v1 at -0.96 V, same three | - | 1084 / 1836 / 90 mV | tt only |
| ota1_dc_gain | >= 60 dB | **78.9 dB** | 79.7 / 78.6 / 78.3 |
| int1_phase_margin (worse phase) | >= 60 deg | **71.0 deg** | 72.5 / 70.6 / 69.3 |
| int1_cm_phase_margin | >= 45 deg | **84.8 deg** | 84.4 / 84.1 / 85.2 |
| int1_settling, 0.1% of the worst full-scale step | <= 400 ns | **181 ns** | 219 / 239 / 147 |
| int2_phase_margin | >= 45 deg | **82.4 deg** | 83.3 / 82.4 / 81.4 |
| int2_cm_phase_margin | >= 45 deg | **84.4 deg** | 84.6 / 84.3 / 84.2 |
| trim_step_min / trim_step_max | 0.7-0.9 mV | **0.770 / 0.776 mV** | 0.759-0.773 / 0.763-0.775 / 0.772-0.780 |
| trim_monotonic | 1 | **1** | 1 / 1 / 1 |
| startup (90% AVDD to bias and integrators settled) | <= 50 us | **60.9 us, missed** | 60.9 / 61.0 / 61.0, missed (see `signoff/pending`) |
| int2 coefficients a2 / b2 (project rows, R2) | 0.18-0.22 / 0.09-0.11 | 0.200 / 0.0999 | 0.1999 / 0.0999 at every corner |
| comparator wrong decisions / A-B overlap (project) | 0 / 0 ns | 0 / 0 | 0 / 0 at every corner |
| RDY's AVDD level on a 20 ms ramp (project, case C1) | >= 2.7 V | 2.84 V | 2.84 V at every corner |
| RDY with VREF absent (project) | 0 | 0 | 0 at every corner |
| clock non-overlap / delay / lost per phase (project) | >= 5 / >= 3 / <= 40 ns | 10.1 / 7.3 / 20.2 | 16.4 / 12.2 / 33.4; 10.9 / 7.4 / 21.1; 6.3 / 4.2 / 12.5 |

The conversion rows read the DC input incrementally (design review R9): the bitstream's mean
over a record of 64-80 cycles plus the first integrator's change over the record divided by
a1 N, which is exact for an ideal loop, so the figure is the circuit's own error (it includes
the +0.39 mV of trim code 32). The sinc2 estimate over the same record is printed beside it.
The held peak of v1 is above the ideal loop's 0.6 V at both inputs (`model/ideal_loop.py`);
R14 (int1's swing near full scale) is open. The model, SNDR, calibration and logic rows are
not built yet.

Open items (rows not met, parts not built) are listed in `signoff/pending`, which CI prints.

## Set-up and use

Needs, on the machine: ngspice (with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), Python 3 with `venv`, GNU make, and **`signoff`**, the project's sign-off tool
(`signoff help`). The last line of a `signoff run` is its verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

    make main    # set-up, then the whole modulator converting +0.3 V DC at tt (about 20 min)
    make test    # set-up, then the measurement code's and the netlists' own tests

Both set up a virtual environment in `build/venv` from `requirements.txt` first. Further
targets: `make sim BENCH=trim CORNER=ss_cold` (one bench at one corner), `make signoff`
(the whole sign-off, `signoff run signoff/anchorzero.toml`, about 40 minutes on 8 cores).
CI (`.ci/run`) installs what it uses, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one block a file, hand-written SPICE subcircuits with the reason for each size |
| `benches/` | plain ngspice decks, and the post scripts that turn a deck's waveform file into figures |
| `meas/` | measurement code (waveforms, bit density, sinc2 estimate, incremental read-out, SNDR, offset and trim figures, settling), with its tests in `meas/tests/` |
| `model/` | `ideal_loop.py`: the loop's equations without errors, the known answer of the read-out's tests (the behavioural model is not built yet) |
| `signoff/` | `anchorzero.toml` (the configuration), `anchorzero.limits.toml` (the locked specification rows, copied unchanged), `pending` |
| `tests/` | the netlists' own rules (`test_netlists.py`), planted faults (`faults/`), inputs (`cases/`, `fixtures/`) |
| `docs/` | `blocks.md` (ports and levels), `review.md` (the design review's findings and what shows each), `notes/` (each design failure met, cause and fix) |

## What the simulations are and are not

- Schematic only: no block is drawn yet, so every figure is from the schematic with
  estimated wire loads (plain capacitors named CW... in the subcircuits).
- ngspice's devices are silent in transient: the benches carry no noise; noise figures will
  be estimates from .noise, and say so.
- The transient benches use gear integration at reltol 1e-4, vntol 1e-8 and the KLU solver
  (bias_startup keeps Sparse, which is faster there), with the step held to 2 ns, breakpoint
  hints after every clock edge (`benches/hints.inc`), and a reference through 1 ohm ramped with
  AVDD (`docs/notes/sim-speed.md`). A run that stops with 'timestep too small' is a failed run.
- The figures at the other corners (ss_hot, ss_cold, ff_cold) come from CI's whole
  `signoff run`; rows that miss there stand in `signoff/pending`.
