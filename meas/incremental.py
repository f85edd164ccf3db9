"""Incremental read-out of a DC input from a modulator record (design review R9).

The first integrator obeys v1[k] = v1[k-1] + a1 (u - y[k]), with y[k] = +VREF for a bit of 1
and -VREF for a 0, and v1[k] taken after the cycle that used bit k. Summed over the cycles
start+1 .. end:

    u = mean(y[start+1 .. end]) + (v1[end] - v1[start]) / (a1 (end - start))

which is exact for an ideal loop, whatever the record's length: what is left is the
circuit's own error. The second term carries a1's ratio error only in proportion to
v1[end] - v1[start], so the record is ended where v1 is near where it began (record_end).
"""

import numpy as np

from .errors import MeasError
from .bitstream import _check_bits


def record_end(v1, start, nmin, nmax):
    """The end index in start+nmin .. start+nmax (within the record) where v1 is nearest
    v1[start]; the earliest of equals. Raises MeasError when no such index exists."""
    v = np.asarray(v1, dtype=float)
    if not np.all(np.isfinite(v)):
        raise MeasError("v1 samples not finite")
    if int(nmin) != nmin or int(nmax) != nmax or not 1 <= nmin <= nmax:
        raise MeasError("record lengths must be integers with 1 <= nmin <= nmax")
    if not 0 <= start < v.size:
        raise MeasError(f"start {start} lies outside the record of {v.size}")
    lo, hi = start + int(nmin), min(start + int(nmax), v.size - 1)
    if lo > hi:
        raise MeasError(f"{v.size} samples: a record of {nmin} from {start} does not fit")
    cand = np.abs(v[lo: hi + 1] - v[start])
    return lo + int(np.argmin(cand))


def incremental_estimate(bits, v1, a1, vref, start, end):
    """DC input (V) from the bits and v1 samples of one record, cycles start+1 .. end.

    bits[k] is the decision of cycle k (1 = +vref), v1[k] the first integrator's output
    (differential, V) after that cycle. a1 is the first integrator's coefficient with its
    sign (+1/2 here), vref the DAC level (V)."""
    b = _check_bits(bits)
    v = np.asarray(v1, dtype=float)
    if v.size != b.size:
        raise MeasError(f"{b.size} bits against {v.size} v1 samples")
    if not np.all(np.isfinite(v)):
        raise MeasError("v1 samples not finite")
    if not (np.isfinite(a1) and a1 != 0):
        raise MeasError("a1 must be a finite, non-zero coefficient")
    if not vref > 0:
        raise MeasError("vref must be positive")
    if not (0 <= start < end < b.size) or int(start) != start or int(end) != end:
        raise MeasError(f"record {start}..{end} does not lie inside {b.size} cycles")
    n = end - start
    y_mean = (2.0 * b[start + 1: end + 1].mean() - 1.0) * vref
    return float(y_mean + (v[end] - v[start]) / (a1 * n))
