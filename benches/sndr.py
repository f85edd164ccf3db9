"""sndr: the model's SNDR at -6 dBFS and its dynamic range, with its parameters from block runs
at the corner (a command bench; signoff runs it once a corner).

Block runs (benches/blockruns.py, each a project block deck with this run's header and
netlist): int1_coef (a1), int2_coef (a2, b2, c2), ota1_offset (OTA1's offset and
(Cs1 + Ctrim)/Cs1), trim_weights (bit weights, Cs1), comp (offset, hysteresis), ota1_swing
(OTA1's gain against its output), ota1_ac (OTA1's unity-gain frequency: int1's time constant
and the noise bandwidth of its sampled white noise; its IB1: int1's slew), ota2_swing (OTA2's
gain against its output), clamp_load (the clamps' levels: the model's integrators clip
there), ota1_noise (OTA1's noise density, an estimate from .noise); how
each becomes a parameter is in benches/model_params.py (and which stay the plan's
estimates). Then the model (model/modulator.py) at trim code 32:
  sndr_db        a coherent sine at -6 dBFS (model/sndr.py: 2^16 cycles after 1024, Hann
                 window, SNDR in 2 kHz), the mean over N_SEEDS fixed noise seeds;
                 sndr_db_min and sndr_db_max their spread
  dr_db          the dynamic range (model/sndr.py, dr_db), the mean over the same seeds;
                 dr_db_min, dr_db_max
  sndr_mNNdbfs_db  the sweep, -100 to -3 dBFS, of the first seed
The model's noise is seeded by 1 + $SIGNOFF_SEED and the seven after it (fixed). Writes spectrum.txt (frequency in
Hz, power in dBFS of the -6 dBFS record's Hann-windowed bins up to 20 kHz) and sweep.txt
(amplitude dBFS, SNDR dB) into $SIGNOFF_DIR for docs/plots.py. Exits non-zero when a block
run or the model fails, or when the -6 dBFS SNDR cannot be measured; a sweep that cannot be
measured leaves dr_db and the sweep's figures unprinted (said on stderr).
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import numpy as np  # noqa: E402

import blockruns as br  # noqa: E402
from model_params import block_params, ParamError  # noqa: E402
from meas import MeasError, run_file  # noqa: E402
from model.modulator import ModelError, run  # noqa: E402
from model.sndr import (sine, over_seeds, dr_over_seeds, sweep, sweep_lines,  # noqa: E402
                        N_FFT, K_SIG)

BLOCKS = ("int1_coef", "int2_coef", "ota1_offset", "trim_weights", "comp", "ota1_ac",
          "ota1_swing", "ota2_swing", "clamp_load", "ota1_noise")
N_SEEDS = 8        # noise seeds seed .. seed + 7 (fixed): the rows read their mean


def spectrum_lines(p, seed, amp=-6.0, fmax=20e3):
    """The -6 dBFS record's spectrum (Hann window, dBFS: a full-scale sine's peak bin at 0)."""
    u = sine(p, amp)
    bits = run(p, u, 32, seed)[0][-N_FFT:]
    x = np.where(bits == 1, 1.0, -1.0)
    w = np.hanning(N_FFT + 1)[:-1]     # the periodic Hann window, as meas.sndr_db
    spec = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    ref = (np.sum(w) / 2) ** 2          # a full-scale sine's peak bin
    f = np.arange(spec.size) * p.fs / N_FFT
    keep = f <= fmax
    return [f"{fi:.3f} {10 * np.log10(si / ref + 1e-30):.3f}" for fi, si in zip(f[keep], spec[keep])]


def main():
    try:
        p, seed = block_params(BLOCKS)
        seeds = range(seed, seed + N_SEEDS)
        _, lines = over_seeds(p, seeds)
        with open(run_file("spectrum.txt"), "w") as fh:
            fh.write("\n".join(spectrum_lines(p, seed)) + "\n")
    except (br.BlockRunError, ParamError, ModelError, MeasError, OSError) as exc:
        print(f"sndr: {exc}", file=sys.stderr)
        return 1
    print(f"model_seed = {seed}")
    print("\n".join(lines))
    print(f"signal_hz = {K_SIG * p.fs / N_FFT:.2f}")
    # The dynamic range (a stretch row) over the same seeds, and the sweep (the first seed's,
    # for the datasheet's plot). A level at which the SNDR cannot be measured (the signal not
    # the largest in-band component, or no slope-1 part for the DR) leaves those figures
    # unprinted, so the rows read 'not measured', and sweep.txt unwritten; said on stderr.
    try:
        _, dr_lines = dr_over_seeds(p, seeds)
        _, res = sweep(p, seed, with_dr=False)
    except (ModelError, MeasError) as exc:
        print(f"sndr: the amplitude sweep could not be measured: {exc}", file=sys.stderr)
        return 0
    try:
        with open(run_file("sweep.txt"), "w") as fh:
            for amp in sorted(res):
                fh.write(f"{amp:.1f} {res[amp]:.3f}\n")
    except OSError as exc:
        print(f"sndr: {exc}", file=sys.stderr)
        return 1
    print("\n".join(dr_lines + sweep_lines(None, res)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
