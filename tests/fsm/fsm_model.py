"""The modulator that plays BS in fsm_bench: the behavioural model, model/modulator.py.

Under CAL the inputs are shorted (u = 0). A case's input-referred offset enters as OTA1's
offset, ota1_vos = offset x Cs1/(Cs1 + Ctrim) (the model refers OTA1's offset to the input
with the gain (Cs1 + Ctrim)/Cs1, 1.359 with the nominal capacitors), and the trim as six
binary bit weights of the case's LSB with its polarity; every other parameter is the
model's nominal (Params()). A window is RESET cycles with RSTI (the model's rst) and then
the WINDOW cycles that the FSM counts.

The overload and convert cases (design review R19) run the model with its integrators
clamped at +-fsm_cases.CLIP_V (Params' v1_clip and v2_clip) on the case's input, from reset.

The residue is offset plus trim at a code from these parameters: ota1_vos (Cs1 + Ctrim)/Cs1
+ trim_offset(p, code). The loop's finite gain moves the offset that its bitstream shows by
about 0.1 % of the trim (12 uV at code 47 against -12.3 mV: a scratch run of 2^18 cycles
without noise), far under the count's step of 0.59 mV.
"""

import dataclasses
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model import modulator  # noqa: E402

import fsm_cases as fc  # noqa: E402

SOURCE = "model/modulator.py (nominal Params, the case's offset and trim weights)"


class Modulator:
    """What fsm_bench asks of the model: a case's parameters, a window's bits, the residue.

    noise: the model's kT/C and OTA1 noise on (seeded per window) or off. Over a window they
    move the count by about 1 uV input-referred (72 uV rms a cycle of kT/C, averaged over
    4096 cycles), under the count's step of 0.59 mV; with noise a window takes about 13 ms
    of CPU (OTA1's flicker record), without it 2 ms."""

    source = SOURCE

    def __init__(self, noise):
        self.noise = bool(noise)
        self.nominal = modulator.Params()
        self.rst = np.zeros(fc.RESET + fc.WINDOW, dtype=np.int8)
        self.rst[:fc.RESET] = 1

    def gain(self, p):
        """The model's gain from OTA1's offset to the input: (Cs1 + Ctrim)/Cs1."""
        return (p.cs1 + p.ctrim) / p.cs1

    def params(self, offset_mv, lsb_mv, polarity, clip_v=None):
        """The case's parameters; clip_v: the integrators' clamps (V), None for none."""
        if not (math.isfinite(offset_mv) and math.isfinite(lsb_mv) and lsb_mv > 0):
            raise ValueError(f"offset {offset_mv!r} mV and LSB {lsb_mv!r} mV: finite, LSB > 0")
        if polarity not in (1, -1):
            raise ValueError(f"polarity must be +1 or -1, got {polarity!r}")
        p = self.nominal
        p = dataclasses.replace(
            p, ota1_vos=offset_mv * 1e-3 / self.gain(p),
            trim_w=tuple(lsb_mv * 1e-3 * 2.0 ** k for k in range(6)), trim_pol=polarity)
        if clip_v is not None:
            if not (isinstance(clip_v, (int, float)) and math.isfinite(clip_v) and clip_v > 0):
                raise ValueError(f"clamp {clip_v!r} V: finite and positive")
            if not hasattr(p, "v1_clip") or not hasattr(p, "v2_clip"):
                raise ValueError("the model has no integrator clamps (Params.v1_clip, v2_clip)")
            p = dataclasses.replace(p, v1_clip=float(clip_v), v2_clip=float(clip_v))
        return p

    def record(self, p, u, code, seed):
        """The model from RESET cycles of RSTI on, converting u (V, one a cycle, its first
        RESET values during the reset): (bits, v1) of the cycles after the reset."""
        u = np.asarray(u, dtype=float)
        if u.ndim != 1 or u.size <= fc.RESET or not np.all(np.isfinite(u)):
            raise ValueError(f"an input record of more than {fc.RESET} finite values is needed")
        fc.ideal_trim_v(code, 1.0, 1)           # a code 0..63, else raise
        rst = np.zeros(u.size, dtype=np.int8)
        rst[:fc.RESET] = 1
        bits, v1, _ = modulator.run(p, u, int(code), seed, noise=self.noise, rst=rst)
        return bits[fc.RESET:].astype(np.int8), v1[fc.RESET:]

    def window(self, p, code, seed):
        """The WINDOW bits that the FSM counts after RESET cycles of RSTI at this code."""
        fc.ideal_trim_v(code, 1.0, 1)           # a code 0..63, else raise
        bits, _, _ = modulator.run(p, np.zeros(fc.RESET + fc.WINDOW), int(code), seed,
                                   noise=self.noise, rst=self.rst)
        return fc.window_bits(bits[fc.RESET:])

    def residue_mv(self, p, code):
        """Offset plus trim at code, input-referred, mV."""
        fc.ideal_trim_v(code, 1.0, 1)
        v = p.ota1_vos * self.gain(p) + float(modulator.trim_offset(p, int(code)))
        if not math.isfinite(v):
            raise ValueError("residue is not finite")
        return v * 1e3
