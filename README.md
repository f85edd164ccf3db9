# anchorzero-modulator

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator with
input feedforward, for the battery-current channel of a power-management chip, on IHP SG13G2:
sg13_hv MOS, cap_cmim and rhigh/rppd on AVDD 3.0-3.6 V, the level-shifters' logic side on DVDD
1.08-1.32 V, -40 to 105 C. It runs at 1.024 MHz with an OSR of 256 (2 kHz band), full scale
+-1.2 V differential against a 1.2 V reference, and trims its own input offset at power-up
with a 6-bit capacitor trim DAC, searched by its calibration logic (`rtl/cal_fsm.sv`). The
first integrator is drawn (`layout/int1.py`) and passes DRC (with rules M2.e-M5.e checked by
the project's own `layout/metal_wide_space.py`) and LVS. The datasheet is
`docs/datasheet.md`.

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
 VREF --> refgen --> VCM = VREF/2, trim taps VCM +- VREF/35; CMFB level VCMO = VREF; DAC levels VREF / AVSS
```

Ports of the top (`ip/modulator.sp`): AVDD AVSS DVDD DVSS VREF INP INN CLK RSTI CAL TRIM0..TRIM5
BS RDY. Block ports and levels: `docs/blocks.md`. The loop, timing and budgets follow the
architecture plan; the faults found in its review and how each is shown: `docs/review.md`.

## Results

Figures from CI's whole `.ci/run` on a clean clone of commit 88b7060, 2026-12-24, 8 cores:
exit 0 in 47.8 minutes; SIGNOFF OPEN for `signoff/anchorzero.toml` (spec 50 of 51 items: the
project row `overload_junction` is missed and stands in `signoff/pending`; its three planted
faults caught) and SIGNOFF PASS for `signoff/int1.toml`. Only SIGNOFF PASS is signed off. Over
the CI budget (see `docs/notes/ci-time.md`; `ci-time` in `signoff/pending`). Rows that this run
changed or added (tt / ss_hot / ss_cold / ff_cold): offset after trim 0.489 / 0.514 / 0.600 /
0.640 mV (plain count; the fine decision mode, project row at most 0.45 mV: 0.413 / 0.384 /
0.403 / 0.381 mV; no draw ended with FAIL); SNDR at -6 dBFS 91.04 / 90.06 / 92.23 / 91.88 dB
and dynamic range 96.85 / 96.06 / 97.88 / 97.65 dB (each the mean of 8 noise seeds); model
agreement 0.95 / 0.89 / 0.95 / 1.00 %; conversion of +0.3 V 0.310 / 0.273 / 0.336 / 0.359 mV,
of -0.96 V 0.123 mV (tt) and 0.128 mV (ss_hot, project row); AVDD current 93.6 uA (with the
clamps); start-up 7.11 / 7.01 / 6.97 / 7.24 us; OTA1's gain at +-1.1 V with the clamp 83.4 /
74.3 / 85.1 / 84.2 dB; overload recovery 5 cycles at tt and ss_hot (at most 8); switch junction
forward bias 470 / 446 mV at tt / ss_hot against 300 mV (missed: `docs/notes/reset-release-junction.md`);
RDY at 2.921-2.924 V with VREF 1.236 V and at 2.752-2.755 V with 1.164 V; FSM flow setup slack
9.69 / 9.88 ns, hold 0.279 / 0.117 ns. The table below is CI's run of 108568d, before this
issue's changes; for the rows named above, the figures above replace it.

| row (specification or project) | limit | tt | ss_hot / ss_cold / ff_cold | source |
|---|---|---|---|---|
| offset_after_trim: worst of 20 mismatch draws (stretch 0.5 mV) | <= 1 mV | **0.517 mV** | 0.585 / 0.540 / 0.659 | model, the real FSM (Icarus) |
| offset_before_trim (printed), the same draws, at code 32 | - | -1.58..+1.39 mV | -1.66..+1.34; -1.48..+1.42; -1.47..+1.43 | model |
| sndr_m6dbfs: SNDR in 2 kHz at -6 dBFS, Hann window | >= 80 dB | **91.7 dB** | 91.1 / 92.8 / 92.9 | model |
| dynamic_range (stretch) | >= 95 dB | 97.8 dB | 97.0 / 98.9 / 98.4 | model |
| model_agreement: model replaying the transistor bitstream, worst v1 error | <= 3 % of 1.2 V | **0.95 %** | 0.89 / 0.95 / 1.00 | model against extracted int1, the rest schematic |
| fsm_bench_failures: 2,449 cases around the model, reset test | 0 | **0** | tt only | logic, model |
| fsm_route_violations / setup slack slow, fast / hold slack slow, fast (5% derate) | 0 / >= 0 ns | **0 / 9.70, 9.88 / 0.277, 0.118 ns** | once | logic (OpenROAD, OpenSTA) |
| conversion_dc: +0.3 V DC, incremental read-out | <= 3 mV | **0.310 mV** | 0.274 / 0.337 / 0.358 | extracted int1, the rest schematic |
| conversion_near_fs: -0.96 V DC, incremental read-out | <= 3 mV | **0.222 mV** | tt only | extracted int1, the rest schematic |
| supply_current (AVDD, while converting) | <= 170 uA | **91.8 uA** | tt only | extracted int1, the rest schematic |
| mean of v1 at +0.3 V (feedforward check, R2) | near 0 | -8.0 mV | -7.5 / -8.3 / -8.7 mV | as above |
| peak of v1 at +0.3 V: held (mid-P1) / differential / common mode, all time points (R14) | - | 907 / 1155 / 31 mV | 906 / 1148 / 48; 907 / 1173 / 32; 907 / 1151 / 41 | as above |
| peak of v1 at -0.96 V, same three | - | 1072 / 1459 / 34 mV | tt only | as above |
| ota1_dc_gain | >= 60 dB | **87.1 dB** | 87.4 / 87.1 / 86.7 | extracted |
| ota1_gain_at_swing: OTA1's gain at +-1.1 V differential output (project, R14) | >= 60 dB | 83.7 dB | 79.0 / 85.1 / 84.3 | extracted |
| int1_phase_margin (worse phase) | >= 60 deg | **79.6 deg** | 80.5 / 79.6 / 78.4 | extracted |
| int1_cm_phase_margin | >= 45 deg | **93.3 deg** | 93.2 / 93.0 / 93.5 | extracted |
| int1_settling, 0.1% of the worst full-scale step | <= 400 ns | **212 ns** | 252 / 269 / 171 | extracted |
| int2_phase_margin | >= 45 deg | **83.6 deg** | 84.4 / 83.8 / 82.7 | schematic (OTA2), extracted CMFB |
| int2_cm_phase_margin | >= 45 deg | **86.6 deg** | 86.7 / 86.5 / 86.4 | schematic (OTA2), extracted CMFB |
| trim_step_min / trim_step_max | 0.7-0.9 mV | **0.803 / 0.812 mV** | 0.798 / 0.806; 0.797 / 0.807; 0.809 / 0.820 | extracted |
| trim_monotonic | 1 | **1** | 1 / 1 / 1 | extracted |
| trim steps under 15 mismatch draws: smallest mean - 3 sigma / largest mean + 3 sigma (project, R11) | >= 0.7 / <= 0.9 mV | 0.771-0.786 / 0.851-0.867 mV over the corners | | extracted |
| startup (90% AVDD to bias and integrators settled) | <= 50 us | **7.13 us** | 7.02 / 6.98 / 7.27 | extracted int1, the rest schematic |
| OTA1's noise over 10 Hz-2 kHz at the modulator's input (project, R10, estimate) | <= 8 uV | 5.86 uV | 7.10 / 5.13 / 4.74 | extracted |
| OTA1's input offset, mean -/+ 3 sigma of 20 mismatch draws (project) | within +-10 mV | -2.0 to +2.5 mV over the corners | | extracted |
| comparator offset / hysteresis, 4 mismatch draws a corner (project, R13) | +-50 / +-1 mV | -16.2 to +15.1 mV / within +-0.016 mV | | schematic |
| comparator wrong decisions (nominal and under mismatch) / A-B overlap (project) | 0 / 0 ns | 0 / 0 | 0 / 0 at every corner | schematic |
| int2 coefficients a2 / b2 (project rows, R2) | 0.18-0.22 / 0.09-0.11 | 0.1999 / 0.0999 | 0.1999-0.2000 / 0.0999 | schematic (OTA2), extracted CMFB |
| RDY's AVDD level on a 20 ms ramp / RDY with VREF absent (project, C1) | >= 2.7 V / 0 | 2.84 V / 0 | 2.84 V / 0 at every corner | schematic |
| clock non-overlap / delay / lost per phase (project) | >= 5 / >= 3 / <= 40 ns | 10.1 / 7.3 / 20.2 | 16.4 / 12.2 / 33.4; 10.9 / 7.4 / 21.1; 6.3 / 4.2 / 12.5 | schematic |

The drawn first integrator (`signoff/int1.toml`, kind analog), CI's whole `.ci/run` on a clean
clone of c0e2288, 2026-12-25, 8 cores, 51.8 minutes: DRC zero and LVS matched for cmfb, ota1,
int1_sc and int1; rules M2.e-M5.e, which the kit's deck as `signoff run` runs it does not
report, zero in all four cells (`layout/metal_wide_space.py` in `make layout`; `drc-mn-e` in
`signoff/pending`); a1 from the extracted int1 0.49893 / 0.49911 / 0.49930 / 0.49903 (row
0.495-0.505); area 75,632 um^2 (a budget of 90,000); its planted layout fault is caught by LVS:
SIGNOFF PASS. In the same run `signoff/anchorzero.toml` gave SIGNOFF OPEN as in the run of
88b7060 (spec 50 of 51, `overload_junction` missed and listed; three planted faults caught),
with worst figures over the corners of offset after trim 0.640 mV (fine mode 0.413 mV), SNDR
90.27 dB, dynamic range 96.0 dB, trim steps 0.797-0.820 mV, model agreement 1.00 %, conversion
of +0.3 V 0.359 mV and AVDD current 93.6 uA. Layout: `docs/int1_layout.png` (written by
`make layout`).

The conversion rows read the DC input incrementally (design review R9): the bitstream's mean
over a record of 16-22 cycles plus the first integrator's change over the record divided by
a1 N, which is exact for an ideal loop, so the figure is the circuit's own error (it includes
the +0.40 mV of trim code 32). The sinc2 estimate over the same record is printed beside it
(262.5 mV at +0.3 V: a record this short is what the incremental read-out is for). The held
peak of v1 at +0.3 V is 907 mV with the extracted int1 against 608 mV on the schematic
(scratch runs) and 0.6 V for the ideal loop (`model/ideal_loop.py`): not investigated; OTA1
keeps 79 dB or more at +-1.1 V, and the model replaying the circuit's bitstream follows its v1
within 1% of full scale. The crossings of the specification's ranges (outside CI,
`make crossings`) are in `docs/crossings.md`.

The model's figures come from `model/modulator.py` with its parameters from block runs that
each command bench makes at its own corner and seed (`docs/blocks.md`, "The behavioural model
and its parameters"). The calibration rows run the real FSM (`rtl/cal_fsm.sv`, Icarus under
cocotb) on the model of each mismatch draw; `fsm_bench` sweeps the offset from -20 to +20 mV
in 0.05 mV steps at LSB 0.7, 0.8 and 0.9 mV: residues -0.60..+0.45, -0.70..+0.45 and
-0.75..+0.45 mV. The flow (`benches/fsm_flow.py`) runs the kit's KLayout deck with its density
rules off: they are whole-chip coverage rules, left to the chip's fill
(`docs/notes/fsm-flow-density-rules.md`); 397 cells, 16,047 um^2 of core.

Open items (rows not met, parts not built, finds not yet reworked) are listed in
`signoff/pending`, which CI prints.

## Set-up and use

Needs, on the machine: ngspice (with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), Python 3 with `venv`, GNU make, and **`signoff`**, the project's sign-off tool
(`signoff help`). The last line of a `signoff run` is its verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

    make main    # set-up, then the whole modulator converting +0.3 V DC at tt (about 15 min)
    make test    # set-up, then the measurement code's and the netlists' own tests

Both set up a virtual environment in `build/venv` from `requirements.txt` first. Further
targets: `make layout` (the drawn first integrator's GDS in `build/layout/`, which the
configurations read; KLayout with the kit's PCells; then rules M2.e-M5.e on the four cells,
where a violation fails the target), `make sim BENCH=trim CORNER=ss_cold` (one
bench at one corner), `make signoff` (the whole sign-off of both configurations, about 30
minutes on 8 cores), `make crossings` (outside CI), `make fsm-bench` and `make fsm-flow` (the
calibration logic's bench and flow alone), `make plots` (the datasheet's plots from the run
folders of `make signoff`). The model's benches and the logic's need Icarus (iverilog, vvp)
and cocotb (in `requirements.txt`); the flow needs OpenROAD-flow-scripts under `$FLOW_HOME`
with Yosys, OpenROAD, OpenSTA and KLayout. CI (`.ci/run`) installs what it uses, runs
`make test`, `make layout`, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | one block a file, hand-written SPICE subcircuits with the reason for each size |
| `benches/` | plain ngspice decks, and the post scripts that turn a deck's waveform file into figures |
| `meas/` | measurement code (waveforms, bit density, sinc2 estimate, incremental read-out, SNDR, offset and trim figures, settling), with its tests in `meas/tests/` |
| `layout/` | `int1.py`: the first integrator drawn with klayout.db and the kit's PCells (ota1, cmfb, int1_sc and int1); `metal_wide_space.py`: rules M2.e-M5.e on the drawn cells, which the kit's deck as `signoff run` runs it does not report (tests in `tests/test_metal_wide_space.py`, with the planted layout fault `tests/faults/trim_shield_off_centre.patch`) |
| `crossings/` | `crossings.toml`: the project's configuration with the four crossing corners, outside CI |
| `model/` | `modulator.py`: the behavioural model (numpy and numba: finite gain, settling and slew, kT/C, OTA1's noise, offsets, comparator, trim weights), `sndr.py` (its SNDR and dynamic range), `ideal_loop.py` (the loop's equations without errors, the known answer of the read-out's tests) |
| `rtl/` | `cal_fsm.sv`: the calibration logic (synthesisable SystemVerilog) |
| `flow/` | the calibration logic through the kit's stock OpenROAD flow: `config.mk`, `cal_fsm.sdc`, the timing script `sta.tcl` (run by `benches/fsm_flow.py`) |
| `signoff/` | `anchorzero.toml` (the configuration), `anchorzero.limits.toml` (the locked specification rows, copied unchanged), `int1.toml` (the drawn first integrator, kind analog), `pending` |
| `tests/` | the netlists' own rules (`test_netlists.py`), the model's, the parameter mapping's and the block runs' tests, the calibration logic's cocotb bench and reset test (`fsm/`), planted faults (`faults/`), inputs (`cases/`, `fixtures/`) |
| `docs/` | `datasheet.md`, `blocks.md` (ports, levels and the noise budget), `review.md` (the design review's findings and what shows each), `crossings.md`, `notes/` (each design failure met, cause and fix), `int1_layout.png` (by `layout/int1.py`), `img/` (the datasheet's plots, by `plots.py`) |

## What the simulations are and are not

- The first integrator's leaves (ota1, cmfb, int1_sc) are drawn and simulated from their
  extracted netlists (capacitance only); the wires that join them at int1's level are not in
  the benches (int1_coef of `signoff/int1.toml` simulates int1 whole). Every other block is
  its schematic with estimated wire loads (plain capacitors named CW... in the subcircuits).
- ngspice's devices are silent in transient: the benches carry no noise; the noise figures
  are estimates from .noise (`ota1_noise`), and say so.
- The transient benches use gear integration at reltol 1e-4, vntol 1e-8 and the KLU solver
  (bias_startup keeps Sparse, which is faster there), breakpoint hints after every clock edge
  and through the supply ramp (`benches/hints.inc`), and a reference through 1 ohm ramped with
  AVDD (`docs/notes/sim-speed.md`). A run that stops with 'timestep too small' is a failed run.
- The block benches that need no clock generator (int1_ac, int2_ac, trim, int1_coef, comp)
  take their phases from bench sources with real edges through 100 ohm; the whole-modulator
  benches and int1_step run the transistor clock generator.
- The model's rows (offset after trim, SNDR, dynamic range, model agreement) are the
  behavioural model's, with its parameters from block runs that each command bench makes at
  its own corner and seed (`benches/blockruns.py` runs the project's block decks with the
  run's header and netlist); no result is shared between benches. Its noise is an estimate
  (OTA1's from .noise, kT/C at the corner's temperature); what it leaves out is listed in
  `docs/blocks.md`.
- The calibration logic is simulated as RTL in Icarus (cocotb drives its bench and plays the
  model's bitstream window by window); the flow's timing is OpenSTA's on the routed netlist
  with the flow's parasitics, one Liberty corner at a time.
