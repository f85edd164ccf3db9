"""The ideal loop of the modulator (architecture section 1), and the error of a sinc2 DC
estimate made from its bitstream.

    v1[n]   = v1[n-1] + a1 (u[n] - y[n])
    v2[n+1] = v2[n] + a2 v1[n] + b2 (u[n+1] - y[n])
    y[n]    = sign(v2[n])              (in units of VREF)

with a1 = 1/2, a2 = 1/5, b2 = a1 a2 = 1/10: STF = 1, NTF = (1 - z^-1)^2. No finite gain,
noise or mismatch: it is the known answer of the incremental read-out's tests (record(), in
meas/tests), and shows how far a sinc2 estimate errs on its own (main()); it is not the
behavioural model of the specification.

    python3 model/ideal_loop.py      prints the worst sinc2 error at the benches' inputs
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import sinc2_estimate  # noqa: E402

A1, A2, B2 = 0.5, 0.2, 0.1
VREF = 1.2


def record(u, n, a1=A1, a2=A2, b2=B2):
    """n cycles of the ideal loop for a constant input u (in VREF units), from reset.

    Returns (bits, v1): bits[k] = 1 for y[k] = +1, and v1[k] the first integrator's output
    (in VREF units) after the cycle that used bit k."""
    v1 = v2 = 0.0
    y = 1.0
    out = np.empty(n, dtype=int)
    v1s = np.empty(n)
    for k in range(n):
        v2 = v2 + a2 * v1 + b2 * (u - y)
        y = 1.0 if v2 >= 0 else -1.0
        v1 = v1 + a1 * (u - y)
        out[k] = 1 if y > 0 else 0
        v1s[k] = v1
    return out, v1s


def bits(u, n, a1=A1, a2=A2, b2=B2):
    """n output bits (1 = +VREF) of the ideal loop for a constant input u (in VREF units)."""
    return record(u, n, a1, a2, b2)[0]


def worst_sinc2_error_mv(vins, n_sinc, starts=(10, 18, 30)):
    """Worst |sinc2 estimate - input| in mV over the inputs (V) and start offsets given."""
    worst = 0.0
    for vin in vins:
        for start in starts:
            b = bits(vin / VREF, start + 2 * n_sinc - 1)
            worst = max(worst, abs(sinc2_estimate(b[start:], n_sinc, VREF) - vin) * 1e3)
    return worst


def main():
    near_dc = np.linspace(0.29, 0.31, 41)
    for n in (64, 128):
        print(f"sinc2 {n}: +0.3 V exactly {worst_sinc2_error_mv([0.3], n):.3f} mV, "
              f"0.29-0.31 V {worst_sinc2_error_mv(near_dc, n):.3f} mV, "
              f"-0.96 V {worst_sinc2_error_mv([-0.96], n, starts=range(20, 400, 7)):.3f} mV")


if __name__ == "__main__":
    main()
