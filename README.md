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

RESULTS_TABLE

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
- The whole-modulator benches use gear integration at reltol 1e-4 with the step held to 2 ns;
  looser settings stop with 'timestep too small' (`docs/notes/sim-speed.md`).
- The figures at the other corners (ss_hot, ss_cold, ff_cold) come from CI's whole
  `signoff run`; rows that miss there stand in `signoff/pending`.
