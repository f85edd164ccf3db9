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


def pair_gain(v_cycles, first_sign, vref, signed=False):
    """a1 from one record of v1 sampled at the end of every cycle, DAC alternating.

    v_cycles[0] is v1 before the first DAC step, the DAC of step j (from v_cycles[j] to
    v_cycles[j+1]) is first_sign x (-1)^j x VREF with the integrator subtracting it:
    step_j = a1 (u_eq - s_j VREF). Returns a1 = mean(step with s=-1) - mean(step with s=+1),
    divided by 2 VREF. A gain that is not positive raises (a wrong DAC sign or record),
    unless signed is true: then it is returned with its sign (a coefficient whose sign is
    the figure, as int2's c2).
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
    if not np.isfinite(a1):
        raise MeasError("integrator gain is not finite")
    if not signed and not a1 > 0:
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


def trim_from_pairs(first, second, vref):
    """Trim offsets of all 64 codes from the trim bench's two cycles a code.

    first[k], second[k]: v1's move over code k's first cycle (Y = 1: the DAC subtracts VREF)
    and its second (Y = 0: it adds VREF), k = 0..63. Each move is a1 (u(k) + off - y VREF),
    so the second cycles differ by a1 times the codes' offsets alone; code 0's first cycle
    (no code change before it) against its second gives a1 = (second[0] - first[0]) / 2 VREF.
    Every code's pair gives that a1 too, up to what its code change disturbed: a pair more
    than 1 % off says the record is misread (MeasError).
    Returns (u, a1): u[k] = u(k) + off (V, input-referred), and a1.
    """
    f = np.asarray(first, dtype=float)
    s = np.asarray(second, dtype=float)
    if f.size != 64 or s.size != 64:
        raise MeasError(f"{f.size} and {s.size} moves, the record needs 64 codes of two cycles")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasError("moves not finite")
    if vref <= 0:
        raise MeasError("VREF must be positive")
    a1 = (s[0] - f[0]) / (2.0 * vref)
    if not a1 > 0:
        raise MeasError(f"integrator gain {a1:.4g} is not positive: DAC sign or record wrong")
    each = (s - f) / (2.0 * vref)
    if np.max(np.abs(each / a1 - 1)) > 0.01:
        raise MeasError("the codes' pairs disagree on a1 by more than 1 %: record misread")
    return s / a1 - vref, float(a1)


def tap_sums(run_l, run_h, f):
    """Capacitance on TL and on TH seen by each summing node, from one code's pair of runs.

    run_l, run_h: (i_sn, i_sp, v_h, v_l, v_r) of the TL- and TH-excited runs (complex A and
    V at frequency f): i_sn into the P side's summing-node source, i_sp the N side's, v_h
    and v_l the AC voltages at the TH and TL pins. For each side, i / (j 2 pi f) = S_L v_l +
    S_H v_h in both runs (the other tap moves a little through the string): solved by least
    squares over real and imaginary parts with S_L, S_H real.
    Returns ((S_L_P, S_H_P), (S_L_N, S_H_N)) in F.
    """
    w = 2 * np.pi * f
    out = []
    for side in (0, 1):
        a = np.array([[r[3], r[2]] for r in (run_l, run_h)], dtype=complex)
        b = np.array([r[side] / (1j * w) for r in (run_l, run_h)], dtype=complex)
        A = np.vstack([a.real, a.imag])
        B = np.concatenate([b.real, b.imag])
        x, *_ = np.linalg.lstsq(A, B, rcond=None)
        out.append((float(x[0]), float(x[1])))
    return tuple(out)


def trim_offsets_from_ac(runs, f, th, tl, vcm):
    """Each code's input-referred offset from the trim_weights bench's AC runs (one draw).

    runs maps a run's name to (i_sn, i_sp, v_h, v_l, v_r): the complex AC currents into the
    P and N summing nodes' sources and the AC voltages at int1_sc's TH, TL and VREF pins:
      'a', 'b'        Cs1's P resp. N bottom plate on VREF, VREF excited (code 0)
      'sl', 'sh', 'sr' every bottom plate on VCM, TL, TH resp. VREF excited: static couplings
      'lz', 'hz'      code 0, TL resp. TH excited; 'l<k>', 'h<k>' code 2^k
    Per side and code, S_L and S_H are the capacitance on TL and TH that switches (the
    static pair taken off); they are linear in the code bits. By int1's charge rule a side
    takes Q = VCM (S_L + S_H) - TL S_L - TH S_H each cycle, and the input referral is Cs1's
    differential coupling, (Cs1P + Cs1N - x - y) / 2, x and y the cross couplings of each
    bottom plate to the other side (runs 'a', 'b'; the trim groups' share there is taken
    off). Returns (u, cs1, total): u(c) for c = 0..63 (V), Cs1 (F), and the switched
    capacitance of both sides at code 0 (F).
    """
    need = ["a", "b", "sl", "sh", "sr", "lz", "hz"] + [f"{x}{k}" for k in range(6) for x in "lh"]
    missing = [n for n in need if n not in runs]
    if missing:
        raise MeasError(f"runs missing: {', '.join(missing)}")
    for name in need:
        r = np.asarray(runs[name], dtype=complex)
        if r.shape != (5,) or not np.all(np.isfinite(r)):
            raise MeasError(f"run {name}: five finite complex values are needed")
    if not all(np.isfinite([th, tl, vcm])) or not tl < vcm < th:
        raise MeasError(f"taps out of order or not finite: TL {tl}, VCM {vcm}, TH {th}")
    w = 2 * np.pi * f
    st = np.array(tap_sums(runs["sl"], runs["sh"], f))              # [side][L, H]
    z = np.array(tap_sums(runs["lz"], runs["hz"], f)) - st
    d = np.array([np.array(tap_sums(runs[f"l{k}"], runs[f"h{k}"], f)) - st - z
                  for k in range(6)])                                 # [k][side][L, H]
    codes = np.arange(64)
    bits = ((codes[:, None] >> np.arange(6)[None, :]) & 1).astype(float)
    s = z[None, :, :] + np.einsum("ck,ksj->csj", bits, d)              # [c][side][L, H]
    q = vcm * (s[:, :, 0] + s[:, :, 1]) - tl * s[:, :, 0] - th * s[:, :, 1]
    total = z.sum()
    if not np.all(s > -1e-15) or total <= 0:
        raise MeasError("a switched capacitance is negative: excitation, sign or code wrong")
    tot_code = s.sum(axis=(1, 2))
    if np.ptp(tot_code) > 1e-3 * total:
        raise MeasError("the switched capacitance changes with the code: a run is misread")
    # Cs1: its own bottom plate on VREF; the trim groups (code 0) sit on the quiet taps, and
    # the static couplings of the VREF wire (run 'sr') are taken off
    sr = runs["sr"]
    st_r = [((sr[i] / (1j * w) - st[i][0] * sr[3] - st[i][1] * sr[2]) / sr[4]).real for i in (0, 1)]
    qa = [runs["a"][i] / (1j * w) - (z[i][0] + st[i][0]) * runs["a"][3]
          - (z[i][1] + st[i][1]) * runs["a"][2] - st_r[i] * runs["a"][4] for i in (0, 1)]
    qb = [runs["b"][i] / (1j * w) - (z[i][0] + st[i][0]) * runs["b"][3]
          - (z[i][1] + st[i][1]) * runs["b"][2] - st_r[i] * runs["b"][4] for i in (0, 1)]
    cs1p, y = (qa[0] / runs["a"][4]).real, (qa[1] / runs["a"][4]).real
    x, cs1n = (qb[0] / runs["b"][4]).real, (qb[1] / runs["b"][4]).real
    cs1 = 0.5 * (cs1p + cs1n - x - y)
    if not (cs1p > 0 and cs1n > 0 and cs1 > 0):
        raise MeasError("Cs1 is not positive: excitation or DAC state wrong")
    u = (q[:, 0] - q[:, 1]) / cs1
    return u, float(cs1), float(total)
