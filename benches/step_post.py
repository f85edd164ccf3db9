"""Settling figures of int1_step from the deck's wrdata file.

Reads $SIGNOFF_DIR/step.txt (wrdata step.txt v(p2) v(rst) v(v1p) v(v1n)); finds the first
rise of P2 after RST falls (the step cycle) and the following fall of P2, and prints
  step_v      v1 (differential) 1 ns before P2 falls minus v1 at P2's rise
  settle_ns   time from P2's rise until v1 stays within 0.1% of the step of its value
              1 ns before P2 falls
  cm_step_v   the outputs' common mode (v1p + v1n)/2 at P2's rise in the step cycle, after
              the reset (design review R8: the CM loop runs during reset; VCMO is 1.2 V)
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  settle_time)


def main():
    try:
        vdd = run_env("vdd")
        w = read_wrdata(run_file("step.txt"), ["p2", "rst", "v1p", "v1n"])
        t = w["t"]
        v1 = w["v1p"] - w["v1n"]
        rst_fall = edge_times(t, w["rst"], vdd / 2, rising=False)
        if rst_fall.size != 1:
            raise MeasError(f"{rst_fall.size} falls of RST, expected one")
        rises = edge_times(t, w["p2"], vdd / 2, rising=True)
        falls = edge_times(t, w["p2"], vdd / 2, rising=False)
        rises = rises[rises > rst_fall[0]]
        if rises.size == 0:
            raise MeasError("no rise of P2 after reset")
        t0 = rises[0]
        falls = falls[falls > t0]
        if falls.size == 0:
            raise MeasError("P2 does not fall after the step")
        tf = falls[0] - 1e-9
        v0, vf = sample_at(t, v1, [t0, tf])
        step = vf - v0
        if abs(step) < 0.1:
            raise MeasError(f"step of {step:.4f} V: no full-scale step happened")
        ts = settle_time(t, v1, t0, tf, 1e-3 * abs(step))
        cm0 = sample_at(t, (w["v1p"] + w["v1n"]) / 2, [t0])[0]
    except MeasError as exc:
        print(f"step_post: {exc}", file=sys.stderr)
        return 1
    print(f"step_v = {step:.4f}")
    print(f"settle_ns = {ts * 1e9:.2f}")
    print(f"cm_step_v = {cm0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
