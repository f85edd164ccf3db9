"""The model's parameters (model/modulator.py, Params) from block figures of one corner and
seed (benches/blockruns.py), for the command benches model_replay, sndr and cal.

from_blocks(figs, temp_c) takes a dict of the block runs that a bench made, keyed by block
(any of: int1_coef, int2_coef, ota1_offset, trim_weights, comp, ota1_ac, ota1_swing,
ota1_noise) and the corner's temperature; a parameter whose block was not run keeps the
plan's value (Params' default), and parameters_used() lists which came from where, for the
bench to print. How each figure becomes a parameter:

  a1                  int1_coef a1 (its sign too); Ci1 = Cs1/a1
  a2, b2, c2          int2_coef (signs too); Cs2 = a2 Ci2, Cff = b2 Ci2 (Ci2 1 pF, the plan's)
  cs1                 trim_weights cs1_ff (Cs1 as the input sees it)
  ctrim               (gref - 1) Cs1, gref = (Cs1 + Ctrim)/Cs1 from ota1_offset
  ota1_vos            -vos (ota1_offset; the deck's vos is OUTP - OUTN in unity feedback).
                      Why the sign: ip/int1.sp wires OTA1 as XOTA SUMP SUMN ..., so an OTA
                      whose output reads +vos in the deck holds V(SUMP) - V(SUMN) = -vos
                      when int1's output stands still; by the charge rule a summing-node
                      difference enters int1 as the bottom plates' P1 level does (the top
                      plates go from VCM to the summing node), so it adds to u with its own
                      sign: -vos x gref at the input. Derived from the netlist, not from a
                      run. The trim array's base (trim_weights' u(0) + sum w_k / 2, zero
                      for a centred array) is added here, divided by gref.
  trim_w, trim_pol    trim_weights w0..w5 (u(2^k) - u(0)): |w_k|, and the sign of u(63) - u(0)
  comp_vos, comp_hyst comp offset_mv and hyst_mv (the comparator's inputs are V2P/V2N,
                      ip/modulator.sp; both at v2)
  ota1_gain           ota1_swing gain0_db (at zero output), else ota1_ac dc_gain_db
  ota1_swing          ota1_swing's gains at its output levels over gain0 (factors)
  int1_tau, ota1_nbw  from ota1_ac's unity-gain frequency f_u with 1.43 pF a side: int1's
                      P2 crossover f_c = beta f_u, beta = Ci1/(Ci1 + Cs1 + Ctrim + Cp1);
                      tau = 1/(2 pi f_c), nbw = (pi/2) f_c. An estimate (int1's P2 load is
                      not the bench's 1.43 pF).
  ota1_sw, ota1_kf    ota1_noise (an estimate from .noise)
  temp                the corner's temperature (kT/C)
  ci1                 Cs1/|a1| whenever Cs1 comes from trim_weights (a1 from int1_coef, else
                      the plan's 1/2): the capacitor corner moves Cs1 and Ci1 together
  int1_jump           int1_coef jump (the extracted int1's wrong-way jump at P2D)
  int1_slew           TAIL_RATIO x ota1_ac ib_ua (OTA1's tail, 11 x IB1 by ip/ota1.sp's
                      mirror) over SLEW_LOAD a side: a folded cascode slews each side with
                      I_tail/2, so the differential rate is I_tail/C (architecture section 5);
                      the load is the plan's estimate
  ota2_gain, ota2_swing  ota2_swing's gain at zero output and its table against the swing
  v1_clip, v2_clip    clamp_load's levels where each integrator's output clamp holds its
                      OTA (the lower direction). The circuit's clamps sit on the outputs,
                      the model's limit the state (as a clamp across Ci would): near the
                      clamp the model is the simpler of the two
Not from a block run (Params' defaults, estimates stated there): Cp1, Cp2, Ci2, int2's
settling, and the slew's load.
"""

import dataclasses
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.modulator import Params  # noqa: E402
import blockruns  # noqa: E402
from meas import run_env  # noqa: E402


TAIL_RATIO = 11.0     # OTA1's tail XMT (66u/2u) over its reference diode XMB0 (6u/2u), ip/ota1.sp
SLEW_LOAD = 1.85e-12  # F a side that int1's output slews in P2 (Model's int1_slew note), estimate


class ParamError(ValueError):
    """A block figure that cannot become a parameter."""


def _finite(x, what):
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamError(f"{what} = {x!r}")
    return float(x)


def _swing_table(f, what):
    """(DC gain V/V, ((swing V, gain / DC gain), ...)) from a swing bench's figures: the
    point nearest zero output (within 50 mV) is the DC gain."""
    vod = [_finite(v, "swing") for v in f["vod"]]
    gdb = [_finite(g, "gain") for g in f["gain_db"]]
    k0 = min(range(len(vod)), key=lambda i: abs(vod[i]))
    if abs(vod[k0]) > 0.05:
        raise ParamError(f"{what} has no point near zero output ({vod})")
    g0 = gdb[k0]
    return 10 ** (g0 / 20), tuple((v, 10 ** ((g - g0) / 20)) for v, g in zip(vod, gdb))


def from_blocks(figs, temp_c):
    """(Params, sources): the parameters, and for each parameter set here the block it came
    from."""
    p = Params()
    kw = {"temp": _finite(temp_c, "temperature") + 273.15}
    src = {"temp": "corner"}
    cs1 = p.cs1
    if "trim_weights" in figs:
        cs1 = _finite(figs["trim_weights"]["cs1"], "cs1")
        if not cs1 > 0:
            raise ParamError(f"cs1 = {cs1}")
        kw["cs1"] = cs1
        src["cs1"] = "trim_weights"
    gref = (p.cs1 + p.ctrim) / p.cs1
    if "ota1_offset" in figs:
        gref = _finite(figs["ota1_offset"]["gref"], "gref")
        if not 1.0 <= gref < 2.0:
            raise ParamError(f"gref = {gref}: (Cs1 + Ctrim)/Cs1 out of 1..2")
        kw["ctrim"] = (gref - 1.0) * cs1
        kw["ota1_vos"] = -_finite(figs["ota1_offset"]["vos"], "vos")
        src["ctrim"] = src["ota1_vos"] = "ota1_offset"
    if "int1_coef" in figs:
        a1 = _finite(figs["int1_coef"]["a1"], "a1")
        if a1 == 0:
            raise ParamError("a1 = 0")
        kw["a1"] = a1
        kw["ci1"] = cs1 / abs(a1)
        src["a1"] = src["ci1"] = "int1_coef"
        jump = _finite(figs["int1_coef"]["jump"], "jump")
        if not 0.0 <= jump < 1.0:
            raise ParamError(f"int1's wrong-way jump {jump}: a fraction of the step, 0..1")
        kw["int1_jump"] = jump
        src["int1_jump"] = "int1_coef"
    elif "trim_weights" in figs:
        kw["ci1"] = cs1 / abs(p.a1)
        src["ci1"] = "trim_weights (Cs1 over the plan's a1)"
    if "int2_coef" in figs:
        f = figs["int2_coef"]
        for name in ("a2", "b2", "c2"):
            kw[name] = _finite(f[name], name)
            src[name] = "int2_coef"
        kw["cs2"] = abs(kw["a2"]) * p.ci2
        kw["cff"] = abs(kw["b2"]) * p.ci2
        src["cs2"] = src["cff"] = "int2_coef"
    if "trim_weights" in figs:
        f = figs["trim_weights"]
        w = [_finite(x, "trim weight") for x in f["w"]]
        if len(w) != 6:
            raise ParamError(f"{len(w)} trim weights")
        lsb = _finite(f["lsb"], "lsb")
        if lsb == 0 or any(x == 0 or (x > 0) != (lsb > 0) for x in w):
            raise ParamError(f"trim weights {w} of mixed sign or zero (lsb {lsb})")
        kw["trim_w"] = tuple(abs(x) for x in w)
        kw["trim_pol"] = 1 if lsb > 0 else -1
        base = _finite(f["u0"], "u0") + 0.5 * sum(w)
        kw["ota1_vos"] = kw.get("ota1_vos", p.ota1_vos) + base / gref
        src["trim_w"] = src["trim_pol"] = "trim_weights"
        src["ota1_vos"] = src.get("ota1_vos", "") + "+trim_weights"
    if "comp" in figs:
        kw["comp_vos"] = _finite(figs["comp"]["offset"], "comp offset")
        kw["comp_hyst"] = _finite(figs["comp"]["hyst"], "comp hysteresis")
        src["comp_vos"] = src["comp_hyst"] = "comp"
    if "ota1_swing" in figs:
        kw["ota1_gain"], kw["ota1_swing"] = _swing_table(figs["ota1_swing"], "ota1_swing")
        src["ota1_gain"] = src["ota1_swing"] = "ota1_swing"
    elif "ota1_ac" in figs:
        kw["ota1_gain"] = 10 ** (_finite(figs["ota1_ac"]["gain_db"], "gain") / 20)
        src["ota1_gain"] = "ota1_ac"
    if "ota1_ac" in figs:
        fu = _finite(figs["ota1_ac"]["ugf"], "ugf")
        if not fu > 0:
            raise ParamError(f"ugf = {fu}")
        ci1 = kw.get("ci1", p.ci1)
        ctrim = kw.get("ctrim", p.ctrim)
        beta = ci1 / (ci1 + cs1 + ctrim + p.cp1)
        fc = beta * fu
        kw["int1_tau"] = 1.0 / (2 * math.pi * fc)
        kw["ota1_nbw"] = math.pi / 2 * fc
        src["int1_tau"] = src["ota1_nbw"] = "ota1_ac (estimate)"
    if "ota1_ac" in figs and "ib" in figs["ota1_ac"]:
        ib = _finite(figs["ota1_ac"]["ib"], "ib")
        if not ib > 0:
            raise ParamError(f"IB1 = {ib}")
        kw["int1_slew"] = TAIL_RATIO * ib / SLEW_LOAD
        src["int1_slew"] = "ota1_ac ib (tail over the plan's load, estimate)"
    if "ota2_swing" in figs:
        kw["ota2_gain"], kw["ota2_swing"] = _swing_table(figs["ota2_swing"], "ota2_swing")
        src["ota2_gain"] = src["ota2_swing"] = "ota2_swing"
    if "clamp_load" in figs:
        for name, key in (("v1_clip", "v1"), ("v2_clip", "v2")):
            v = _finite(figs["clamp_load"][key], key)
            if not 0.5 < v < 3.0:
                raise ParamError(f"{name} = {v} V: a clamp level between 0.5 and 3 V")
            kw[name] = v
            src[name] = "clamp_load"
    if "ota1_noise" in figs:
        kw["ota1_sw"] = _finite(figs["ota1_noise"]["sw"], "sw")
        kw["ota1_kf"] = _finite(figs["ota1_noise"]["kf"], "kf")
        src["ota1_sw"] = src["ota1_kf"] = "ota1_noise (estimate)"
    p = dataclasses.replace(p, **kw)
    p.check()
    return p, src


def describe(p, src):
    """Lines 'param_NAME = value' for every scalar parameter of the model (SI units), for a
    bench's log, then comment lines: the tables (swing V: gain factor) and, for every
    parameter, the block run it came from or 'plan' (Params' default: the plan's value or a
    stated estimate)."""
    lines = []
    names = [f.name for f in dataclasses.fields(p)]
    for name in names:
        v = getattr(p, name)
        if isinstance(v, tuple) or v is None:
            continue
        if math.isfinite(float(v)):
            lines.append(f"param_{name} = {float(v):.6g}")
        else:
            lines.append(f"# {name}: {float(v)} (none)")
    for name in names:
        v = getattr(p, name)
        if isinstance(v, tuple) and v and isinstance(v[0], tuple):
            pts = ", ".join(f"{a:+.3f} V: {b:.4g}" for a, b in v)
            lines.append(f"# {name}: {pts}")
    lines.append("# parameters from: " + ", ".join(
        f"{name} <- {src.get(name, 'plan')}" for name in names))
    return lines


def block_params(blocks):
    """A command bench's preamble: the named block runs at this run's corner and seed
    (benches/blockruns.py, in order), the parameters from their figures (printed, with their
    sources), and the model's seed, 1 + $SIGNOFF_SEED (1 without a seed). Returns
    (Params, seed)."""
    temp = run_env("temp")
    seed = 1 + int(run_env("seed")) if os.environ.get("SIGNOFF_SEED") else 1
    figs = {name: getattr(blockruns, name)() for name in blocks}
    p, src = from_blocks(figs, temp)
    for line in describe(p, src):
        print(line)
    return p, seed
