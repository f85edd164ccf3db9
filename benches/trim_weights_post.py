"""Trim array figures from the trim_weights bench's AC runs and tap levels (one draw).

Reads $SIGNOFF_DIR/trimw.txt ('name = value' lines that the deck printed: th, tl, vcm in V;
per AC run R (a, b, sl, sh, sr, lz, hz, l0, h0 .. l5, h5): R_snr R_sni R_spr R_spi (A),
R_hr R_hi R_lr R_li R_rr R_ri (V)). meas.trim_offsets_from_ac builds every code's
input-referred offset by int1's charge rule from the switched capacitance on each tap and
Cs1's. Prints:
  step_min_mv, step_max_mv, monotonic   over all 64 codes (meas.trim_steps)
  lsb_mv                                (u(63) - u(0)) / 63
  w0_mv .. w5_mv                        bit weights: u(2^k) - u(0), what setting bit k adds
  u0_mv                                 the base, u(0): -31.5 LSB for a centred array
  half_lsb                              (u(31) + u(32)) / 2 in LSB: where the array's zero
                                        sits against the half unit built in (0 when centred)
  taps_mv                               TH - TL
  unit_ff                               the switched capacitance of both sides / 126
  cs1_ff                                Cs1 as the input sees it
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import run_file, MeasError, trim_offsets_from_ac, trim_steps  # noqa: E402

F_AC = 1e6
RUNS = ["a", "b", "sl", "sh", "sr", "lz", "hz"] + [f"{x}{k}" for k in range(6) for x in "lh"]
PARTS = ["snr", "sni", "spr", "spi", "hr", "hi", "lr", "li", "rr", "ri"]
NAMES = ["th", "tl", "vcm"] + [f"{r}_{p}" for r in RUNS for p in PARTS]


def read_values(path):
    """The 'name = value' lines as a dict; every name of NAMES once, nothing else."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh if ln.strip()]
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    out = {}
    for ln in lines:
        parts = [x.strip() for x in ln.split("=")]
        if len(parts) != 2 or parts[0] not in NAMES or parts[0] in out:
            raise MeasError(f"{path}: unexpected line {ln[:60]!r}")
        try:
            out[parts[0]] = float(parts[1])
        except ValueError:
            raise MeasError(f"{path}: not a number: {parts[1]!r}") from None
    missing = [n for n in NAMES if n not in out]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing[:4])}")
    return out


def runs_from(d):
    """Each run's (i_sn, i_sp, v_h, v_l, v_r) as complex numbers."""
    return {r: tuple(complex(d[f"{r}_{a}r"], d[f"{r}_{a}i"]) for a in ("sn", "sp", "h", "l", "r"))
            for r in RUNS}


def main():
    try:
        d = read_values(run_file("trimw.txt"))
        u, cs1, total = trim_offsets_from_ac(runs_from(d), F_AC, d["th"], d["tl"], d["vcm"])
        _, smin, smax, mono = trim_steps(u)
    except MeasError as exc:
        print(f"trim_weights_post: {exc}", file=sys.stderr)
        return 1
    lsb = (u[63] - u[0]) / 63
    print(f"step_min_mv = {smin * 1e3:.4f}")
    print(f"step_max_mv = {smax * 1e3:.4f}")
    print(f"monotonic = {mono}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    for k in range(6):
        print(f"w{k}_mv = {(u[1 << k] - u[0]) * 1e3:.4f}")
    print(f"u0_mv = {u[0] * 1e3:.4f}")
    print(f"half_lsb = {0.5 * (u[31] + u[32]) / lsb:.4f}")
    print(f"taps_mv = {(d['th'] - d['tl']) * 1e3:.4f}")
    print(f"unit_ff = {total / 126 * 1e15:.4f}")
    print(f"cs1_ff = {cs1 * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
