"""Behavioural model of anchorzero-modulator: the loop of architecture section 1 with the
circuit's errors (architecture section 7, specification "A numpy and numba model").

The loop (cycle n: P1, then P2; every voltage differential, in V):

    P1   int2 integrates:  v2[n] = v2[n-1] + a2 v1[n-1] + b2 u[n] - c2 d[n-1] (+ errors)
         int1 samples u[n] on Cs1 (and the trim array on its taps)
    P2   the comparator decides on v2[n]:  y[n] = 1 when v2[n] >= its threshold
         d[n] = +VREF for y = 1, -VREF for y = 0 (int1's DAC on Cs1)
         int1 integrates:  v1[n] = v1[n-1] + a1 (u[n] + trim(code) - d[n]) (+ errors)

a1 = Cs1/Ci1, a2 = Cs2/Ci2, b2 = Cff/Ci2 on u, c2 = Cff/Ci2 on y; with b2 = c2 = a1 a2 the
loop gives STF = 1 and NTF = (1 - z^-1)^2, and v1 carries no signal. v1[n] is int1's output
at the end of P2 of the cycle that used bit n (as model/ideal_loop.record), which is what
int2's Cs2 samples; v2[n] is the level the comparator decided bit n on.

Each integrator (int1 in P2, int2 in P1) is an SC integrator on an OTA of finite gain A:

  The charge rule: the integrator's output moves by J = sum_i (C_i/Ci)(V_bottom while the top
  plate is on VCM - V_bottom while it is on the summing node); J = a1 (u + trim - d) for
  int1, a2 v1 + b2 u - c2 d for int2. Let q = (Ci + Cp) vx - Ci vo be the charge of the
  summing node's island (Ci's and the parasitic Cp's plates) at the end of the integrating
  phase, which the hold phase keeps. In the next integrating phase the sampled capacitors
  (total Cs; for int1 Cs1 + Ctrim) join the island: with Csum = Cs + Ci + Cp,

      Csum vx - Ci vo = q - Ci J,     vx = e - F(vo),   F(vo) = integral_0^vo dv / A(v)

  (e: the OTA's input offset and noise; F(vo) = vo/A for a flat gain). For a flat gain and a
  constant e, eliminating q gives

      vo[n] (Ci + Csum/A) = vo[n-1] (Ci + (Ci + Cp)/A) + Ci J + Cs e

  so the leak is p = (Ci + (Ci + Cp)/A)/(Ci + Csum/A) (1 - p ~ Cs/(A Ci)) and the gain error
  g = Ci/(Ci + Csum/A) on J (1 - g ~ Csum/(A Ci)). The OTA's offset enters as (Cs1 + Ctrim) e:
  referred to the modulator's input, e (Cs1 + Ctrim)/Cs1. Ci1 and Cp1 sit on the summing node
  in both phases and carry no net charge a cycle, so Cp1 is not in this gain (it is in the
  change of e from one cycle to the next: (Ci1 + Cp1)(e[n] - e[n-1]), first-order shaped).
  The model solves the implicit equation each phase (a few fixed-point steps; A(v) from a
  table against the differential output swing), so gain, leak and offset come out together.

Settling (int1 in P2; int2 in P1, ideal by default): the output starts from its hold value
v_h, jumps the wrong way by `jump` x (v* - v_h) at P2D (the Cs1 bottom plates' step reaches
the output through Ci1 before the OTA answers), then slews at `slew` (V/s, differential)
until it is within slew x tau of the settled v*, then settles linearly with tau; `t` is the
time available. The error left, err, is what int2 samples (v1[n] = v* - err). Cs1 and the
trim array leave P2 holding their share of it: the island keeps q computed from the unsettled
vo, and in the hold phase the OTA restores all but err (Cs1 + Ctrim)/Csum of it (the hold
phase is taken as settled).

Comparator: y[n] = 1 when v2[n] >= comp_vos - comp_hyst/2 after a 1, comp_vos + comp_hyst/2
after a 0 (the first cycle counts a 1 before it, as ideal_loop.record). Reset (rst): a
cycle with Ci1 and Ci2 shorted, as RSTI does (run's docstring).

Noise (all from one numpy Generator made from `seed`; noise=False turns it off):
  - kT/C of every sampled capacitor, two sides and two phases a cycle: int1's Cs1 and trim
    array, 4kT (Cs1 + Ctrim)/Cs1^2 at int1's input; int2's Cs2 and Cff, 4kT (Cs2 + Cff)/Ci2^2
    at v2.
  - OTA1's input noise, one-sided density S(f) = Sw + Kf/f (from .noise, an estimate): the
    white part as an independent sample each cycle of variance Sw x nbw (nbw = the noise
    bandwidth with which int1 samples it at the end of P2; (pi/2) f_c for a one-pole closed
    loop of crossover f_c, fs/2 for the bare density in band), the flicker part by spectral
    shaping (flicker_noise). Both enter as e, with the offset.
Not modelled: OTA2's and the comparator's noise, the trim taps' and VCM's noise, the CMFB,
int1's settling in the hold phase, the switches' charge injection and any clipping of the
swing (the gain table's last factor holds beyond its ends).

    python3 model/modulator.py     prints the nominal parameters and a short run's figures
"""

import dataclasses
import math
import numbers
import os
import sys

import numpy as np
from numba import njit

K_B = 1.380649e-23          # Boltzmann constant, J/K
GAIN_GRID_POINTS = 8001     # points of the F(vo) table over +-4 VREF
FLICKER_MIN_LEN = 1 << 17   # shortest flicker record (its lowest frequency fs/2^17, 7.8 Hz)


class ModelError(ValueError):
    """A parameter or input that the model cannot run: missing, garbled or out of range."""


def _binary_weights(lsb):
    return tuple(lsb * 2.0 ** k for k in range(6))


@dataclasses.dataclass(frozen=True)
class Params:
    """Every parameter of the model, SI units, differential where a voltage. Defaults: the
    plan's values (architecture sections 1-5) and, where a block run gave a figure, the
    typical corner's figure in docs/blocks.md and README.md (2026-12-24); marked estimates
    come from no run."""

    # ---- loop (capacitor ratios, each with the sign that the charge rule gives it) ----
    a1: float = 0.5            # int1 on u - y: Cs1/Ci1, uncrossed, +
    a2: float = 0.2            # int2 on v1: Cs2/Ci2, uncrossed, +
    b2: float = 0.1            # int2 on u through Cff (both of Cff's connections crossed), +
    c2: float = 0.1            # int2 on y through Cff, enters as -c2 d; kept apart from b2
    vref: float = 1.2          # DAC level: d = +-VREF, full scale +-VREF differential, V
    fs: float = 1.024e6        # clock frequency, Hz
    # ---- capacitors, per side, F ----
    cs1: float = 1.079e-12     # int1 sampling and DAC cap (ota1_noise cs1_ff, tt)
    ci1: float = 2.16e-12      # int1 integrating cap (8 units)
    ctrim: float = 0.387e-12   # the whole trim array, sampled beside Cs1 (ota1_noise ctrim_ff, tt)
    cp1: float = 0.75e-12      # int1 summing node's parasitic: OTA1 pair's Cgg ~0.7 pF (ip/ota1.sp) + switches, estimate
    cs2: float = 0.2e-12       # int2 sampling cap on v1
    cff: float = 0.1e-12       # int2 feedforward cap (u in P1, the DAC in P2)
    ci2: float = 1.0e-12       # int2 integrating cap
    cp2: float = 0.06e-12      # int2 summing node's parasitic: OTA2 pair 20u/1u + switches, estimate
    # ---- OTAs ----
    ota1_gain: float = 23170.0  # OTA1 DC gain, V/V (87.3 dB, ota1_ac dc_gain_db, tt)
    # OTA1's gain against its differential output (V, gain/DC gain), interpolated, the end
    # factors beyond; None = flat. ota1_swing at tt: 84.0 dB at +-1.1 V (the lower sign),
    # 63.0 dB at +1.5 V; -1.5 V mirrored from +1.5 V (not measured)
    ota1_swing: tuple | None = ((-1.5, 0.0610), (-1.1, 0.684), (0.0, 1.0), (1.1, 0.684),
                                (1.5, 0.0610))
    ota2_gain: float = 1000.0  # OTA2 DC gain, V/V: 60 dB, an assumption (no bench measures it)
    # OTA2's gain against its differential output, as ota1_swing; None = flat
    ota2_swing: tuple | None = None
    # ---- the integrators' state clamps (across Ci): largest |v| differential, V; inf = none ----
    v1_clip: float = math.inf
    v2_clip: float = math.inf
    # ---- int1's settling in P2 ----
    int1_tau: float = 23e-9    # linear settling time constant, s (architecture section 5)
    int1_slew: float = 15e6    # slew rate at the output, differential, V/s: I_tail/2 = 13.75 uA a side into ~1.85 pF, estimate
    int1_t: float = 450e-9     # time from P2D's rise to P2's fall, s (architecture section 5)
    int1_jump: float = 0.58    # wrong-way jump at P2D, fraction of the step: Ci1 and a 0.75 pF load divide Cs1's step, estimate
    # ---- int2's settling in P1 (ideal by default) ----
    int2_tau: float = 0.0      # s
    int2_slew: float = math.inf  # V/s
    int2_t: float = 450e-9     # s
    int2_jump: float = 0.0     # fraction of the step
    # ---- noise and offsets ----
    temp: float = 300.15       # temperature for kT/C, K (27 C)
    ota1_sw: float = 2.465e-16  # OTA1 white input noise density, V^2/Hz (15.7 nV/rtHz: ota1_noise vth_nv, tt)
    ota1_kf: float = 3.44e-12  # OTA1 flicker, S = kf/f, V^2: 4.33 uV over 10 Hz-2 kHz (vn_ota_uv, tt) less the white part
    ota1_nbw: float = 18.14e6  # noise bandwidth of OTA1's sampled white noise, Hz: (pi/2) x 11.55 MHz (int1_ac ugf_p2_mhz, tt)
    ota1_vos: float = 0.0      # OTA1 input offset, V (sigma 1.0 mV under mismatch at the input, ota1_offset)
    # ---- trim array ----
    trim_w: tuple = _binary_weights(0.808e-3)  # bit weights, input-referred V (LSB 0.803-0.812 mV extracted, tt)
    trim_pol: int = 1          # +1: a higher code adds a more positive offset (code 32: +0.40 mV)
    # ---- comparator, at v2 ----
    comp_vos: float = 0.0      # offset: mean of its two thresholds, V
    comp_hyst: float = 0.0     # threshold after a 0 less that after a 1, V (> 0 leans to the last decision)

    def check(self):
        """Raise ModelError on any parameter that the model cannot run."""
        def finite(name):
            v = getattr(self, name)
            if not _is_real(v) or not math.isfinite(v):
                raise ModelError(f"{name} = {v!r}: a finite number is needed")
            return v

        for name in ("a1", "a2", "b2", "c2", "ota1_vos", "comp_vos", "comp_hyst"):
            finite(name)
        if self.a1 == 0:
            raise ModelError("a1 = 0: int1 would not integrate")
        for name in ("vref", "fs", "cs1", "ci1", "cs2", "ci2", "int1_t", "int2_t",
                     "ota1_nbw"):
            if not finite(name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must be positive")
        for name in ("ctrim", "cp1", "cff", "cp2", "int1_tau", "int2_tau", "int1_jump",
                     "int2_jump", "temp", "ota1_sw", "ota1_kf"):
            if not finite(name) >= 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must not be negative")
        for name in ("ota1_gain", "ota2_gain", "int1_slew", "int2_slew"):
            v = getattr(self, name)
            if not _is_real(v) or math.isnan(v) or not v > 0:
                raise ModelError(f"{name} = {v!r} must be positive (inf: ideal)")
        for name in ("ota1_swing", "ota2_swing"):
            tab = getattr(self, name)
            if tab is None:
                continue
            try:
                t = np.asarray(tab, dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"{name} must be pairs (swing V, gain factor)") from None
            if t.ndim != 2 or t.shape[1] != 2 or t.shape[0] < 1:
                raise ModelError(f"{name} must be pairs (swing V, gain factor)")
            if not np.all(np.isfinite(t)) or np.any(t[:, 1] <= 0):
                raise ModelError(f"{name}: finite swings and positive gain factors")
            if np.any(np.diff(t[:, 0]) <= 0):
                raise ModelError(f"{name}: swings must rise strictly")
        for name in ("v1_clip", "v2_clip"):
            v = getattr(self, name)
            if not _is_real(v) or math.isnan(v) or not v > 0:
                raise ModelError(f"{name} = {v!r} must be positive (inf: no clamp)")
        w = np.asarray(self.trim_w, dtype=float) if _is_seq(self.trim_w) else None
        if w is None or w.shape != (6,) or not np.all(np.isfinite(w)):
            raise ModelError("trim_w must be six finite bit weights (V)")
        if isinstance(self.trim_pol, (bool, np.bool_)) or self.trim_pol not in (1, -1):
            raise ModelError(f"trim_pol = {self.trim_pol!r} must be +1 or -1")


def _is_real(x):
    return isinstance(x, numbers.Real) and not isinstance(x, (bool, np.bool_))


def _is_seq(x):
    return isinstance(x, (tuple, list, np.ndarray))


def ideal_params():
    """The ideal loop of model/ideal_loop.py: exact coefficients, infinite gains, no
    settling error, no noise (0 K, no OTA noise), no offsets, no trim array."""
    return Params(cp1=0.0, cp2=0.0, ctrim=0.0, ota1_gain=math.inf, ota1_swing=None,
                  ota2_gain=math.inf, int1_tau=0.0, int1_slew=math.inf, int1_jump=0.0,
                  int2_tau=0.0, int2_slew=math.inf, int2_jump=0.0, temp=0.0, ota1_sw=0.0,
                  ota1_kf=0.0, ota1_vos=0.0, trim_w=(0.0,) * 6, trim_pol=1, comp_vos=0.0,
                  comp_hyst=0.0)


def trim_offset(p, code):
    """Input-referred offset (V) that trim code(s) 0..63 add: pol x sum_k w_k (b_k - 1/2)."""
    c = np.asarray(code)
    bits = (c[..., None] >> np.arange(6)) & 1
    return p.trim_pol * ((bits - 0.5) @ np.asarray(p.trim_w, dtype=float))


def gain_table(gain, swing, vref):
    """F(vo) = integral_0^vo dv / A(v) on a uniform grid over +-4 VREF: (v0, dv, F, 1/A).

    A(v) = gain x the swing table's factor, interpolated linearly between its points and
    held at its end values beyond them (None: flat); gain = inf gives F = 0."""
    v = np.linspace(-4.0 * vref, 4.0 * vref, GAIN_GRID_POINTS)
    if math.isinf(gain):
        inv = np.zeros_like(v)
    elif swing is None:
        inv = np.full_like(v, 1.0 / gain)
    else:
        t = np.asarray(swing, dtype=float)
        inv = 1.0 / (gain * np.interp(v, t[:, 0], t[:, 1]))
    dv = v[1] - v[0]
    f = np.concatenate(([0.0], np.cumsum(0.5 * (inv[1:] + inv[:-1]) * dv)))
    f -= f[GAIN_GRID_POINTS // 2]
    return float(v[0]), float(dv), f, inv


def flicker_noise(n, kf, fs, rng):
    """n samples (one a cycle) of a noise of one-sided density kf/f (V^2/Hz), by spectral
    shaping: complex Gaussian bins of variance L fs kf/(4 f) (the Nyquist bin real, L fs kf/
    (2 f)), DC bin zero, over a record of L = the next power of 2 >= max(n, 2^17), inverse
    FFT, the first n samples. Its periodogram then has the expected value kf/f from fs/L up
    to fs/2 (below fs/L, 7.8 Hz or less, nothing)."""
    if int(n) != n or n < 1:
        raise ModelError("flicker_noise needs n >= 1 samples")
    if not (math.isfinite(kf) and kf >= 0 and math.isfinite(fs) and fs > 0):
        raise ModelError("flicker_noise needs kf >= 0 and fs > 0")
    n = int(n)
    big = max(FLICKER_MIN_LEN, 1 << (n - 1).bit_length())
    k = np.arange(1, big // 2 + 1)
    s = kf / (k * fs / big)
    re = rng.standard_normal(k.size)
    im = rng.standard_normal(k.size)
    spec = np.zeros(big // 2 + 1, dtype=complex)
    spec[1:] = np.sqrt(big * fs * s / 4.0) * (re + 1j * im)
    spec[-1] = np.sqrt(big * fs * s[-1] / 2.0) * re[-1]
    return np.fft.irfft(spec, n=big)[:n]


@njit
def _f_of(v, v0, dv, f, inv):
    """F(v) from the table (linear between points, slope 1/A beyond the ends)."""
    x = (v - v0) / dv
    m = f.size
    if x <= 0.0:
        return f[0] + (v - v0) * inv[0]
    i = int(x)
    if i >= m - 1:
        return f[m - 1] + (v - (v0 + (m - 1) * dv)) * inv[m - 1]
    t = x - i
    return f[i] + t * (f[i + 1] - f[i])


@njit
def _solve(rhs, r, v0, dv, f, inv):
    """vo with vo + r F(vo) = rhs (a contraction: r / A << 1)."""
    vo = rhs
    for _ in range(60):
        new = rhs - r * _f_of(vo, v0, dv, f, inv)
        if abs(new - vo) <= 1e-15 * (1.0 + abs(new)):
            return new
        vo = new
    return vo


@njit
def _settle_err(s, tau, slew, t):
    """Error left of a step s (V) after time t: slew at `slew` down to slew x tau from the
    end, then linear with tau."""
    a = abs(s)
    if a == 0.0:
        return 0.0
    sg = 1.0 if s > 0 else -1.0
    if tau <= 0.0:
        if a <= slew * t:
            return 0.0
        return sg * (a - slew * t)
    if a <= slew * tau:
        return s * math.exp(-t / tau)
    ts = (a - slew * tau) / slew
    if t <= ts:
        return sg * (a - slew * t)
    return sg * slew * tau * math.exp(-(t - ts) / tau)


@njit
def _loop(u, tv, n1, n2, e1, yin, replay, rst, v1_0, v2_0,
          a1, a2, b2, c2, vref,
          ci1, cp1, csum1, g1v0, g1dv, g1f, g1inv, tau1, slew1, t1, jump1,
          ci2, cp2, csum2, g2v0, g2dv, g2f, g2inv, tau2, slew2, t2, jump2,
          cvos, chyst, clip1, clip2):
    n = u.size
    bits = np.empty(n, dtype=np.int8)
    v1r = np.empty(n)
    v2r = np.empty(n)
    r1i = (ci1 + cp1) / ci1          # island of int1 over Ci1
    r1t = csum1 / ci1                  # all of int1's summing node in P2 over Ci1
    r2i = (ci2 + cp2) / ci2
    r2t = csum2 / ci2
    # the islands' charges over Ci, q/Ci = (Ci + Cp)/Ci vx - vo, from the outputs at rest
    # (OTA1's summing node at its offset less F(v1_0); OTA2 has no offset in the model)
    e0 = e1[0]
    qa = r1i * (e0 - _f_of(v1_0, g1v0, g1dv, g1f, g1inv)) - v1_0
    qb = r2i * (0.0 - _f_of(v2_0, g2v0, g2dv, g2f, g2inv)) - v2_0
    v1s = v1_0                       # v1 as int2's Cs2 sampled it at the end of P2
    v2h = v2_0                       # int2's output in its hold phase
    yprev = 1
    for k in range(n):
        # ---- P1: int2 integrates a2 v1 + b2 u - c2 d (+ kT/C of Cs2 and Cff) ----
        dprev = vref if yprev == 1 else -vref
        j2 = a2 * v1s + b2 * u[k] - c2 * dprev + n2[k]
        if rst[k]:
            # Ci2 shorted: OTA2 follows its summing node (no offset modelled): v2 = 0
            v2 = 0.0
            qb = 0.0
        else:
            vstar = _solve(j2 - qb, r2t, g2v0, g2dv, g2f, g2inv)
            vst = v2h - jump2 * (vstar - v2h)
            v2 = vstar - _settle_err(vstar - vst, tau2, slew2, t2)
            if abs(v2) > clip2:
                # the clamp across Ci2 takes the excess charge: OTA2 keeps its summing node
                # at its own input, v2 stays at the clamp's level
                v2 = clip2 if v2 > 0 else -clip2
                vx = 0.0 - _f_of(v2, g2v0, g2dv, g2f, g2inv)
            else:
                vx = (qb - j2 + v2) / r2t
            qb = r2i * vx - v2
        v2h = _solve(-qb, r2i, g2v0, g2dv, g2f, g2inv)   # its rest in P2 (OTA2 settles in P2)
        # ---- P2 rise: the comparator (or the replayed bit) ----
        if replay:
            yk = yin[k]
        else:
            thr = cvos - 0.5 * chyst if yprev == 1 else cvos + 0.5 * chyst
            yk = 1 if v2 >= thr else 0
        d = vref if yk == 1 else -vref
        # ---- int1: hold value at the end of P1, then P2 integrates a1 (u + trim - d) ----
        e = e1[k]
        j1 = a1 * (u[k] + tv[k] + n1[k] - d)
        if rst[k]:
            # Ci1 shorted: vo = vx = e - F(vo), OTA1 a follower of its offset; the island
            # keeps Cp1's share, (Ci1 + Cp1) vx - Ci1 vo = Cp1 vo
            v1 = _solve(e, 1.0, g1v0, g1dv, g1f, g1inv)
            qa = (r1i - 1.0) * v1
        else:
            vh = _solve(r1i * e - qa, r1i, g1v0, g1dv, g1f, g1inv)
            vstar = _solve(r1t * e - qa + j1, r1t, g1v0, g1dv, g1f, g1inv)
            vst = vh - jump1 * (vstar - vh)
            v1 = vstar - _settle_err(vstar - vst, tau1, slew1, t1)
            if abs(v1) > clip1:
                # the clamp across Ci1 takes the excess charge (as int2's above)
                v1 = clip1 if v1 > 0 else -clip1
                vx = e - _f_of(v1, g1v0, g1dv, g1f, g1inv)
            else:
                vx = (qa - j1 + v1) / r1t
            qa = r1i * vx - v1
        bits[k] = yk
        v1r[k] = v1
        v2r[k] = v2
        v1s = v1
        yprev = yk
    return bits, v1r, v2r


def _as_input(u):
    try:
        a = np.asarray(u, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("u must be a sequence of numbers (V)") from None
    if a.ndim != 1 or a.size < 1:
        raise ModelError("u must be a one-dimensional record of at least one cycle")
    if not np.all(np.isfinite(a)):
        raise ModelError("u holds a value that is not finite")
    return np.ascontiguousarray(a)


def _as_codes(code, n):
    c = np.asarray(code)
    if c.dtype == bool or not (np.issubdtype(c.dtype, np.integer)
                               or (np.issubdtype(c.dtype, np.floating)
                                   and np.all(np.isfinite(c)) and np.all(c == np.round(c)))):
        raise ModelError(f"trim code {code!r}: integers 0..63 are needed")
    c = c.astype(np.int64)
    if c.ndim == 0:
        c = np.full(n, int(c))
    elif c.shape != (n,):
        raise ModelError(f"a per-cycle code needs {n} values, not {c.shape}")
    if np.any((c < 0) | (c > 63)):
        raise ModelError("trim code outside 0..63")
    return c


def _as_replay(y, n):
    try:
        a = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("y must be a sequence of +-1 or 0/1") from None
    if a.shape != (n,):
        raise ModelError(f"y needs {n} values, one a cycle, not {a.shape}")
    vals = set(np.unique(a).tolist())
    if vals <= {-1.0, 1.0}:
        return (a > 0).astype(np.int8)
    if vals <= {0.0, 1.0}:
        return a.astype(np.int8)
    raise ModelError("y must hold only +-1 or only 0/1")


def noise_sources(p, n, seed, noise=True):
    """The per-cycle noise of one run: (n1 at int1's input, n2 at v2, e1 at OTA1's input with
    its offset), V. All from np.random.default_rng(seed), drawn in a fixed order whatever the
    parameters (so one seed gives the same draws scaled by any parameters)."""
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ModelError(f"seed {seed!r}: a non-negative integer is needed")
    if not noise:
        z = np.zeros(n)
        return z, z.copy(), np.full(n, float(p.ota1_vos))
    rng = np.random.default_rng(int(seed))
    kt = K_B * p.temp
    s1 = math.sqrt(4.0 * kt * (p.cs1 + p.ctrim)) / p.cs1
    s2 = math.sqrt(4.0 * kt * (p.cs2 + p.cff)) / p.ci2
    n1 = s1 * rng.standard_normal(n)
    n2 = s2 * rng.standard_normal(n)
    white = math.sqrt(p.ota1_sw * p.ota1_nbw) * rng.standard_normal(n)
    fl = flicker_noise(n, p.ota1_kf, p.fs, rng)
    return n1, n2, p.ota1_vos + white + fl


def run(p, u, code, seed, y=None, v1_0=0.0, v2_0=0.0, noise=True, rst=None):
    """Run the model over the per-cycle differential input u (V), from v1_0 and v2_0 (V) and
    a last decision of 1.

    code: the trim code, an int 0..63 or one per cycle. seed: seeds every noise source
    (numpy Generator; the same seed gives the same result). y: a +-1 or 0/1 sequence to
    replay instead of deciding (a transistor run's bitstream); v1 is then the model's first
    integrator driven by it. noise=False turns off kT/C and OTA1's noise (the offsets stay).
    rst: per-cycle 0/1 (RSTI): in a cycle with 1, Ci1 and Ci2 are shorted (int2 through its
    P1, int1 through its P2): v2 = 0, v1 = OTA1's offset and noise; the comparator still
    decides (on 0), and the noise runs on unbroken.

    Returns (bits int8 0/1, v1, v2): bits[k] the decision of cycle k (1: d = +VREF), v1[k]
    int1's output (differential, V) at the end of the P2 that used bit k, v2[k] the level
    that bit k was decided on. Raises ModelError on a bad parameter or input."""
    if not isinstance(p, Params):
        raise ModelError("p must be a Params")
    p.check()
    ua = _as_input(u)
    n = ua.size
    tv = trim_offset(p, _as_codes(code, n)).astype(float)
    if y is None:
        yin, replay = np.zeros(n, dtype=np.int8), False
    else:
        yin, replay = _as_replay(y, n), True
    for name, v in (("v1_0", v1_0), ("v2_0", v2_0)):
        if not _is_real(v) or not math.isfinite(v):
            raise ModelError(f"{name} = {v!r}: a finite number is needed")
    if rst is None:
        rsta = np.zeros(n, dtype=np.bool_)
    else:
        r = np.asarray(rst)
        if r.shape != (n,) or not np.all((r == 0) | (r == 1)):
            raise ModelError(f"rst needs {n} values of 0 or 1, one a cycle")
        rsta = r.astype(np.bool_)
    n1, n2, e1 = noise_sources(p, n, seed, noise)
    g1 = gain_table(p.ota1_gain, p.ota1_swing, p.vref)
    g2 = gain_table(p.ota2_gain, p.ota2_swing, p.vref)
    csum1 = p.cs1 + p.ctrim + p.ci1 + p.cp1
    csum2 = p.cs2 + p.cff + p.ci2 + p.cp2
    return _loop(ua, tv, n1, n2, e1, yin, replay, rsta, float(v1_0), float(v2_0),
                 float(p.a1), float(p.a2), float(p.b2), float(p.c2), float(p.vref),
                 float(p.ci1), float(p.cp1), float(csum1), *g1, float(p.int1_tau),
                 float(p.int1_slew), float(p.int1_t), float(p.int1_jump),
                 float(p.ci2), float(p.cp2), float(csum2), *g2, float(p.int2_tau),
                 float(p.int2_slew), float(p.int2_t), float(p.int2_jump),
                 float(p.comp_vos), float(p.comp_hyst), float(p.v1_clip), float(p.v2_clip))


def main():
    import time
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from meas import incremental_estimate
    p = Params()
    for f in dataclasses.fields(p):
        print(f"{f.name} = {getattr(p, f.name)}")
    n = 1 << 16
    run(p, np.zeros(16), 32, 1)                      # compile
    t0 = time.process_time()
    b, v1, v2 = run(p, np.full(n, 0.3), 32, 1)
    cpu = time.process_time() - t0
    est = incremental_estimate(b, v1, p.a1, p.vref, 0, n - 1)
    print(f"cpu_s_65536_cycles = {cpu:.3f}")
    print(f"estimate_0v3_mv = {est * 1e3:.4f}")
    print(f"v1_mean_mv = {v1.mean() * 1e3:.3f}")
    print(f"v1_peak_mv = {np.abs(v1).max() * 1e3:.1f}")
    print(f"v2_peak_mv = {np.abs(v2).max() * 1e3:.1f}")


if __name__ == "__main__":
    main()
