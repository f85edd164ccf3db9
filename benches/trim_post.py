"""Trim DAC figures from the trim bench's wrdata file.

Reads $SIGNOFF_DIR/trim.txt (wrdata trim.txt v(clk) v(v1p) v(v1n)). The deck resets in
cycles 0-1, then runs code c in cycles 2 + 2c and 3 + 2c (c = 0..63) with the DAC alternating
(Y = 1 in even cycles). v1 is sampled at every fall of CLK, the end of each cycle's P2:
v[j] at the end of cycle j. a1 comes from the alternating steps of the whole record
(meas.pair_gain; the step into cycle 2 has Y = 1), and per code u_eq = (v[3+2c] - v[1+2c]) /
(2 a1): over a pair the DAC cancels. Prints step_min_mv, step_max_mv, monotonic
(meas.trim_steps), lsb_mv (mean step), u0_mv, u63_mv, a1, polarity.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  pair_gain, trim_steps)

VREF = 1.2
NCODE = 64
NCYC = 2 + 2 * NCODE


def main():
    try:
        dvdd = run_env("dvdd")
        w = read_wrdata(run_file("trim.txt"), ["clk", "v1p", "v1n"])
        falls = edge_times(w["t"], w["clk"], dvdd / 2, rising=False)
        if falls.size < NCYC:
            raise MeasError(f"{falls.size} cycles, the bench needs {NCYC}")
        v = sample_at(w["t"], w["v1p"], falls[:NCYC]) - sample_at(w["t"], w["v1n"], falls[:NCYC])
        # the step into cycle 2 (from v[1]) has Y = 1: the DAC subtracts VREF
        a1 = pair_gain(v[1:], +1, VREF)
        u = (v[3::2] - v[1:-1:2]) / (2.0 * a1)
        _, smin, smax, mono = trim_steps(u)
    except MeasError as exc:
        print(f"trim_post: {exc}", file=sys.stderr)
        return 1
    print(f"step_min_mv = {smin * 1e3:.4f}")
    print(f"step_max_mv = {smax * 1e3:.4f}")
    print(f"monotonic = {mono}")
    print(f"lsb_mv = {abs(u[-1] - u[0]) / (NCODE - 1) * 1e3:.4f}")
    print(f"u0_mv = {u[0] * 1e3:.3f}")
    print(f"u63_mv = {u[-1] * 1e3:.3f}")
    print(f"a1 = {a1:.4f}")
    print(f"polarity = {int(np.sign(u[-1] - u[0]))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
