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

Figures from `signoff sim` or `signoff run` at the typical corner (tt: AVDD 3.3 V, DVDD 1.2 V,
27 C) on the schematic (every block as transistors, estimated wire loads). Each row names the
run that made it.

| row (specification or project) | limit | tt | other corners (ss_hot / ss_cold / ff_cold) | source |
|---|---|---|---|---|
| conversion_dc: +0.3 V DC, \|sinc2 64 - input\| | <= 3 mV | **0.59 mV** | 0.59 / 0.59 (clean-clone .ci/run of a329785) / not measured (ngspice stopped at 51.8 us) | schematic |
| conversion_near_fs: -0.96 V DC | <= 3 mV | **2.58 mV** (`.ci/run` on a clean clone of commit a329785, reltol 5e-5; at 1e-4 ngspice stopped at 108 us of 146 us) | tt only | schematic |
| supply_current (AVDD, while converting) | <= 170 uA | **91.1 uA** | tt only (93.5 uA at ss_hot) | schematic |
| mean of v1 at +0.3 V (feedforward check, R2) | near 0 | 10.2 mV | 8.8 / - / - | schematic |
| peak of either int1 output from 1.2 V | (swing 0.45-2.5 V per side) | 721 mV | 692 / - / - | schematic |
| ota1_dc_gain | >= 60 dB | **78.9 dB** | 79.7 / 78.6 / 78.3 | schematic |
| int1_phase_margin (worse phase) | >= 60 deg | **71.0 deg** | 72.5 / 70.6 / 69.3 | schematic |
| int1_cm_phase_margin | >= 45 deg | **84.8 deg** | 84.4 / 84.1 / 85.2 | schematic |
| int1_settling, 0.1% of the worst full-scale step | <= 400 ns | **181 ns** | 219 / 239 / 146 | schematic |
| int2_phase_margin | >= 45 deg | **82.4 deg** | 83.3 / 82.4 / 81.4 | schematic |
| int2_cm_phase_margin | >= 45 deg | **84.4 deg** | 84.6 / 84.3 / 84.2 | schematic |
| trim_step_min / trim_step_max | 0.7-0.9 mV | **0.769 / 0.776 mV** | 0.759-0.773 / 0.763-0.774 / not measured (stopped at 13.7 us) | schematic |
| trim_monotonic | 1 | **1** | 1 / 1 / not measured | schematic |
| startup (90% AVDD to bias and integrators settled) | <= 50 us | **not measured**: stopped at 44.5 us | 60.9 us (missed) / not measured (7.8 us) / not measured (44.9 us) | schematic |
| int2 coefficients a2 / b2 (project rows, R2) | 0.18-0.22 / 0.09-0.11 | 0.200 / 0.0999 | 0.1999 / 0.0999 at every corner | schematic |
| comparator wrong decisions / A-B overlap (project) | 0 / 0 ns | 0 / 0 | 0 / 0 at every corner | schematic |
| RDY's AVDD level on a 20 ms ramp (project, case C1) | >= 2.7 V | 2.84 V | 2.84 V at every corner | schematic |
| RDY with VREF absent (project) | 0 | 0 | 0 at every corner | schematic |
| clock non-overlap / delay / lost per phase (project) | >= 5 / >= 3 / <= 40 ns | 10.1 / 7.3 / 20.2 | ff_cold 6.3 / 4.2 / 12.5; ss_hot 16.4 / 12.2 / 33.4 | schematic |

Run: `bash .ci/run` (`signoff run signoff/anchorzero.toml`, whole) on a clean clone of
commit "refgen: stiffer VCM (16 pF, 4.7 kohm units); benches ramp the reference and inputs
with AVDD", 2026-12-23, 8 cores; the figures were read from its run folders while its
slowest run (mod_dc at ss_cold) was still going, so its verdict line is not quoted here.
The model, SNDR, calibration and logic rows are not built yet.

Open items (rows not met, parts not built) are listed in `signoff/pending`, which CI prints.

## Set-up and use

Needs, on the machine: ngspice (with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), Python 3 with `venv`, GNU make, and **`signoff`**, the project's sign-off tool
(`signoff help`). The last line of a `signoff run` is its verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

    make main    # set-up, then the whole modulator converting +0.3 V DC at tt (about 30 min)
    make test    # set-up, then the measurement code's and the netlists' own tests

Both set up a virtual environment in `build/venv` from `requirements.txt` first. Further
targets: `make sim BENCH=trim CORNER=ss_cold` (one bench at one corner), `make signoff`
(the whole sign-off, `signoff run signoff/anchorzero.toml`, over an hour on 8 cores).
CI (`.ci/run`) installs what it uses, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one block a file, hand-written SPICE subcircuits with the reason for each size |
| `benches/` | plain ngspice decks, and the post scripts that turn a deck's waveform file into figures |
| `meas/` | measurement code (waveforms, bit density, sinc2 estimate, SNDR, offset and trim figures, settling), with its tests in `meas/tests/` |
| `model/` | `ideal_loop.py`: the loop's equations without errors, used to size the benches' sinc2 lengths (the behavioural model is not built yet) |
| `signoff/` | `anchorzero.toml` (the configuration), `anchorzero.limits.toml` (the locked specification rows, copied unchanged), `pending` |
| `tests/` | the netlists' own rules (`test_netlists.py`), planted faults (`faults/`), inputs (`cases/`, `fixtures/`) |
| `docs/` | `blocks.md` (ports and levels), `review.md` (the design review's findings and what shows each), `notes/` (each design failure met, cause and fix) |

## What the simulations are and are not

- Schematic only: no block is drawn yet, so every figure is from the schematic with
  estimated wire loads (plain capacitors named CW... in the subcircuits).
- ngspice's devices are silent in transient: the benches carry no noise; noise figures will
  be estimates from .noise, and say so.
- The transient benches use gear integration at reltol 1e-4 (mod_fs at 5e-5, int2_coef at 7e-5),
  vntol 1e-8, gmin 1e-14, with the step held to 2 ns, and a reference through 1 ohm ramped with AVDD; even so some runs
  stop with 'timestep too small' (`docs/notes/sim-speed.md`), and those rows stand in
  `signoff/pending` as not measured.
- The figures at the other corners (ss_hot, ss_cold, ff_cold) come from CI's whole
  `signoff run`; rows that miss there stand in `signoff/pending`.
