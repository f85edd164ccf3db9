"""Coefficients of the second integrator from the int2_coef bench's wrdata file.

Reads $SIGNOFF_DIR/coef.txt (wrdata coef.txt v(clk) v(v2p) v(v2n)); v2 at each fall of CLK;
two windows of W cycles (--window W, the deck's nwin, even and at least 8: the slope needs
three of a window's even cycles; cycles 0-1 of each reset).
In each window, cycles 2 to W-1 run with Y = 1 in even cycles. int2 integrates in P1, so the step from the end of cycle j to
the end of cycle j+1 carries the DAC of Y[j]: the first step of a window (from cycle 2)
has Y = 1, the DAC subtracting VREF.
Prints a2 (window A: slope per cycle / 0.1 V), b2 (window B: the same), c2 (the DAC's
coefficient, from the alternating steps of both windows; meas.pair_gain, with its sign: a
DAC connected the wrong way round reads c2 < 0).
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  slope_per_cycle, pair_gain)

VREF = 1.2
DRIVE = 0.1


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--window", type=int, required=True, help="cycles per window (nwin)")
    args = ap.parse_args()
    W = args.window
    try:
        if W < 8 or W % 2:
            raise MeasError(f"window of {W} cycles: an even number, 8 or more")
        dvdd = run_env("dvdd")
        w = read_wrdata(run_file("coef.txt"), ["clk", "v2p", "v2n"])
        falls = edge_times(w["t"], w["clk"], dvdd / 2, rising=False)
        if falls.size < 2 * W:
            raise MeasError(f"{falls.size} cycles, the bench needs {2 * W}")
        v2 = sample_at(w["t"], w["v2p"], falls[:2 * W]) - sample_at(w["t"], w["v2n"], falls[:2 * W])
        win_a, win_b = v2[2:W], v2[W + 2:2 * W]
        a2 = slope_per_cycle(win_a[::2]) / DRIVE
        b2 = slope_per_cycle(win_b[::2]) / DRIVE
        # the first step of each window carries Y[2] = 1: the DAC subtracts VREF
        c2 = np.mean([pair_gain(win_a, +1, VREF, signed=True),
                      pair_gain(win_b, +1, VREF, signed=True)])
    except MeasError as exc:
        print(f"coef_post: {exc}", file=sys.stderr)
        return 1
    print(f"a2 = {a2:.4f}")
    print(f"b2 = {b2:.4f}")
    print(f"c2 = {c2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
