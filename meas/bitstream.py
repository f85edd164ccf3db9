"""Bitstream figures: bits from sampled levels, bit density and the sinc2 DC estimate.

A bit of 1 stands for +VREF and 0 for -VREF at the modulator's input, so a density d of
ones means an input of (2 d - 1) VREF.
"""

import numpy as np

from .errors import MeasError


def bits_from_levels(levels, vhigh, margin=0.2):
    """Turn sampled logic levels into bits; a level within the middle band fails.

    A level >= (0.5 + margin) vhigh is 1, one <= (0.5 - margin) vhigh is 0, anything
    between is no valid logic level at the sampling instant and raises MeasError.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise MeasError("no levels")
    if not vhigh > 0:
        raise MeasError("vhigh must be positive")
    hi = levels >= (0.5 + margin) * vhigh
    lo = levels <= (0.5 - margin) * vhigh
    bad = ~(hi | lo)
    if np.any(bad):
        k = int(np.nonzero(bad)[0][0])
        raise MeasError(f"level {levels[k]:.3f} V at sample {k} is no logic level")
    return hi.astype(int)


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasError("a bitstream holds only 0 and 1")
    return bits.astype(float)


def bit_density(bits):
    """Fraction of ones."""
    return float(np.mean(_check_bits(bits)))


def sinc2_weights(n):
    """Triangular weights of a sinc2 (two cascaded n-tap averages): length 2n - 1, sum n^2."""
    if int(n) != n or n < 1:
        raise MeasError("sinc2 length must be a positive integer")
    n = int(n)
    k = np.arange(1, 2 * n)
    return np.minimum(k, 2 * n - k).astype(float)


def sinc2_estimate(bits, n, vref):
    """DC input estimated from the last 2n - 1 bits by a sinc2 of length n.

    Returns (2 d_w - 1) vref, where d_w is the triangular-weighted density. The bitstream
    must hold at least 2n - 1 bits.
    """
    b = _check_bits(bits)
    w = sinc2_weights(n)
    if b.size < w.size:
        raise MeasError(f"{b.size} bits, a sinc2 of {n} needs {w.size}")
    d = float(np.dot(w, b[-w.size:]) / w.sum())
    return (2.0 * d - 1.0) * vref
