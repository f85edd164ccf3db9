"""A whole-modulator run cycle by cycle, and the model's agreement with it (model_replay).

Cycle k ends at CLK's k-th fall (CLK high is P2, in which int1 integrates u - y): the bit of
cycle k is BS at that fall (where the calibration logic samples it), and v1 after cycle k is
V(v1p) - V(v1n) a quarter period later, mid-P1, where int1 holds (as benches/mod_post.py).
"""

import numpy as np

from .errors import MeasError
from .wave import edge_times, sample_at
from .bitstream import bits_from_levels


def cycle_record(t, clk, bs, v1p, v1n, dvdd):
    """(bits, v1): one bit (0/1) and one v1 (V, differential) per whole cycle of the run.

    A cycle counts when its mid-P1 read lies inside the run; fewer than 3 clock falls, or a
    BS level between the logic levels (bits_from_levels), raises MeasError."""
    t = np.asarray(t, dtype=float)
    falls = edge_times(t, np.asarray(clk, dtype=float), dvdd / 2, rising=False)
    if falls.size < 3:
        raise MeasError(f"{falls.size} clock falls")
    tck = float(np.median(np.diff(falls)))
    falls = falls[falls + 0.25 * tck <= t[-1]]
    bits = bits_from_levels(sample_at(t, np.asarray(bs, dtype=float), falls), dvdd)
    mid = falls + 0.25 * tck
    v1 = sample_at(t, np.asarray(v1p, dtype=float), mid) - sample_at(t, np.asarray(v1n, dtype=float), mid)
    return np.asarray(bits, dtype=int), v1


def replay_error(v1_model, v1_circuit, full_scale):
    """Worst |v1_model - v1_circuit| over the record, in % of full_scale, and the cycle
    (index into the arrays) where it is.

    Raises MeasError on unequal lengths, an empty record, a non-finite value or a full
    scale that is not positive."""
    a = np.asarray(v1_model, dtype=float)
    b = np.asarray(v1_circuit, dtype=float)
    if a.shape != b.shape or a.ndim != 1:
        raise MeasError(f"records of shapes {a.shape} and {b.shape}")
    if a.size == 0:
        raise MeasError("empty record")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasError("a record holds a value that is not finite")
    if not full_scale > 0:
        raise MeasError(f"full scale {full_scale}")
    d = np.abs(a - b)
    k = int(np.argmax(d))
    return float(d[k] / full_scale * 100.0), k
