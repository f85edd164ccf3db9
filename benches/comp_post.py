"""Comparator offset and hysteresis from the comp bench's trials file.

Reads $SIGNOFF_DIR/comp_trials.txt, one line a trial written by the deck's bisection:
preset (V, -0.6 sets Y = 0, +0.6 sets Y = 1), vt (V, the test decision's differential input)
and v(y) 100 ns after the test decision. meas.offset_hysteresis checks that every trial
agrees with one threshold per preset (bracket of at most 40 uV: the deck halves 256 mV 13
times, or 1 mV 5 times, to 31 uV) and prints offset_mv, hyst_mv (positive: the comparator
leans to its last decision), vth0_mv (after Y = 0) and vth1_mv (after Y = 1).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import run_env, run_file, MeasError  # noqa: E402
from meas.comparator import read_trials, offset_hysteresis  # noqa: E402

RESOLUTION = 40e-6


def main():
    try:
        vdd = run_env("vdd")
        trials = read_trials(run_file("comp_trials.txt"))
        if not 20 <= trials.shape[0] <= 28:
            raise MeasError(f"{trials.shape[0]} trials, the deck runs 20 "
                            "(28 if vth1 needs the full range)")
        off, hyst, vth0, vth1 = offset_hysteresis(trials, vdd, RESOLUTION)
    except MeasError as exc:
        print(f"comp_post: {exc}", file=sys.stderr)
        return 1
    print(f"offset_mv = {off * 1e3:.4f}")
    print(f"hyst_mv = {hyst * 1e3:.4f}")
    print(f"vth0_mv = {vth0 * 1e3:.4f}")
    print(f"vth1_mv = {vth1 * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
