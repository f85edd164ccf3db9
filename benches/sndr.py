"""sndr: the model's SNDR at -6 dBFS and its dynamic range, with its parameters from block runs
at the corner (a command bench; signoff runs it once a corner).

Block runs (benches/blockruns.py, each a project block deck with this run's header and
netlist): int1_coef (a1), int2_coef (a2, b2, c2), ota1_offset (OTA1's offset and
(Cs1 + Ctrim)/Cs1), trim_weights (bit weights, Cs1), comp (offset, hysteresis), ota1_swing
(OTA1's gain against its output), ota1_noise (OTA1's noise density, an estimate from
.noise); how each becomes a parameter is in benches/model_params.py. int1's settling keeps
the model's estimates (time constant 23 ns, architecture section 5; slew and jump in
model/modulator.py); int1_step's settle_ns, 171-269 ns to 0.1% of the worst step against the
450 ns available (CI's run of 2971794), says the transistors settle at least as well. Then the model (model/modulator.py) at trim code 32:
  sndr_db        a coherent sine at -6 dBFS (model/sndr.py: 2^16 cycles after 1024, Hann
                 window, SNDR in 2 kHz)
  dr_db          the dynamic range from the amplitude sweep (model/sndr.py, dr_db)
  sndr_mNNdbfs_db  the sweep, -100 to -3 dBFS
The model's noise is seeded by 1 + $SIGNOFF_SEED (fixed). Writes spectrum.txt (frequency in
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
from model.sndr import sine, sndr_at, sweep, sweep_lines, N_FFT, K_SIG  # noqa: E402

BLOCKS = ("int1_coef", "int2_coef", "ota1_offset", "trim_weights", "comp", "ota1_swing",
          "ota1_noise")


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
        s6 = sndr_at(p, -6.0, seed)
        with open(run_file("spectrum.txt"), "w") as fh:
            fh.write("\n".join(spectrum_lines(p, seed)) + "\n")
    except (br.BlockRunError, ParamError, ModelError, MeasError, OSError) as exc:
        print(f"sndr: {exc}", file=sys.stderr)
        return 1
    print(f"model_seed = {seed}")
    print(f"sndr_db = {s6:.2f}")
    print(f"signal_hz = {K_SIG * p.fs / N_FFT:.2f}")
    # The sweep and the dynamic range (a stretch row). A level at which the SNDR cannot be
    # measured (the signal not the largest in-band component) leaves dr_db unprinted, so
    # that row reads 'not measured', and sweep.txt unwritten; it is said on stderr.
    try:
        dr, res = sweep(p, seed)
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
    print("\n".join(sweep_lines(dr, res)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
