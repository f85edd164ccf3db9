"""Offset and trim figures.

offset_from_bits: the input-referred offset shown by a bitstream taken with the inputs
shorted (its density away from one half).
slope_per_cycle / pair_gain / trim_steps: the trim bench's figures. With the loop open the
first integrator is driven by a DAC that alternates +VREF, -VREF, so over each pair of cycles
the DAC cancels and v1 moves by 2 a1 u_eq, where u_eq is the input-referred offset that the
trim code (and the OTA offset) adds; within a pair the two steps differ by 2 a1 VREF, which
gives a1 from the same record.
"""

import numpy as np

from .errors import MeasError
from .bitstream import bit_density


def offset_from_bits(bits, vref):
    """Input-referred offset (V) of a bitstream taken with the input shorted."""
    return (2.0 * bit_density(bits) - 1.0) * vref


def slope_per_cycle(v_pairs):
    """Least-squares slope of v1 per cycle from samples taken every second cycle.

    v_pairs[k] is v1 at the end of cycle 2k (same DAC phase each time); returns volts per
    cycle. Needs at least three samples.
    """
    v = np.asarray(v_pairs, dtype=float)
    if v.size < 3:
        raise MeasError("need at least three samples of v1")
    if not np.all(np.isfinite(v)):
        raise MeasError("v1 samples not finite")
    k = np.arange(v.size, dtype=float) * 2.0
    return float(np.polyfit(k, v, 1)[0])


def pair_gain(v_cycles, first_sign, vref):
    """a1 from one record of v1 sampled at the end of every cycle, DAC alternating.

    v_cycles[0] is v1 before the first DAC step, the DAC of step j (from v_cycles[j] to
    v_cycles[j+1]) is first_sign x (-1)^j x VREF with the integrator subtracting it:
    step_j = a1 (u_eq - s_j VREF). Returns a1 = mean(step with s=-1) - mean(step with s=+1),
    divided by 2 VREF.
    """
    v = np.asarray(v_cycles, dtype=float)
    if v.size < 3:
        raise MeasError("need at least two steps")
    if first_sign not in (1, -1):
        raise MeasError("first_sign is +1 or -1")
    steps = np.diff(v)
    s = first_sign * np.where(np.arange(steps.size) % 2 == 0, 1.0, -1.0)
    if not (np.any(s > 0) and np.any(s < 0)):
        raise MeasError("need steps of both DAC signs")
    a1 = (steps[s < 0].mean() - steps[s > 0].mean()) / (2.0 * vref)
    if not a1 > 0:
        raise MeasError(f"integrator gain {a1:.4g} is not positive: DAC sign or record wrong")
    return float(a1)


def trim_steps(offsets):
    """Code steps of a trim DAC from its input-referred offset at codes 0, 1, ... 63.

    Returns (steps, step_min, step_max, monotonic): steps are the differences between
    neighbouring codes, signed so that the DAC's overall direction is positive; step_min and
    step_max their smallest and largest (a step against the direction is negative and is
    the minimum); monotonic is 1 when every step has the overall direction's sign, else 0.
    """
    u = np.asarray(offsets, dtype=float)
    if u.size < 2:
        raise MeasError("need at least two codes")
    if not np.all(np.isfinite(u)):
        raise MeasError("offsets not finite")
    span = u[-1] - u[0]
    if span == 0:
        raise MeasError("the trim moves nothing: first and last code give the same offset")
    steps = np.diff(u) * np.sign(span)
    return steps, float(steps.min()), float(steps.max()), int(np.all(steps > 0))
