"""Coefficients of the second integrator from the int2_coef bench's wrdata file.

Reads $SIGNOFF_DIR/coef.txt (wrdata coef.txt v(clk) v(v2p) v(v2n)); v2 at each fall of CLK;
two windows of W cycles (--window W, the deck's windows, even and at least 8: the slope needs
three of a window's even cycles; cycles 0-1 of each reset).
In each window, cycles 2 to W-1 run with Y = 1 in even cycles. int2 integrates in P1, so the step from the end of cycle j to
the end of cycle j+1 carries the DAC of Y[j]: the first step of a window (from cycle 2)
has Y = 1, the DAC subtracting VREF.
Prints a2 (window A: slope per cycle / 0.1 V), b2 (window B: the same), c2 (the DAC's
coefficient, from the alternating steps of both windows; meas.pair_gain, with its sign: a
DAC connected the wrong way round reads c2 < 0), and model_dc_err_mv: the behavioural model
(model/modulator.py) with these three coefficients, every other parameter its default and no
noise, converting +0.3 V DC from reset for LOOP_CYCLES cycles, read out incrementally
(meas.incremental_estimate) from cycle 64: |estimate - (0.3 V + the trim's offset at code
32)|. A coefficient of the wrong sign takes the model's loop off its noise shaping and the
estimate far off (the integrators held at the clamps' 1.5 V, model Params v1_clip and
v2_clip, so that the figure stays a number); with the right ones it reads a few uV.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import dataclasses  # noqa: E402

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  slope_per_cycle, pair_gain, check_end, incremental_estimate)
from model.modulator import ModelError, Params, run, trim_offset  # noqa: E402

VREF = 1.2
DRIVE = 0.1
TCK = 976.5625e-9   # the deck's clock period, s
LOOP_CYCLES = 4096  # the model's DC record
LOOP_VIN = 0.3      # V, differential
CLAMP = 1.5         # V, the model's integrator clamps for this figure


def loop_dc_error(a2, b2, c2, vin=LOOP_VIN, n=LOOP_CYCLES):
    """|incremental estimate - (vin + trim offset at code 32)| (V) of the model's loop with
    int2's coefficients a2, b2, c2 (signed), noise off."""
    base = Params()
    p = dataclasses.replace(base, a2=a2, b2=b2, c2=c2, cs2=abs(a2) * base.ci2,
                            cff=abs(b2) * base.ci2, v1_clip=CLAMP, v2_clip=CLAMP)
    bits, v1, _ = run(p, np.full(n, vin), 32, 1, noise=False)
    est = incremental_estimate(bits, v1, p.a1, p.vref, 64, n - 1)
    return abs(est - (vin + float(trim_offset(p, 32))))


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
        # the deck runs two windows and 0.2 of a cycle (.tran 2n {2 W tck + 0.2 tck})
        check_end(w["t"], (2 * W + 0.2) * TCK, "coef.txt")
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
        err = loop_dc_error(float(a2), float(b2), float(c2))
    except (MeasError, ModelError) as exc:
        print(f"coef_post: {exc}", file=sys.stderr)
        return 1
    print(f"a2 = {a2:.4f}")
    print(f"b2 = {b2:.4f}")
    print(f"c2 = {c2:.4f}")
    print(f"model_dc_err_mv = {err * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
