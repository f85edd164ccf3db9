"""Comparator figures: input offset and hysteresis from a bisection's trials.

The comp bench runs short transients of two decisions each: a full-scale preset (its sign
sets the comparator's last decision), then a test decision at a differential input vt. The
threshold after a preset is the input at which the test decision turns from 0 (Y low) to 1.
"""

import math

import numpy as np

from .errors import MeasError


def read_trials(path):
    """Rows 'preset vt y' (volts) of the bench's trials file, as an (n, 3) array."""
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    if not lines:
        raise MeasError(f"{path}: no trials")
    rows = []
    for no, parts in enumerate(lines, 1):
        if len(parts) != 3:
            raise MeasError(f"{path}:{no}: {len(parts)} fields, expected 3")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise MeasError(f"{path}:{no}: not a number: {' '.join(parts)[:60]}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{no}: not finite")
        rows.append(row)
    return np.array(rows)


def threshold(vt, y, vhigh, resolution):
    """The input between the highest vt decided 0 and the lowest decided 1.

    y are the output's levels (V) after each test decision, vhigh its high level. A level
    in the middle third, trials that do not split into all 0 below and all 1 above, one
    outcome missing, or a bracket wider than `resolution` raise MeasError."""
    vt = np.asarray(vt, dtype=float)
    y = np.asarray(y, dtype=float)
    if vt.size == 0 or vt.size != y.size:
        raise MeasError("no trials, or inputs and outputs of unequal lengths")
    if np.any((y > vhigh / 3) & (y < 2 * vhigh / 3)) or np.any(y < -0.1 * vhigh) \
            or np.any(y > 1.1 * vhigh):
        raise MeasError("an output level is neither low nor high")
    one = y > vhigh / 2
    if not one.any() or one.all():
        raise MeasError("every trial gave the same decision: the threshold is outside the trials")
    below, above = vt[~one].max(), vt[one].min()
    if not below < above:
        raise MeasError(f"decisions disagree: 0 at {below:.6g} V, 1 at {above:.6g} V")
    if above - below > resolution:
        raise MeasError(f"bracket {above - below:.3g} V wider than {resolution:.3g} V")
    return 0.5 * (below + above)


def offset_hysteresis(trials, vhigh, resolution):
    """(offset, hysteresis, vth0, vth1) in volts from the trials' rows (preset, vt, y).

    vth0 is the threshold after a negative preset (last decision Y = 0), vth1 after a
    positive one (Y = 1). offset = (vth0 + vth1) / 2, input-referred: the differential input
    at which the comparator turns. hysteresis = vth0 - vth1, positive when the comparator
    leans to its last decision (it needs more input to leave it)."""
    t = np.asarray(trials, dtype=float)
    if t.ndim != 2 or t.shape[1] != 3 or t.shape[0] == 0:
        raise MeasError("trials must be rows of (preset, vt, y)")
    neg, pos = t[:, 0] < 0, t[:, 0] > 0
    if not neg.any() or not pos.any():
        raise MeasError("trials after both presets are needed")
    if np.any(t[:, 0] == 0):
        raise MeasError("a preset of zero sets no last decision")
    vth0 = threshold(t[neg, 1], t[neg, 2], vhigh, resolution)
    vth1 = threshold(t[pos, 1], t[pos, 2], vhigh, resolution)
    return 0.5 * (vth0 + vth1), vth0 - vth1, vth0, vth1
