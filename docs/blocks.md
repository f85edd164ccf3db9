# anchorzero-modulator: blocks, ports and levels

One hand-written subcircuit a file in `ip/NAME.sp`, named as the file. This page fixes the
ports and the meaning of every signal between blocks; the loop, timing and budgets are those
of the architecture (sections 1 to 5).

## Supplies and levels

| net | level | notes |
|---|---|---|
| AVDD, AVSS | 3.0-3.6 V, 0 V | every analog block; sg13_hv MOS only; NMOS bulks on AVSS, PMOS bulks on AVDD unless a comment says otherwise |
| DVDD, DVSS | 1.08-1.32 V, 0 V | logic side of `lsup`, output side of `lsdn`; sg13_lv MOS only there |
| VREF | 1.2 V from the bench reference | DAC high level, CMFB output level VCMO, source of `refgen` |
| VCM | 0.6 V | input common mode, integrator top plates, OTA input CM |
| VCMO | 1.2 V (= VREF) | integrator output CM |

Switched analog nodes between 0 and 1.2 V use NMOS switches gated at AVDD; integrator
outputs use transmission gates. Every MOS carries as, ad, ps, pd (z = 0.34 um of diffusion
each side: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u) for a single finger). No m= on a
subcircuit of the project; repeat the instance.

## Clock phases (AVDD level, from `clkgen`)

CK high is P2 (the comparator's phase), CK low is P1. P1 and P2 never overlap; P1D and P2D
are delayed copies: each rises after its phase rises and falls after it falls, so top-plate
switches (P1, P2) open before bottom-plate switches (P1D, P2D). Each phase has its
complement (P1B, P1DB, P2B, P2DB) for transmission gates.

## Ports

| block | ports (in order) | meaning |
|---|---|---|
| `lsup` | IN OUT OUTB AVDD AVSS DVDD DVSS | IN at DVDD level; OUT = IN, OUTB = not IN, at AVDD level; no static current |
| `lsdn` | IN OUT AVSS DVDD DVSS | IN at AVDD level; OUT = IN at DVDD level; OUT reads 0 while AVDD is absent |
| `clkgen` | CK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS | CK at AVDD level (from `lsup`) |
| `bias` | VREF IB1 IB2 RDY AVDD AVSS | constant-gm with start-up; IB1 and IB2 each sink 2.5 uA (tt) from the OTA's diode-connected PMOS; RDY (AVDD level) high only while the bias current flows, AVDD is above its working level and VREF is present |
| `refgen` | VREF VCM TH TL AVSS | VCM = VREF/2, TH = VCM + VREF/35, TL = VCM - VREF/35 (trim taps), a string of 70 equal rppd units, MIM decoupled |
| `ota1`, `ota2` | INP INN OUTP OUTN CMC VBCM IB AVDD AVSS | OUTP - OUTN = +A (INP - INN); raising CMC lowers the output CM; VBCM is the CMC level at which the output CM is nominal (a replica); IB is the reference current pin (the bias block sinks 2.5 uA from it) |
| `cmfb` | OUTP OUTN VCMO VBCM CMC PA PAB PB PBB PU AVDD AVSS | switched-capacitor CMFB: sensing caps stay between each output and CMC; refresh caps sample VCMO - VBCM in PA and sit beside the sensing caps in PB; CMC = VBCM + (Vout_cm - VCMO) in steady state; PU (power-up, until RDY) ties CMC to VBCM, and the loop runs during the integrators' reset (design review R8) |
| `comp` | INP INN P2 P2D Y YB A AB B BB AVDD AVSS | dynamic regenerative comparator, reset while P2 is low, regenerating at P2's rise; an SR latch holds Y (1 when INP - INN, less the comparator's offset, is above zero at P2's rise) until the next decision; A = Y and P2D, B = YB and P2D, never both high; AB, BB their complements. Its figures for the loop are its input offset and hysteresis (benches/comp.sp, under mismatch) |
| `trimdac` | TOPP TOPN VCM TH TL P1D P2D T0..T5 T0B..T5B AVSS | 6-bit bipolar binary array beside Cs1 (unit 1.97u x 1.97u cap_cmim, 63 a side); TOPP/TOPN are Cs1's top-plate nodes; LSB = 2 Cu (TH - TL)/Cs1, about 0.8 mV |
| `int1` | UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU T0..T5 T0B..T5B IB OUTP OUTN AVDD AVSS | first integrator: OTA1, CMFB, switches, Cs1, Ci1, trim |
| `int2` | V1P V1N UP UN VREF VCM P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU IB OUTP OUTN AVDD AVSS | second integrator: Cs2, Cff, Ci2, OTA2, CMFB |
| `modulator` | AVDD AVSS DVDD DVSS VREF INP INN CLK RSTI CAL TRIM0..TRIM5 BS RDY | the top |

## Noise budget

Every figure here is an estimate: ngspice has no periodic noise analysis, so the noise of the
clocked circuit comes from .noise of OTA1 at its operating point and from kT/C of the sampled
capacitors (benches/ota1_noise.sp states each). All figures are referred to the modulator's
differential input, in band (2 kHz at OSR 256), from the schematic. The 95 dB dynamic-range
stretch row allows 0.8485 V / 10^(95/20) = 15.1 uV rms in all (a full-scale sine of 1.2 V
peak differential).

Runs: `signoff sim signoff/anchorzero.toml ota1_noise --corner C --schematic -j 1` and
`signoff sim signoff/anchorzero.toml int1_ac --corner C --schematic -j 1` for C = tt, ss_hot,
ss_cold, ff_cold, on the sizes of ip/ota1.sp below (2026-12-24).

| contribution (uV rms) | how | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| kT/C of Cs1 with the trim array | ota1_noise `ktc_in_uv`: 4kT (Cs1 + Ctrim)/(Cs1^2 OSR), each side sampling twice a cycle; Cs1 and Ctrim at the corner (1079/387, 1187/423, 1186/423, 972/350 fF) | 9.03 | 9.66 | 7.58 | 8.39 |
| OTA1, 10 Hz - 2 kHz (flicker and white) | ota1_noise `vn_in_uv`: .noise integral at OTA1's input x (Cs1 + Ctrim)/Cs1 (1.358, 1.357, 1.357, 1.360) | 5.88 | 7.13 | 5.16 | 4.76 |
| OTA1's white noise sampled at the end of each P2 | (Cs1 + Ctrim)/Cs1 x `vth_nv` x sqrt((pi/2) f_c / OSR), f_c = int1_ac `ugf_p2_mhz` (11.55, 9.29, 10.15, 14.76 MHz); vth 15.7, 19.3, 14.2, 12.5 nV/rtHz | 5.68 | 6.26 | 4.80 | 5.10 |
| trim taps (refgen TH - TL), worst code | ota1_noise `taps_in_uv`: TH - TL's total rms x (Ctrim/Cs1)/sqrt(OSR), at code 0 or 63 (at mid code a 63rd of it) | 1.32 | 1.43 | 1.12 | 1.21 |
| kT/C of Cs2 and Cff (int2), shaped | by hand: 4kT (Cs2 + Cff)/Cs2^2 x pi^2/(3 a1^2 OSR^3), 0.2 and 0.1 pF, at 105 C (0.28 uV at -40 C) | 0.35 | 0.35 | 0.35 | 0.35 |
| quantisation | the ideal loop (model/ideal_loop.py's equations), 2^18 cycles, Hann window, 730 Hz sine: 4.16 uV at -6 dBFS, 3.37 at -20, 3.80 at -40, 5.12 at -60 dBFS; the worst taken | 5.12 | 5.12 | 5.12 | 5.12 |
| **sum in power** | | **13.3** | **14.6** | **11.6** | **12.1** |
| **dynamic range** | 20 log10(0.8485 V / sum) | **96.1 dB** | **95.3 dB** | **97.3 dB** | **96.9 dB** |

Not counted: OTA2's and the comparator's noise (first- and second-order shaped: OTA2's enters
where Cs2's does, below a tenth of its white level in band), the CMFB's refresh caps (they
act on int1's outputs, shaped by int1's gain), VCM's noise (it reaches both sides alike) and
the bench reference. The kT/C row counts kT/C in P2 as well as P1, and the OTA's sampled
white noise beside it: a conservative sum. OTA1's in-band row holds a project row,
`ota1_input_noise` (at most 8.0 uV at every corner: with the other rows at ss_hot, 8.0 uV
brings the sum to 15.0 uV).

The quantisation figures come from this, run from the project's root (numpy only):

    python3 - <<'PY'
    import numpy as np
    A1, A2, B2, VREF, FS, N, FB = 0.5, 0.2, 0.1, 1.2, 1.024e6, 1 << 18, 2000.0
    def loop(u):
        v1 = v2 = 0.0; y = 1.0; out = np.empty(len(u))
        for k, x in enumerate(u):
            v2 += A2 * v1 + B2 * (x - y); y = 1.0 if v2 >= 0 else -1.0
            v1 += A1 * (x - y); out[k] = y
        return out * VREF
    for dbfs in (-6, -20, -40, -60):
        kin = 187
        u = 10 ** (dbfs / 20) * np.sin(2 * np.pi * kin * np.arange(N) / N)
        w = np.hanning(N); p = np.abs(np.fft.rfft(loop(u) * w)) ** 2 * 2 / (N * np.sum(w ** 2))
        f = np.fft.rfftfreq(N, 1 / FS); band = (f > 0) & (f <= FB)
        sig = np.zeros(len(p), bool); sig[kin - 3:kin + 4] = True
        print(dbfs, np.sqrt(p[band & ~sig].sum()) * 1e6)
    PY

Before OTA1's resize (design review R10) the OTA1 rows read 17.1 / 20.5 / 14.8 / 14.0 uV in
band and 7.6 / 8.1 / 7.0 / 6.7 uV sampled (the same bench's deck as signoff writes it, run in
plain ngspice with the old ota1 subcircuit; f_c from int1_ac with an ideal 2.5 uA bias):
sums of 21.5 / 24.7 / 18.8 / 18.4 uV, 91.9 / 90.7 / 93.1 / 93.3 dB.

### OTA1 (ip/ota1.sp)

Folded cascode, PMOS inputs; sizes set for flicker noise (docs/notes/ota1-flicker-noise.md):
input pair 300u/1u; NMOS sinks 70u/6u on VBCM (7/8 of the sink current) and 5.4u/4u on CMC
(1/8); VBCM diode and its mirror 7.2u/6u; folded PMOS sources 110u/6u; cascodes 30u/1u (N)
and 40u/1u (P); tail 66u/2u (11 x IB); output capacitors 0.5 pF per side. Figures on the
schematic, bias from the bias block (tt / ss_hot / ss_cold / ff_cold):

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| IB from the bias block, uA | 2.50 | 2.61 | 1.86 | 2.54 | ota1_ac `ib_ua` |
| DC gain, dB | 87.3 | 87.7 | 87.4 | 86.9 | ota1_ac `dc_gain_db` |
| gain at +-1.1 V differential output, dB (lower sign) | 84.0 | 79.4 | 85.4 | 84.6 | ota1_swing `gain_sw1100_min_db` |
| gain at +1.5 V differential output, dB | 63.0 | 53.9 | 78.6 | 72.5 | ota1_swing `gain_sw1500_db` |
| int1 loop margin (worse phase), deg | 72.0 | 73.5 | 72.2 | 70.0 | int1_ac `pm_deg` |
| int1 CMFB margin, deg | 89.2 | 89.1 | 89.1 | 89.3 | int1_ac `cm_pm_deg` |
| int1 settling, full-scale step, ns | 186.6 | 222.9 | 247.1 | 150.6 | int1_step `settle_ns` |
| noise at OTA1's input, 10 Hz - 2 kHz, uV | 4.33 | 5.25 | 3.80 | 3.50 | ota1_noise `vn_ota_uv` |
| input offset at the modulator's input, sigma of 20 draws, mV | 1.00 | 1.01 | 0.95 | 0.99 | ota1_offset, `--samples 20` |

Each with `signoff sim signoff/anchorzero.toml BENCH --corner C --schematic -j 1` (ota1_offset
with `--samples 20`), 2026-12-24. The gain at the swing falls under 60 dB only beyond the
swing that v1 reaches (at +1.5 V, ss_hot: 53.9 dB).

## The behavioural model and its parameters

`model/modulator.py` runs the loop of the architecture's section 1 cycle by cycle (numba for
the cycle loop). Each integrator is solved from its charge balance with its OTA's finite gain
(OTA1's gain falling with its output swing, from a table), its summing node's parasitic, and
int1's settling in P2 (linear, slew, and the wrong-way jump at P2D). It adds kT/C of every
sampled capacitor at the corner's temperature, OTA1's input noise as white plus 1/f (from
.noise: an estimate), OTA1's offset with the gain (Cs1 + Ctrim)/Cs1, the trim array's bit
weights and polarity, and the comparator's offset and hysteresis. Not modelled: OTA2's, the
comparator's, the reference's and the CMFB's noise, charge injection, clipping. Estimates that
come from no run: the summing nodes' parasitics (0.75 and 0.06 pF), OTA1's slew rate
(15 V/us differential), the wrong-way jump (0.58 of the step), OTA2's gain (60 dB).

The model's benches take every other parameter from block runs in the same command, at the
same corner and mismatch seed (`benches/blockruns.py` runs the project's own block decks with
the run's header and netlist; `benches/model_params.py` maps figures to parameters, with its
reasons, among them the sign with which OTA1's offset enters, derived from int1's wiring):

| bench | block runs | parameters |
|---|---|---|
| `model_replay` | int1_coef, ota1_offset, trim_weights, ota1_swing; then the whole modulator (14 cycles, +0.3 V) | a1, Ci1, Cs1, Ctrim, OTA1's offset and gain table, the trim at code 32 |
| `sndr` | int1_coef, int2_coef, ota1_offset, trim_weights, comp, ota1_swing, ota1_noise | all of the above, a2, b2, c2 (with their signs), Cs2, Cff, comparator offset and hysteresis, OTA1's noise |
| `cal` (each mismatch draw) | ota1_offset, trim_weights | OTA1's offset, the trim's bit weights, base and polarity, Cs1, Ctrim |

In `cal` the comparator's offset and hysteresis stay at zero (at DC both integrators' gains
divide them; the ideal-loop check of design review R3 moved the residue's ends by under
0.07 mV with them) and a1 is the plan's 1/2.
