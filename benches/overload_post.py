"""Figures of the overload bench (benches/overload.sp, design review R19) from the files that
its deck wrote in the run folder: ovl.txt (wrdata v(clk) v(bs) v(v1p) v(v1n) v(v2p) v(v2n))
and jn.txt (the switch nodes, one time column, with their names).

Cycle k ends at CLK's k-th fall (k from 0). Its bit is BS at that fall; v2[k] is int2's
output held in that cycle's P2 (CLK high), read mid-P2, a quarter period before the fall: the
value the comparator decided on; v1[k] is int1's output after it integrated in that P2, read
mid-P1, a quarter period after the fall (as benches/mod_post.py). The loop runs from cycle
--first (RSTI falls a quarter period before it); cycles --first to --first + --novl - 1 take
the overload.

Prints
  recovery_cycles   cycles after the overload until the loop is back in its normal range at
                    +0.3 V and stays there to the record's end: the first cycle k0 after the
                    overload from which every cycle has |v1| <= --v1max and |v2| <= --v2max,
                    counted from the first cycle after the overload (0: never out of range).
                    The normal range: the ideal loop at +0.3 V holds |v1| <= 0.97 V and
                    |v2| <= 0.36 V over all its limit cycles (from random states; the held v1
                    of mod_dc at +0.3 V is 0.91 V extracted), so 1.0 and 0.6 V. The record
                    must go on --hold cycles from k0, or the script fails (not shown back).
  junction_fwd_mv   the largest forward bias of any switch junction read (jn.txt; the deck
                    lists the nodes) from RSTI's fall to the end: an NMOS switch node below
                    AVSS, or a PMOS switch node above AVDD (its n-well); negative when every
                    one stays reverse-biased by at least that much. The node is named on
                    stderr.
  longest_run       the longest run of equal bits from the loop's first cycle to the end.
                    The calibration logic's overload reset acts on a run of --n-ovl equal
                    bits while converting, and is not in the deck: a record whose run reaches
                    it fails the script (the logic would have acted).
  v1_peak_held_mv, v2_peak_held_mv   largest |v1|, |v2| held (the clamps' level in the loop)
  v1_peak_diff_mv, v2_peak_diff_mv   largest |V(p) - V(n)| over all time points from the
                    loop's start
  ones_overload     density of ones over the overload's cycles (1: the loop saturated)
  density_after     density of ones from k0 to the end (0.625 at +0.3 V)
  cycles, first_after, k0
The waveform must reach the deck's stop time, --ncyc cycles of 976.5625 ns (the deck's
.param ncyc), or the script fails.
Usage: python3 benches/overload_post.py --ncyc 29 --first 4 --novl 8 --n-ovl 64 --v1max 1.0
       --v2max 0.6 --hold 8
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  check_end, bits_from_levels, bit_density)
from meas.overload import (recovery_cycles, longest_run, junction_forward,  # noqa: E402
                           read_table)

TCK = 976.5625e-9   # the deck's clock period, s
# jn.txt's columns (the deck's wrdata), AVDD first; which junctions each node has
JN_NAMES = ["v(avdd)", "v(xdut.up)", "v(xdut.un)", "v(xdut.xint1.sump)", "v(xdut.xint1.sumn)",
            "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.xint1.cmc)", "v(xdut.xint2.sum2p)",
            "v(xdut.xint2.sum2n)", "v(xdut.xint2.xsc.t2p)", "v(xdut.xint2.xsc.t2n)",
            "v(xdut.xint2.xsc.bs2p)", "v(xdut.xint2.xsc.bs2n)", "v(xdut.xint2.xsc.bfp)",
            "v(xdut.xint2.xsc.bfn)", "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.xint2.cmc)"]
NMOS_NODES = JN_NAMES[1:]
PMOS_NODES = ["v(xdut.up)", "v(xdut.un)", "v(xdut.xint1.sump)", "v(xdut.xint1.sumn)",
              "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.xint2.sum2p)", "v(xdut.xint2.sum2n)",
              "v(xdut.xint2.xsc.bs2p)", "v(xdut.xint2.xsc.bs2n)", "v(xdut.xint2.xsc.bfp)",
              "v(xdut.xint2.xsc.bfn)", "v(xdut.v2p)", "v(xdut.v2n)"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ncyc", type=int, required=True, help="cycles the deck runs")
    ap.add_argument("--first", type=int, required=True, help="the loop's first cycle")
    ap.add_argument("--novl", type=int, required=True, help="overloaded cycles")
    ap.add_argument("--n-ovl", type=int, required=True,
                    help="run of equal bits on which the logic's overload reset acts")
    ap.add_argument("--v1max", type=float, required=True, help="normal |v1|, V")
    ap.add_argument("--v2max", type=float, required=True, help="normal |v2|, V")
    ap.add_argument("--hold", type=int, required=True, help="cycles shown back, at least")
    ap.add_argument("--file", default="ovl.txt")
    ap.add_argument("--jfile", default="jn.txt")
    args = ap.parse_args()
    try:
        if args.first < 1 or args.novl < 1 or args.n_ovl < 2:
            raise MeasError("--first, --novl and --n-ovl must be positive (--n-ovl >= 2)")
        dvdd = run_env("dvdd")
        w = read_wrdata(run_file(args.file), ["clk", "bs", "v1p", "v1n", "v2p", "v2n"])
        t = w["t"]
        check_end(t, args.ncyc * TCK, args.file)
        falls = edge_times(t, w["clk"], dvdd / 2, rising=False)
        if falls.size < args.first + args.novl + args.hold + 1:
            raise MeasError(f"{falls.size} clock falls: too few for the overload and the hold")
        tck = float(np.median(np.diff(falls)))
        falls = falls[falls + 0.25 * tck <= t[-1]]
        bits = bits_from_levels(sample_at(t, w["bs"], falls), dvdd)
        mid1 = falls + 0.25 * tck
        mid2 = falls - 0.25 * tck
        v1 = sample_at(t, w["v1p"], mid1) - sample_at(t, w["v1n"], mid1)
        v2 = sample_at(t, w["v2p"], mid2) - sample_at(t, w["v2n"], mid2)
        first_after = args.first + args.novl
        rec = recovery_cycles(v1, v2, first_after, args.v1max, args.v2max, args.hold)
        k0 = first_after + rec
        run = longest_run(bits[args.first:])
        t0 = falls[args.first - 1] + 0.25 * tck
        jn = read_table(run_file(args.jfile), JN_NAMES)
        check_end(jn["t"], args.ncyc * TCK, args.jfile)
        fwd, node, kind = junction_forward(jn, NMOS_NODES, PMOS_NODES, "v(avdd)", t0)
        inloop = t >= t0
        pk1 = np.max(np.abs(w["v1p"][inloop] - w["v1n"][inloop]))
        pk2 = np.max(np.abs(w["v2p"][inloop] - w["v2n"][inloop]))
        ones = bit_density(bits[args.first:first_after])
        after = bit_density(bits[k0:])
    except MeasError as exc:
        print(f"overload_post: {exc}", file=sys.stderr)
        return 1
    print(f"recovery_cycles = {rec}")
    print(f"junction_fwd_mv = {fwd * 1e3:.1f}")
    print(f"longest_run = {run}")
    print(f"v1_peak_held_mv = {np.max(np.abs(v1[args.first:])) * 1e3:.1f}")
    print(f"v2_peak_held_mv = {np.max(np.abs(v2[args.first:])) * 1e3:.1f}")
    print(f"v1_peak_diff_mv = {pk1 * 1e3:.1f}")
    print(f"v2_peak_diff_mv = {pk2 * 1e3:.1f}")
    print(f"ones_overload = {ones:.4f}")
    print(f"density_after = {after:.4f}")
    print(f"cycles = {bits.size}")
    print(f"first_after = {first_after}")
    print(f"k0 = {k0}")
    print(f"overload_post: the largest forward bias, {fwd * 1e3:.1f} mV, is at {node} ({kind})",
          file=sys.stderr)
    for k in range(args.first, bits.size):
        print(f"overload_post: cycle {k}: bit {bits[k]}  v2 {v2[k] * 1e3:8.1f} mV  "
              f"v1 {v1[k] * 1e3:8.1f} mV", file=sys.stderr)
    if run >= args.n_ovl:
        print(f"overload_post: a run of {run} equal bits reaches --n-ovl {args.n_ovl}: the "
              "calibration logic's overload reset would have acted, and it is not in the deck",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
