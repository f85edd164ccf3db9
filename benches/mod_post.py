"""Figures of a whole-modulator DC run (mod_dc, mod_fs) from the deck's wrdata file.

Reads $SIGNOFF_DIR/mod.txt (written by the deck as: wrdata mod.txt v(clk) v(bs) v(v1p) v(v1n)),
samples BS at every falling edge of CLK (where the calibration logic samples it), and prints:
  est_mv          sinc2 (length N, --n) estimate of the DC input, from the last 2N - 1 bits
  err_mv          |est - input|
  density         density of ones over the same bits
  v1_mean_mv      mean of v1 = V(v1p) - V(v1n) at the same falling edges (near 0 when the
                  feedforward is right; near the input when Cff's input sign is wrong)
  v1_peak_side_mv largest excursion of either int1 output from its 1.2 V common mode over the
                  window (all time points)
  cycles          number of bits the run gave
Usage: python3 benches/mod_post.py --vin VOLTS --n N [--file mod.txt]
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  bits_from_levels, bit_density, sinc2_estimate)

VREF = 1.2
VCMO = 1.2


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--vin", type=float, required=True, help="differential DC input, V")
    ap.add_argument("--n", type=int, required=True, help="sinc2 length")
    ap.add_argument("--file", default="mod.txt")
    args = ap.parse_args()
    try:
        dvdd = run_env("dvdd")
        w = read_wrdata(run_file(args.file), ["clk", "bs", "v1p", "v1n"])
        falls = edge_times(w["t"], w["clk"], dvdd / 2, rising=False)
        falls = falls[falls < w["t"][-1]]
        nwin = 2 * args.n - 1
        if falls.size < nwin:
            raise MeasError(f"{falls.size} clock cycles, the estimate needs {nwin}")
        bits = bits_from_levels(sample_at(w["t"], w["bs"], falls), dvdd)
        est = sinc2_estimate(bits, args.n, VREF)
        win = falls[-nwin:]
        v1 = sample_at(w["t"], w["v1p"], win) - sample_at(w["t"], w["v1n"], win)
        inwin = (w["t"] >= win[0]) & (w["t"] <= win[-1])
        peak = max(np.max(np.abs(w["v1p"][inwin] - VCMO)), np.max(np.abs(w["v1n"][inwin] - VCMO)))
    except MeasError as exc:
        print(f"mod_post: {exc}", file=sys.stderr)
        return 1
    print(f"est_mv = {est * 1e3:.4f}")
    print(f"err_mv = {abs(est - args.vin) * 1e3:.4f}")
    print(f"density = {bit_density(bits[-nwin:]):.5f}")
    print(f"v1_mean_mv = {np.mean(v1) * 1e3:.3f}")
    print(f"v1_peak_side_mv = {peak * 1e3:.1f}")
    print(f"cycles = {bits.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
