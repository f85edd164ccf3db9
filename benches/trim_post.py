"""Trim DAC figures from the trim bench's wrdata file.

Reads $SIGNOFF_DIR/trim.txt (wrdata trim.txt v(clk) v(v1p) v(v1n)). The deck resets in
cycles 0-1, lets the output common mode settle in cycles 2-21 (code 0), then holds code k
(k = 0..63) for cycles 22 + 2k (Y = 1) and 23 + 2k (Y = 0). v1 is sampled just before each
CLK fall (0.01 of a cycle before: the end of each P2), v[j] at the end of cycle j; cycle j
moves it by v[j] - v[j - 1]. meas.trim_from_pairs takes a1 from code 0's two cycles and each
code's input-referred offset from its second cycle (the codes' second cycles share the DAC,
and their code lines changed a cycle before). Prints step_min_mv, step_max_mv, monotonic
(meas.trim_steps), lsb_mv (mean step), u0_mv, u63_mv (each with the circuit's own offset),
a1, polarity. Writes trim_codes.txt (code, input-referred offset in mV, with the circuit's
own offset) into $SIGNOFF_DIR, for docs/plots.py.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  trim_from_pairs, trim_steps, check_end)

VREF = 1.2
NCODE = 64
FIRST = 22           # code 0's first cycle: 2 reset and 20 settling cycles before it
T_END = -0.01        # sampling instant, in cycles from CLK's fall
TCK = 976.5625e-9
NCYC_RUN = 150.2     # the deck's .tran stop in cycles (tests/test_netlists.py holds the two equal)


def main():
    try:
        dvdd = run_env("dvdd")
        w = read_wrdata(run_file("trim.txt"), ["clk", "v1p", "v1n"])
        check_end(w["t"], NCYC_RUN * TCK, "trim.txt")
        falls = edge_times(w["t"], w["clk"], dvdd / 2, rising=False)
        # falls[j] ends cycle j; the codes need the ends of cycles FIRST - 1 .. FIRST + 127
        last = FIRST + 2 * NCODE - 1
        if falls.size < last + 1:
            raise MeasError(f"{falls.size} CLK falls, the bench needs {last + 1}")
        t = falls[FIRST - 1:last + 1] + T_END * TCK
        v = sample_at(w["t"], w["v1p"], t) - sample_at(w["t"], w["v1n"], t)
        moves = np.diff(v)                      # moves[2k], moves[2k + 1]: code k's cycles
        u, a1 = trim_from_pairs(moves[0::2], moves[1::2], VREF)
        _, smin, smax, mono = trim_steps(u)
        with open(run_file("trim_codes.txt"), "w") as fh:
            for k, uk in enumerate(u):
                fh.write(f"{k} {uk * 1e3:.5f}\n")
    except (MeasError, OSError) as exc:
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
