"""Settling time of a step response."""

import numpy as np

from .errors import MeasError


def settle_time(t, v, t_start, t_final, tol):
    """Time from t_start until v stays within tol of its value at t_final.

    The reference is v interpolated at t_final (the end of the settling window); returns
    the last instant in [t_start, t_final] at which |v - v(t_final)| exceeds tol, minus
    t_start, interpolated between samples; 0 if v is within tol from t_start on.
    Raises MeasError on a window outside the record, an empty window or tol <= 0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasError("waveform too short or of unequal lengths")
    if not tol > 0:
        raise MeasError("tolerance must be positive")
    if not (t[0] <= t_start < t_final <= t[-1]):
        raise MeasError("settling window outside the record")
    vf = float(np.interp(t_final, t, v))
    sel = (t >= t_start) & (t <= t_final)
    ts, err = t[sel], np.abs(v[sel] - vf) - tol
    if ts.size < 2:
        raise MeasError("no samples in the settling window")
    out = np.nonzero(err > 0)[0]
    if out.size == 0:
        return 0.0
    k = int(out[-1])          # never the last sample: there the error is 0 by definition
    # interpolate the last exit from the band between samples k and k+1
    t0, t1, e0, e1 = ts[k], ts[k + 1], err[k], err[k + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - t_start)


def sampled_settle(ts, v, t_from, tol, hold):
    """Settling of a quantity sampled once a cycle (ts, v), counted from t_from.

    The final value is the last sample. Returns the instant, after t_from, from which every
    sample stays within tol of it, interpolated between samples (0 if all samples from the
    first at or after t_from are within tol). Raises MeasError unless at least `hold`
    samples after that instant lie in the band: a record that ends before the quantity has
    held still is not called settled.
    """
    ts = np.asarray(ts, dtype=float)
    v = np.asarray(v, dtype=float)
    if ts.size < 2 or ts.size != v.size or not np.all(np.isfinite(v)):
        raise MeasError("sampled record too short, of unequal lengths or not finite")
    if not tol > 0 or hold < 1:
        raise MeasError("tolerance must be positive and hold at least one sample")
    if np.any(np.diff(ts) <= 0):
        raise MeasError("sample instants not increasing")
    sel = ts >= t_from
    if np.count_nonzero(sel) <= hold:
        raise MeasError(f"{np.count_nonzero(sel)} samples after t_from, need more than {hold}")
    ts, v = ts[sel], v[sel]
    ts_settled = settle_time(ts, v, ts[0], ts[-1], tol)
    held = np.count_nonzero(ts > ts[0] + ts_settled)
    if held < hold:
        raise MeasError(f"in the band for only {held} samples before the record's end "
                        f"(need {hold}): not settled")
    return ts[0] + ts_settled - t_from
