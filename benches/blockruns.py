"""Block runs inside the model's command benches (model_replay, sndr, cal).

A command bench runs once for each corner and mismatch sample; signoff gives it
$SIGNOFF_HEADER (the corner's models, temperature, supplies and seed) and $SIGNOFF_NETLIST
(the cells listed in the bench's `cell`, extracted where drawn). Each block run here is one of
the project's own block decks (benches/*.sp, the same decks that CI's block rows run), made
into a deck of this run: the header and netlist included, the project's own includes
(ip/*.sp, benches/*.inc) written in, the deck's title line kept. It runs in a folder of its
own under $SIGNOFF_DIR, and its figures are the 'name = number' lines that the deck (and its
post script, if any) printed. Nothing is cached or shared between benches: every bench runs
the blocks it reads, at its own corner and seed.

A block run fails (BlockRunError) when ngspice exits non-zero, prints an error or a stop
('timestep too small', a failed operating point), when the post script fails, or when a
figure that the caller needs is missing or not a finite number.
"""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# what in ngspice's output voids a run (kit-notes, "Why ngspice stops": a stop is a failed run)
# (a warning of a singular matrix or of no convergence while ngspice steps gmin or sources to
# its operating point is not one: the run goes on, as in signoff's own runs of these decks)
FATAL = re.compile(r"(?i)(timestep too small|^\s*error\b|\berror:|simulation\(s\) aborted|"
                   r"doAnalyses|cannot open|could not find|unknown subckt|measure .* failed)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BlockRunError(Exception):
    """A block run that did not give its figures."""


def _env(name, env):
    value = env.get(name, "")
    if not value:
        raise BlockRunError(f"{name} is not set: a command bench runs under signoff")
    return value


def inline(path, seen=()):
    """The text of a project deck or include file with its project includes written in.

    Includes that name a project file (a relative path from the project's root) are
    inlined, recursively; any other include stays as it is."""
    full = os.path.join(ROOT, path)
    if path in seen:
        raise BlockRunError(f"include loop at {path}")
    try:
        with open(full) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise BlockRunError(f"cannot read {path}: {exc}") from exc
    out = []
    for line in lines:
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1)) and not m.group(1).startswith("$"):
            out.append(f"* ---- {m.group(1)}")
            out.extend(inline(m.group(1), seen + (path,)).splitlines())
            out.append(f"* ---- end of {m.group(1)}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def make_deck(deck, env, params=None, levels=()):
    """The deck of a block run: title, header, netlist, the levels (project netlists of cells
    built from the netlist's cells, e.g. ip/int1.sp, written in), the deck's body, parameter
    overrides (as .param lines after the body's, which ngspice takes last)."""
    text = inline(deck)
    title, _, body = text.partition("\n")
    head = [title,
            f".include {_env('SIGNOFF_HEADER', env)}",
            f".include {_env('SIGNOFF_NETLIST', env)}"]
    for level in levels:
        head.extend(inline(level).splitlines())
    tail = []
    for name, value in (params or {}).items():
        tail.append(f".param {name}={value}")
    body_lines = body.splitlines()
    # parameter overrides go before .end (and before .control, so that they are read)
    if tail:
        for i, line in enumerate(body_lines):
            if line.strip().lower() in (".control", ".end"):
                body_lines[i:i] = tail
                break
        else:
            body_lines.extend(tail)
    return "\n".join(head + body_lines) + "\n"


def parse_figures(text):
    """The 'name = number' lines of a run's output, as floats (the last of each name).

    A line 'name = word' whose word is not a number is skipped (ngspice's own listings);
    a figure that is nan or inf is kept as it is, and rejected by need()."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return figs


def need(figs, names, what):
    """The named figures as floats; a missing or non-finite one raises."""
    out = []
    for name in names:
        if name not in figs:
            raise BlockRunError(f"{what}: figure {name} missing")
        if not math.isfinite(figs[name]):
            raise BlockRunError(f"{what}: figure {name} = {figs[name]}")
        out.append(figs[name])
    return out


def check_log(text, what):
    """Raise on any line of ngspice's output that voids a run."""
    for line in text.splitlines():
        if FATAL.search(line):
            raise BlockRunError(f"{what}: {line.strip()}")


def run_deck(deck, name, post=None, params=None, env=None, levels=()):
    """Run one block deck (a project path) in $SIGNOFF_DIR/blocks/NAME; its figures, with
    those of its post script (a project path and its arguments, as in the configuration),
    as a dict."""
    env = dict(os.environ if env is None else env)
    folder = os.path.join(_env("SIGNOFF_DIR", env), "blocks", name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    # the run folder holds its cells as a signoff run's does (a post script may read them)
    shutil.copyfile(_env("SIGNOFF_NETLIST", env), os.path.join(folder, "cells.spice"))
    with open(path, "w") as fh:
        fh.write(make_deck(deck, env, params, levels))
    proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                          text=True, check=False)
    out = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(out)
    if proc.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited {proc.returncode} (see {folder}/run.log)")
    check_log(out, name)
    figs = parse_figures(proc.stdout)
    if post:
        penv = dict(env, SIGNOFF_DIR=folder)
        script, *args = post.split()
        pp = subprocess.run([sys.executable, os.path.join(ROOT, script)] + args, cwd=ROOT, env=penv,
                            capture_output=True, text=True, check=False)
        with open(os.path.join(folder, "post.log"), "w") as fh:
            fh.write(pp.stdout + pp.stderr)
        if pp.returncode != 0:
            raise BlockRunError(f"{name}: {post} exited {pp.returncode}: {pp.stderr.strip()}")
        figs.update(parse_figures(pp.stdout))
    return figs


# ---- the block figures that the model reads, each from one block deck ----

def ota1_offset(env=None):
    """OTA1's input offset vos (V; OUTP - OUTN in unity feedback, the deck's sign) and
    (Cs1 + Ctrim)/Cs1 (benches/ota1_offset.sp; cells bias, ota1, trimdac)."""
    f = run_deck("benches/ota1_offset.sp", "ota1_offset", env=env)
    vos, gref = need(f, ["vos_mv", "gref"], "ota1_offset")
    return {"vos": vos * 1e-3, "gref": gref}


def trim_weights(env=None):
    """The trim array's bit weights and base, input-referred, V (benches/trim_weights.sp and
    its post script; cells refgen, trimdac, int1_sc or their extracted views)."""
    f = run_deck("benches/trim_weights.sp", "trim_weights", post="benches/trim_weights_post.py",
                 env=env)
    names = [f"w{k}_mv" for k in range(6)] + ["u0_mv", "lsb_mv", "cs1_ff"]
    vals = need(f, names, "trim_weights")
    return {"w": [v * 1e-3 for v in vals[:6]], "u0": vals[6] * 1e-3, "lsb": vals[7] * 1e-3,
            "cs1": vals[8] * 1e-15}


def comp(env=None):
    """The comparator's offset and hysteresis, V (benches/comp.sp and its post script;
    cell comp)."""
    f = run_deck("benches/comp.sp", "comp", post="benches/comp_post.py", env=env)
    off, hyst = need(f, ["offset_mv", "hyst_mv"], "comp")
    return {"offset": off * 1e-3, "hyst": hyst * 1e-3}


def ota1_ac(env=None):
    """OTA1's DC gain (dB), unity-gain frequency (Hz) with 1.43 pF a side, and its reference
    current IB1 (A) from the bias block (benches/ota1_ac.sp; cells bias, ota1, cmfb)."""
    f = run_deck("benches/ota1_ac.sp", "ota1_ac", env=env)
    gain, ugf, ib = need(f, ["dc_gain_db", "ugf_mhz", "ib_ua"], "ota1_ac")
    return {"gain_db": gain, "ugf": ugf * 1e6, "ib": ib * 1e-6}


def ota1_swing(env=None):
    """OTA1's DC gain (dB) against its differential output (V), from
    benches/ota1_swing.sp (cells bias, ota1): a table sorted by the output."""
    f = run_deck("benches/ota1_swing.sp", "ota1_swing", env=env)
    pts = [("vod0_mv", "gain0_db"), ("vod_sw550_mv", "gain_sw550_db"),
           ("vod_sw1100_mv", "gain_sw1100_db"), ("vod_sw1500_mv", "gain_sw1500_db"),
           ("vod_swm1100_mv", "gain_swm1100_db")]
    table = []
    for vname, gname in pts:
        v, g = need(f, [vname, gname], "ota1_swing")
        table.append((v * 1e-3, g))
    table.sort()
    return {"vod": [t[0] for t in table], "gain_db": [t[1] for t in table]}


def ota2_swing(env=None):
    """OTA2's DC gain (dB) against its differential output (V), from
    benches/ota2_swing.sp (cells bias, ota2): a table sorted by the output."""
    f = run_deck("benches/ota2_swing.sp", "ota2_swing", env=env)
    pts = [("vod0_mv", "gain0_db")] + [(f"vod_{s}_mv", f"gain_{s}_db") for s in (
        "sw550", "sw1100", "sw1500", "swm550", "swm1100", "swm1500")]
    table = []
    for vname, gname in pts:
        v, g = need(f, [vname, gname], "ota2_swing")
        table.append((v * 1e-3, g))
    table.sort()
    return {"vod": [t[0] for t in table], "gain_db": [t[1] for t in table]}


def clamp_load(env=None):
    """The levels (V, differential, magnitudes) where the output clamps (ip/clamp.sp) hold an
    overdriven OTA1 and OTA2, the lower of the two directions (benches/clamp_load.sp; cells
    bias, ota1, ota2, clamp)."""
    f = run_deck("benches/clamp_load.sp", "clamp_load", env=env)
    p1, n1, p2, n2 = need(f, ["vclamp1_p_mv", "vclamp1_n_mv", "vclamp2_p_mv", "vclamp2_n_mv"],
                          "clamp_load")
    return {"v1": min(abs(p1), abs(n1)) * 1e-3, "v2": min(abs(p2), abs(n2)) * 1e-3}


def ota1_noise(env=None):
    """OTA1's input noise density at its own input: white (V^2/Hz) and the flicker
    coefficient Kf (V^2, S(f) = Sw + Kf/f) from the density at 10 Hz and the thermal floor;
    an estimate from .noise (benches/ota1_noise.sp; cells bias, ota1, refgen, trimdac)."""
    f = run_deck("benches/ota1_noise.sp", "ota1_noise", post="benches/ota1_noise_post.py",
                 env=env)
    vn10, vth = need(f, ["vn10_nv", "vth_nv"], "ota1_noise")
    sw = (vth * 1e-9) ** 2
    s10 = (vn10 * 1e-9) ** 2
    if not 0 < sw <= s10:
        raise BlockRunError(f"ota1_noise: density at 10 Hz {vn10} nV, floor {vth} nV")
    return {"sw": sw, "kf": (s10 - sw) * 10.0}


def int1_coef(env=None):
    """a1 with its sign, and the output's wrong-way jump at P2D as a fraction of the
    cycle's step, from the first integrator (benches/int1_coef.sp, the deck of
    signoff/int1.toml, where int1 is one drawn cell; here int1 is ip/int1.sp joining the
    netlist's int1_sc, ota1 and cmfb, as in every whole-modulator bench)."""
    f = run_deck("benches/int1_coef.sp", "int1_coef", env=env, levels=("ip/int1.sp",))
    a1, jump = need(f, ["a1", "jump"], "int1_coef")
    return {"a1": a1, "jump": jump}


def int2_coef(env=None):
    """a2, b2 and c2 with their signs, from the second integrator (benches/int2_coef.sp and
    benches/coef_post.py)."""
    f = run_deck("benches/int2_coef.sp", "int2_coef", post="benches/coef_post.py --window 10",
                 env=env)
    a2, b2, c2 = need(f, ["a2", "b2", "c2"], "int2_coef")
    return {"a2": a2, "b2": b2, "c2": c2}
