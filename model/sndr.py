"""SNDR and dynamic range of the behavioural model (model/modulator.py), with meas.sndr_db.

sndr_at(): a coherent sine of an odd number of periods in band over 2^16 cycles (after 1024
cycles from reset, which are dropped), through run(); the bitstream as +-VREF; meas.sndr_db
with its Hann window in 2 kHz at fs = 1.024 MHz: the signal is the sine's bin and 3 bins
each side, the noise and distortion every other in-band bin above the first 3 (DC and its
window lobe). Full scale is +-VREF differential, so 0 dBFS is a sine of VREF peak.
(meas.sndr_db uses the periodic Hann window, so a coherent sine's leakage stays in the
signal's bins.)

dr_db(): the dynamic range, as documented there.

over_seeds(), dr_over_seeds(): the SNDR at -6 dBFS and the dynamic range of several fixed
noise seeds, with their mean and spread: one seed's noise moves the DR by about +-1 dB
(design review R17), so the rows read the mean.

    python3 model/sndr.py [--seed N] [--ideal]   prints, as name = number, the SNDR at
        -6 dBFS (sndr_db), the dynamic range (dr_db) and the sweep's SNDRs (sndr_mNNdbfs_db)
        of the nominal parameters (Params()) or of the ideal loop
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import sndr_db  # noqa: E402
from model.modulator import ModelError, Params, ideal_params, run  # noqa: E402

N_FFT = 1 << 16
N_SKIP = 1024
F_BAND = 2000.0
K_SIG = 47                      # 47 periods in 2^16 cycles: 734.4 Hz; 2nd harmonic in band
DR_AMPS = (-80.0, -70.0, -60.0, -50.0)  # the sweep's low-amplitude part, dBFS
SWEEP = (-100.0, -90.0) + DR_AMPS + (-40.0, -30.0, -20.0, -10.0, -6.0, -3.0)


def sine(p, amp_dbfs, n=N_FFT, k=K_SIG, skip=N_SKIP):
    """skip + n cycles of a sine of amplitude VREF 10^(amp_dbfs/20) (V, differential) with k
    periods in the last n (k odd, in band)."""
    if not np.isfinite(amp_dbfs) or amp_dbfs > 0:
        raise ModelError(f"amplitude {amp_dbfs} dBFS: a finite level at or below 0 is needed")
    if int(k) != k or k % 2 != 1 or not 0 < k * p.fs / n <= F_BAND:
        raise ModelError(f"k = {k}: an odd number of periods in band is needed")
    t = np.arange(-skip, n)
    return p.vref * 10.0 ** (amp_dbfs / 20.0) * np.sin(2.0 * np.pi * k * t / n)


def sndr_at(p, amp_dbfs, seed, code=32, n=N_FFT, k=K_SIG):
    """SNDR (dB) in 2 kHz of the model's bitstream for a sine at amp_dbfs, trim code `code`,
    noise seeded by `seed`."""
    u = sine(p, amp_dbfs, n, k)
    bits = run(p, u, code, seed)[0][-n:]
    x = np.where(bits == 1, p.vref, -p.vref)
    return sndr_db(x, p.fs, F_BAND, f_sig=k * p.fs / n)


def dr_db(p, seed, amps=DR_AMPS, code=32):
    """Dynamic range (dB): the amplitude, below full scale, at which the SNDR reaches 0 dB.

    Method: SNDR at each amplitude of the sweep's low part (default -80 to -50 dBFS in 10 dB
    steps, where the noise, not distortion, sets it), each point extrapolated to 0 dB SNDR
    along slope 1 (SNDR - amplitude in dBFS), the mean taken. The premise is checked: the
    least-squares slope of SNDR against amplitude over those points must lie within 0.8-1.2
    (else tones or distortion rule there), or ModelError is raised. Returns (dr, sndrs)."""
    amps = np.asarray(amps, dtype=float)
    if amps.size < 2:
        raise ModelError("dr_db needs at least two amplitudes")
    s = np.array([sndr_at(p, a, seed, code) for a in amps])
    slope = np.polyfit(amps, s, 1)[0]
    if not 0.8 <= slope <= 1.2:
        raise ModelError(f"SNDR rises {slope:.2f} dB/dB over {amps.min()}..{amps.max()} "
                         "dBFS: no slope-1 part to extrapolate")
    return float(np.mean(s - amps)), s


def _seed_list(seeds):
    seeds = [int(x) for x in seeds]
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise ModelError(f"seeds {seeds}: two or more different seeds are needed")
    return seeds


def over_seeds(p, seeds, amp=-6.0, code=32):
    """The SNDR at `amp` dBFS for each seed in `seeds` (two or more), and lines 'name =
    number': sndr_db (their mean), sndr_db_min, sndr_db_max, noise_seeds (how many),
    seed_first, seed_last."""
    seeds = _seed_list(seeds)
    sn = np.array([sndr_at(p, amp, sd, code) for sd in seeds])
    return sn, [f"sndr_db = {sn.mean():.2f}", f"sndr_db_min = {sn.min():.2f}",
                f"sndr_db_max = {sn.max():.2f}", f"noise_seeds = {len(seeds)}",
                f"seed_first = {seeds[0]}", f"seed_last = {seeds[-1]}"]


def dr_over_seeds(p, seeds, code=32):
    """The dynamic range (dr_db) for each seed, and lines dr_db (their mean), dr_db_min,
    dr_db_max. Raises ModelError when any seed's sweep has no slope-1 part."""
    seeds = _seed_list(seeds)
    dr = np.array([dr_db(p, sd, code=code)[0] for sd in seeds])
    return dr, [f"dr_db = {dr.mean():.2f}", f"dr_db_min = {dr.min():.2f}",
                f"dr_db_max = {dr.max():.2f}"]


def sweep(p, seed, amps=SWEEP, with_dr=True):
    """(dr, {amplitude dBFS: SNDR dB}) over `amps` (and the DR part, DR_AMPS); dr is None
    when with_dr is false."""
    out, dr = {}, None
    if with_dr:
        dr, s = dr_db(p, seed)
        out.update(zip(DR_AMPS, s))
    for amp in amps:
        if amp not in out:
            out[amp] = sndr_at(p, amp, seed)
    return dr, out


def sweep_lines(dr, res):
    """The figures of a sweep as 'name = number' lines: dr_db (when measured) and
    sndr_mNNdbfs_db for each amplitude."""
    lines = [] if dr is None else [f"dr_db = {dr:.2f}"]
    return lines + [f"sndr_m{-int(amp)}dbfs_db = {res[amp]:.2f}" for amp in sorted(res)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--ideal", action="store_true",
                    help="the ideal loop (no noise: its low-amplitude SNDR has tones, no DR)")
    a = ap.parse_args(argv)
    p = ideal_params() if a.ideal else Params()
    amps = [x for x in SWEEP if x >= -40.0 or not a.ideal]
    dr, res = sweep(p, a.seed, amps, with_dr=not a.ideal)
    print(f"sndr_db = {res[-6.0]:.2f}")
    print("\n".join(sweep_lines(dr, res)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
