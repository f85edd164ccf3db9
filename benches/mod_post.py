"""Figures of a whole-modulator DC run (mod_dc, mod_fs) from the deck's wrdata file.

Reads $SIGNOFF_DIR/mod.txt (written by the deck as: wrdata mod.txt v(clk) v(bs) v(v1p) v(v1n)).
Cycle k ends at CLK's k-th fall (CLK high is P2, in which int1 integrates u - y): the bit of
cycle k is BS at that fall (where the calibration logic samples it), and v1 = V(v1p) - V(v1n)
after cycle k is read a quarter period later, mid-P1, where int1 holds.

The record runs from cycle --start (counted from CLK's first fall) over at least --n cycles,
and ends within --span more cycles where v1 is nearest its value at the start (so that a1's
ratio error barely enters). Prints:
  est_mv          incremental read-out (design review R9): the bits' mean over the record plus
                  the change of v1 over the record divided by a1 N
  err_mv          |est - input|
  est_sinc2_mv    sinc2 estimate over the record's last 2M - 1 bits, M as long as fits (sinc2_n)
  density         density of ones over the record
  v1_mean_mv      mean of v1 over the record (near 0 when the feedforward is right; near the
                  input when Cff's input sign is wrong)
  v1_peak_held_mv largest |v1| at the record's mid-P1 samples (the ideal loop's is 0.6 V at
                  both benches' inputs)
  v1_peak_diff_mv largest |V(v1p) - V(v1n)| over the record, all time points (with the
                  output's jump at each P2D)
  v1_peak_cm_mv   largest excursion of the outputs' common mode from 1.2 V over the record
  v1_peak_side_mv largest excursion of either int1 output from 1.2 V over the record
  record_cycles, record_start, cycles
The waveform must reach the deck's stop time, --ncyc cycles of 976.5625 ns (the deck's .param
ncyc; tests/test_netlists.py holds the two equal), or the script fails: a run cut short is no
record.
Usage: python3 benches/mod_post.py --vin VOLTS --ncyc C --start K --n N --span S [--file mod.txt]
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  check_end,
                  bits_from_levels, bit_density, sinc2_estimate, incremental_estimate,
                  record_end)

VREF = 1.2
VCMO = 1.2
A1 = 0.5      # Cs1/Ci1 (architecture section 2); enters only with v1's change over the record
TCK = 976.5625e-9   # the decks' clock period, s


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--vin", type=float, required=True, help="differential DC input, V")
    ap.add_argument("--ncyc", type=int, required=True, help="cycles the deck runs")
    ap.add_argument("--start", type=int, required=True, help="first cycle of the record")
    ap.add_argument("--n", type=int, required=True, help="least record length, cycles")
    ap.add_argument("--span", type=int, required=True, help="cycles the end may move")
    ap.add_argument("--file", default="mod.txt")
    args = ap.parse_args()
    try:
        dvdd = run_env("dvdd")
        w = read_wrdata(run_file(args.file), ["clk", "bs", "v1p", "v1n"])
        t = w["t"]
        check_end(t, args.ncyc * TCK, args.file)
        falls = edge_times(t, w["clk"], dvdd / 2, rising=False)
        if falls.size < 3:
            raise MeasError(f"{falls.size} clock falls")
        tck = float(np.median(np.diff(falls)))
        falls = falls[falls + 0.25 * tck <= t[-1]]
        bits = bits_from_levels(sample_at(t, w["bs"], falls), dvdd)
        mid = falls + 0.25 * tck
        v1 = sample_at(t, w["v1p"], mid) - sample_at(t, w["v1n"], mid)
        end = record_end(v1, args.start, args.n, args.n + args.span)
        est = incremental_estimate(bits, v1, A1, VREF, args.start, end)
        nrec = end - args.start
        rec_bits = bits[args.start + 1: end + 1]
        m = (nrec + 1) // 2
        est_s2 = sinc2_estimate(rec_bits, m, VREF)
        inrec = (t >= falls[args.start]) & (t <= mid[end])
        vp, vn = w["v1p"][inrec], w["v1n"][inrec]
        peak_diff = np.max(np.abs(vp - vn))
        peak_cm = np.max(np.abs((vp + vn) / 2 - VCMO))
        peak_side = max(np.max(np.abs(vp - VCMO)), np.max(np.abs(vn - VCMO)))
    except MeasError as exc:
        print(f"mod_post: {exc}", file=sys.stderr)
        return 1
    print(f"est_mv = {est * 1e3:.4f}")
    print(f"err_mv = {abs(est - args.vin) * 1e3:.4f}")
    print(f"est_sinc2_mv = {est_s2 * 1e3:.4f}")
    print(f"sinc2_n = {m}")
    print(f"density = {bit_density(rec_bits):.5f}")
    print(f"v1_mean_mv = {np.mean(v1[args.start + 1: end + 1]) * 1e3:.3f}")
    print(f"v1_peak_held_mv = {np.max(np.abs(v1[args.start: end + 1])) * 1e3:.1f}")
    print(f"v1_peak_diff_mv = {peak_diff * 1e3:.1f}")
    print(f"v1_peak_cm_mv = {peak_cm * 1e3:.1f}")
    print(f"v1_peak_side_mv = {peak_side * 1e3:.1f}")
    print(f"record_start = {args.start}")
    print(f"record_cycles = {nrec}")
    print(f"cycles = {bits.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
