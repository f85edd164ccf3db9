"""Reading ngspice `wrdata` files and sampling waveforms at given instants."""

import math

import numpy as np

from .errors import MeasError


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written as `wrdata FILE v1 v2 ...`.

    ngspice writes, for each vector, a pair of columns (scale, value). Returns a dict with
    't' (the scale of the first pair) and one array per name in `names` (the order of the
    wrdata command). Raises MeasError on a missing file, a row of the wrong width, a
    non-numeric or non-finite entry, fewer than two rows, a scale that is not increasing,
    or pairs whose scales differ.
    """
    if not names:
        raise MeasError("no vector names given")
    try:
        with open(path) as fh:
            lines = fh.readlines()
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    rows = []
    width = 2 * len(names)
    for no, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        parts = text.split()
        if len(parts) != width:
            raise MeasError(f"{path}:{no}: {len(parts)} columns, expected {width}")
        try:
            row = [float(p) for p in parts]
        except ValueError as exc:
            raise MeasError(f"{path}:{no}: not a number: {text[:60]}") from exc
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{no}: not finite: {text[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two rows")
    data = np.array(rows)
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], t):
            raise MeasError(f"{path}: the scale of {names[k]} differs from the first")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time is not increasing")
    out = {"t": t}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def check_end(t, t_stop, what="the waveform"):
    """Raise MeasError unless the waveform reaches the deck's stop time t_stop (within a
    millionth): a run cut short (a stop, a file cut at a line boundary) ends earlier, and its
    figures would come from fewer cycles than the deck ran."""
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise MeasError(f"{what}: fewer than two points")
    if not (math.isfinite(t_stop) and t_stop > 0):
        raise MeasError(f"{what}: a positive stop time is needed, not {t_stop!r}")
    if t[-1] < t_stop * (1.0 - 1e-6):
        raise MeasError(f"{what} ends at {t[-1] * 1e6:.4f} us, the deck runs to "
                        f"{t_stop * 1e6:.4f} us: cut short")
    return float(t[-1])


def sample_at(t, v, instants):
    """Linear interpolation of v(t) at each instant; every instant must lie inside t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasError("waveform too short or of unequal lengths")
    if instants.size == 0:
        raise MeasError("no instants to sample at")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasError("an instant lies outside the waveform")
    return np.interp(instants, t, v)


def edge_times(t, v, level, rising=True):
    """Times at which v crosses `level` upward (rising=True) or downward, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasError("waveform too short or of unequal lengths")
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
