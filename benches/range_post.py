"""Figures of one stable-range run (benches/stable_range.sp) from its ovl.txt and jn.txt: does
the whole modulator convert a DC input near or beyond full scale stably?

Reads the input and the run's length from $SIGNOFF_VIN and $SIGNOFF_NCYC (the --at
parameters of the run). Cycles, bits and the held v1 (mid-P1) and v2 (mid-P2) are read as in
benches/overload_post.py. The record runs from cycle --start to within --span cycles of the
last whole cycle, ended where v1 is nearest its start value.
Prints
  est_mv, err_mv    incremental read-out of the input over the record (design review R9:
                    exact for an ideal loop, so err_mv is the circuit's own error; a clamp
                    that conducts, or a loop that lost its pattern, shows in it)
  density           density of ones over the record ((1 + vin/1.2)/2 expected)
  v1_peak_held_mv, v2_peak_held_mv   largest held |v1|, |v2| over the record
  v1_peak_diff_mv, v2_peak_diff_mv   largest |V(p) - V(n)| over all time points of the record
  longest_run       the longest run of equal bits from the loop's first cycle (--first)
  junction_fwd_mv   the largest forward bias of a switch junction from RSTI's fall (the nodes
                    of benches/overload_post.py; negative: all reverse-biased)
  density_expected  (1 + vin/1.2)/2, clipped to 0..1 (a DC input beyond full scale reads as
                    full scale)
  converts          1 when err_mv <= 3 (the conversion rows' bar) and the density is within
                    1.5 bits of density_expected over the record, else 0: the first fails once
                    int1 clips (its charge is lost), the second on a loop stuck for longer
                    than the record allows
  inside            1 when the held peaks stay under --v1lim and --v2lim (V: the level where
                    each clamp holds its overdriven OTA, clamp_load's vclamp at the corner)
  overload_reset    1 when the longest run reaches --n-ovl: the calibration logic's overload
                    reset (not in the deck) would have reset the integrators
The waveform must reach the deck's stop time ($SIGNOFF_NCYC cycles), or the script fails.
Usage: python3 benches/range_post.py --first 4 --start 8 --span 6 --n-ovl 64 --v1lim 1.5
       --v2lim 1.4
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  check_end, bits_from_levels, bit_density, incremental_estimate, record_end)
from meas.overload import longest_run, junction_forward, read_table  # noqa: E402
from overload_post import TCK, JN_NAMES, NMOS_NODES, PMOS_NODES  # noqa: E402

VREF = 1.2
A1 = 0.5


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--first", type=int, required=True)
    ap.add_argument("--start", type=int, required=True)
    ap.add_argument("--span", type=int, required=True)
    ap.add_argument("--n-ovl", type=int, required=True)
    ap.add_argument("--v1lim", type=float, required=True)
    ap.add_argument("--v2lim", type=float, required=True)
    args = ap.parse_args()
    try:
        vin, dvdd, ncyc_f = run_env("vin", "dvdd", "ncyc")
        ncyc = int(round(ncyc_f))
        if abs(ncyc - ncyc_f) > 1e-9 or ncyc < 2:
            raise MeasError(f"SIGNOFF_NCYC {ncyc_f} is no whole number of cycles")
        w = read_wrdata(run_file("ovl.txt"), ["clk", "bs", "v1p", "v1n", "v2p", "v2n"])
        t = w["t"]
        check_end(t, ncyc * TCK, "ovl.txt")
        falls = edge_times(t, w["clk"], dvdd / 2, rising=False)
        if falls.size < 3:
            raise MeasError(f"{falls.size} clock falls")
        tck = float(np.median(np.diff(falls)))
        falls = falls[falls + 0.25 * tck <= t[-1]]
        bits = bits_from_levels(sample_at(t, w["bs"], falls), dvdd)
        mid1, mid2 = falls + 0.25 * tck, falls - 0.25 * tck
        v1 = sample_at(t, w["v1p"], mid1) - sample_at(t, w["v1n"], mid1)
        v2 = sample_at(t, w["v2p"], mid2) - sample_at(t, w["v2n"], mid2)
        if not 1 <= args.first <= args.start:
            raise MeasError("--first must lie between 1 and --start")
        last = bits.size - 1
        end = record_end(v1, args.start, max(1, last - args.span - args.start),
                         last - args.start)
        est = incremental_estimate(bits, v1, A1, VREF, args.start, end)
        rec_bits = bits[args.start + 1: end + 1]
        run = longest_run(bits[args.first:])
        t0 = falls[args.first - 1] + 0.25 * tck
        jn = read_table(run_file("jn.txt"), JN_NAMES)
        check_end(jn["t"], ncyc * TCK, "jn.txt")
        fwd, node, kind = junction_forward(jn, NMOS_NODES, PMOS_NODES, "v(avdd)", t0)
        inrec = (t >= falls[args.start]) & (t <= mid1[end])
        pk1 = np.max(np.abs(w["v1p"][inrec] - w["v1n"][inrec]))
        pk2 = np.max(np.abs(w["v2p"][inrec] - w["v2n"][inrec]))
        h1 = np.max(np.abs(v1[args.start: end + 1]))
        h2 = np.max(np.abs(v2[args.start: end + 1]))
    except MeasError as exc:
        print(f"range_post: {exc}", file=sys.stderr)
        return 1
    err = abs(est - vin)
    dens = bit_density(rec_bits)
    dexp = min(1.0, max(0.0, (1.0 + vin / VREF) / 2.0))
    converts = int(err <= 3e-3 and abs(dens - dexp) <= 1.5 / rec_bits.size)
    inside = int(h1 < args.v1lim and h2 < args.v2lim)
    print(f"est_mv = {est * 1e3:.4f}")
    print(f"err_mv = {err * 1e3:.4f}")
    print(f"density = {dens:.5f}")
    print(f"density_expected = {dexp:.5f}")
    print(f"v1_peak_held_mv = {h1 * 1e3:.1f}")
    print(f"v2_peak_held_mv = {h2 * 1e3:.1f}")
    print(f"v1_peak_diff_mv = {pk1 * 1e3:.1f}")
    print(f"v2_peak_diff_mv = {pk2 * 1e3:.1f}")
    print(f"longest_run = {run}")
    print(f"junction_fwd_mv = {fwd * 1e3:.1f}")
    print(f"record_cycles = {end - args.start}")
    print(f"converts = {converts}")
    print(f"inside = {inside}")
    print(f"overload_reset = {int(run >= args.n_ovl)}")
    print(f"range_post: the largest forward bias is at {node} ({kind})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
