"""Short tests of the trim and comparator figures read under mismatch: known answers, both
orders, swapped signs, bad inputs."""

import os
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError, trim_from_pairs, trim_offsets_from_ac, trim_steps
from meas.comparator import read_trials, threshold, offset_hysteresis

VREF = 1.2
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


# ---- trim: two cycles a code (benches/trim.sp) ----

def pair_record(u, a1=0.5, off=3e-3, first_y=1.0, kick=0.0):
    """v1's moves over each code's two cycles (first: Y = first_y, second: the other);
    u[k] the offset of code k (V); kick adds to each first cycle after a code change (the
    code lines' edges), alternating in sign."""
    f, s = [], []
    for k in range(64):
        f.append(a1 * (u[k] + off - first_y * VREF) + (kick * (-1) ** k if k else 0.0))
        s.append(a1 * (u[k] + off + first_y * VREF))
    return np.array(f), np.array(s)


def test_trim_from_pairs_known_uneven_steps():
    steps = np.full(63, 0.8e-3)
    steps[31] = 0.70e-3          # the mid-code step
    steps[4] = 0.86e-3
    steps[40] = 0.75e-3
    u = np.concatenate([[0.0], np.cumsum(steps)]) - 25e-3
    got, a1 = trim_from_pairs(*pair_record(u, a1=0.5, kick=20e-6), VREF)
    assert a1 == pytest.approx(0.5, rel=1e-9)
    assert got - 3e-3 == pytest.approx(u, abs=1e-9)       # the kicks stay out
    _, smin, smax, mono = trim_steps(got)
    assert smin == pytest.approx(0.70e-3) and smax == pytest.approx(0.86e-3) and mono == 1


def test_trim_from_pairs_gain_not_assumed():
    u = (np.arange(64) - 31.5) * 0.8e-3
    for a1 in (0.25, 1.0):             # a factor of 2 either way comes out as it is
        got, a1_got = trim_from_pairs(*pair_record(u, a1=a1), VREF)
        assert a1_got == pytest.approx(a1, rel=1e-9)
        assert np.diff(got) == pytest.approx(np.full(63, 0.8e-3), rel=1e-6)


def test_trim_from_pairs_swapped_refused():
    u = (np.arange(64) - 31.5) * 0.8e-3
    f, s = pair_record(u)
    with pytest.raises(MeasError):     # the DAC the other way round: a1 negative
        trim_from_pairs(*pair_record(u, first_y=-1.0), VREF)
    with pytest.raises(MeasError):     # cycles read one out of step
        trim_from_pairs(np.roll(f, 1), s, VREF)


def test_trim_from_pairs_bad_input():
    u = (np.arange(64) - 31.5) * 0.8e-3
    f, s = pair_record(u)
    with pytest.raises(MeasError):
        trim_from_pairs(f[:-1], s[:-1], VREF)      # one code short
    bad = s.copy()
    bad[30] = np.nan
    with pytest.raises(MeasError):
        trim_from_pairs(f, bad, VREF)
    with pytest.raises(MeasError):
        trim_from_pairs(f, s, 0.0)


# ---- trim: AC runs and taps (benches/trim_weights.sp) ----

CU, CS1 = 6.14e-15, 1080e-15
TH, TL, VCM = 0.6 + 1.2 / 34, 0.6 - 1.2 / 34, 0.6
F = 1e6


def ac_runs(cpp, cnn, cpn=None, cnp=None, static=(0, 0, 0, 0, 0, 0), cs1=(CS1, CS1, 0, 0),
            leak=0.02, sign=1.0, dead_bit=None):
    """The trim_weights bench's runs for a known array. cpp[k]: P bit k's bottom plate to the
    P summing side, cnn[k] N to N, cpn[k] P bottom to N side, cnp[k] N bottom to P side;
    static = (TH, TL, VREF wires to P side, then to N side); cs1 = (Cs1P, Cs1N, x: N bottom to
    P side, y: P bottom to N side). leak: the quiet tap's share of the excited one's voltage.
    dead_bit: a bit whose code line does not take."""
    z6 = [0.0] * 6
    cpn = z6 if cpn is None else cpn
    cnp = z6 if cnp is None else cnp
    w = 2 * np.pi * F
    vx = -0.977 + 0.017j                      # the excited pin
    vq = leak * (1 + 0.04j)                   # the other tap

    def run(code, exc, mode):
        vh, vl, vr = {"h": (vx, vq, 1e-7), "l": (vq, vx, 1e-7), "r": (1e-4, 1e-4, vx)}[exc]
        ip = sign * (static[0] * vh + static[1] * vl + static[2] * vr)
        i_n = sign * (static[3] * vh + static[4] * vl + static[5] * vr)
        if mode in ("a", "b", "c"):           # bottom plates on the taps by the code
            for k in range(6):
                t = (code >> k) & 1 if k != dead_bit else 0
                vp_, vn_ = (vl, vh) if t else (vh, vl)
                ip += sign * (cpp[k] * vp_ + cnp[k] * vn_)
                i_n += sign * (cnn[k] * vn_ + cpn[k] * vp_)
        bp = vr if mode == "a" else 0.0       # Cs1's bottom plates: A puts P on VREF, B the N
        bn = vr if mode in ("b", "c") else 0.0
        ip += sign * (cs1[0] * bp + cs1[2] * bn)
        i_n += sign * (cs1[1] * bn + cs1[3] * bp)
        return (1j * w * ip, 1j * w * i_n, vh, vl, vr)

    r = {"a": run(0, "r", "a"), "b": run(0, "r", "b"),
         "sl": run(0, "l", "s"), "sh": run(0, "h", "s"), "sr": run(0, "r", "s"),
         "lz": run(0, "l", "c"), "hz": run(0, "h", "c")}
    for k in range(6):
        r[f"l{k}"] = run(1 << k, "l", "c")
        r[f"h{k}"] = run(1 << k, "h", "c")
    return r


def charge_model(cpp, cnn, cpn, cnp, cs1):
    u = []
    for c in range(64):
        qp = qn = 0.0
        for k in range(6):
            t = (c >> k) & 1
            tp, tn = (TL, TH) if t else (TH, TL)
            qp += cpp[k] * (VCM - tp) + cnp[k] * (VCM - tn)
            qn += cnn[k] * (VCM - tn) + cpn[k] * (VCM - tp)
        u.append(qp - qn)
    return np.array(u) / (0.5 * (cs1[0] + cs1[1] - cs1[2] - cs1[3]))


def test_trim_offsets_from_ac_ideal_array():
    c = [CU * 2 ** k for k in range(6)]
    u, cs1, total = trim_offsets_from_ac(ac_runs(c, c, leak=0.0), F, TH, TL, VCM)
    lsb = 2 * CU * (TH - TL) / CS1
    assert lsb == pytest.approx(0.8022e-3, rel=1e-3)
    assert u == pytest.approx((np.arange(64) - 31.5) * lsb, abs=1e-9)
    assert cs1 == pytest.approx(CS1, rel=1e-9) and total == pytest.approx(126 * CU, rel=1e-9)


def test_trim_offsets_from_ac_layout_couplings():
    # cross couplings move charge and count; the wires' static couplings do not; the quiet
    # tap's leak is solved out
    rng = np.random.default_rng(3)
    cpp = [CU * 2 ** k * (1 + 0.01 * rng.standard_normal()) + 0.3e-15 * 2 ** k for k in range(6)]
    cnn = [CU * 2 ** k * (1 + 0.01 * rng.standard_normal()) + 0.25e-15 * 2 ** k for k in range(6)]
    cpn = [0, 0, 0, 0, 0.98e-15, 0.4e-15]
    cnp = [0, 0, 0, 0, 0.87e-15, 1.3e-15]
    cs1 = (1082e-15, 1079e-15, 2e-15, 1e-15)
    runs = ac_runs(cpp, cnn, cpn, cnp, static=(8.5e-15, 0.07e-15, 3e-15, 0.07e-15, 8.6e-15, 2e-15),
                   cs1=cs1)
    u, _, _ = trim_offsets_from_ac(runs, F, TH, TL, VCM)
    assert u == pytest.approx(charge_model(cpp, cnn, cpn, cnp, cs1), abs=1e-9)
    # without the static pair taken off the base would move: it is not in u
    assert abs(0.5 * (u[31] + u[32])) < 0.2e-3


def test_trim_offsets_from_ac_mid_step_both_sides():
    # bit 5 one unit large on either side: the 31 -> 32 step grows by half a unit's share
    c = [CU * 2 ** k for k in range(6)]
    big = list(c)
    big[5] += CU
    lsb = 2 * CU * (TH - TL) / CS1
    for a, b in ((big, c), (c, big)):
        u, _, _ = trim_offsets_from_ac(ac_runs(a, b), F, TH, TL, VCM)
        _, smin, smax, mono = trim_steps(u)
        assert smin == pytest.approx(lsb, rel=1e-6)
        assert smax == pytest.approx(1.5 * lsb, rel=1e-6)
        assert mono == 1


def test_trim_offsets_from_ac_refuses_bad_runs():
    c = [CU * 2 ** k for k in range(6)]
    with pytest.raises(MeasError):          # currents of the wrong sign
        trim_offsets_from_ac(ac_runs(c, c, sign=-1.0), F, TH, TL, VCM)
    # a code line that does not take is a circuit fault, shown in the figures, not refused
    u, _, _ = trim_offsets_from_ac(ac_runs(c, c, dead_bit=3), F, TH, TL, VCM)
    _, smin, _, mono = trim_steps(u)
    assert mono == 0 and smin < 0
    with pytest.raises(MeasError):          # taps the wrong way round
        trim_offsets_from_ac(ac_runs(c, c), F, TL, TH, VCM)
    runs = ac_runs(c, c)
    del runs["h4"]
    with pytest.raises(MeasError):
        trim_offsets_from_ac(runs, F, TH, TL, VCM)
    runs = ac_runs(c, c)
    runs["l2"] = (np.nan, 0, 0, 0, 0)
    with pytest.raises(MeasError):
        trim_offsets_from_ac(runs, F, TH, TL, VCM)
    # half the frequency assumed: every capacitance doubles, u does not (a ratio), Cs1 does
    u1, cs1a, _ = trim_offsets_from_ac(ac_runs(c, c), F, TH, TL, VCM)
    u2, cs1b, _ = trim_offsets_from_ac(ac_runs(c, c), F / 2, TH, TL, VCM)
    assert u2 == pytest.approx(u1) and cs1b == pytest.approx(2 * cs1a)


def test_trim_weights_post_reads_its_file(tmp_path):
    c = [CU * 2 ** k for k in range(6)]
    runs = ac_runs(c, c)
    lines = [f"th = {TH}", f"tl = {TL}", f"vcm = {VCM}"]
    for name, (isn, isp, vh, vl, vr) in runs.items():
        for part, val in (("sn", isn), ("sp", isp), ("h", vh), ("l", vl), ("r", vr)):
            z = complex(val)
            lines += [f"{name}_{part}r = {z.real!r}", f"{name}_{part}i = {z.imag!r}"]
    (tmp_path / "trimw.txt").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = os.path.join(ROOT, "benches", "trim_weights_post.py")
    out = subprocess.run([sys.executable, post], env=env, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figs = dict(ln.split(" = ") for ln in out.stdout.strip().splitlines())
    assert float(figs["lsb_mv"]) == pytest.approx(0.8022, abs=1e-3)
    assert float(figs["w5_mv"]) == pytest.approx(32 * 0.8022, abs=0.05)
    assert float(figs["half_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert int(figs["monotonic"]) == 1
    # a file with a line missing, or one garbled, fails
    (tmp_path / "trimw.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert subprocess.run([sys.executable, post], env=env, capture_output=True).returncode != 0
    (tmp_path / "trimw.txt").write_text("\n".join(lines[:-1] + ["h5_ri = x"]) + "\n")
    assert subprocess.run([sys.executable, post], env=env, capture_output=True).returncode != 0


# ---- comparator: thresholds from the bisection's trials ----

def bisect(vth, preset, n=14, lo=-0.25, hi=0.25, vhigh=3.3):
    rows = []
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        y = vhigh if mid > vth else 0.0
        rows.append((preset, mid, y))
        if y > vhigh / 2:
            hi = mid
        else:
            lo = mid
    return rows


def test_offset_hysteresis_known_and_signs():
    # threshold after Y = 0 at +5.3 mV, after Y = 1 at +4.9 mV: offset 5.1 mV, the
    # comparator leans to its last decision by 0.4 mV
    rows = bisect(5.3e-3, -0.6) + bisect(4.9e-3, 0.6)
    off, hyst, vth0, vth1 = offset_hysteresis(rows, 3.3, 40e-6)
    assert off == pytest.approx(5.1e-3, abs=20e-6)
    assert hyst == pytest.approx(0.4e-3, abs=40e-6)
    assert vth0 == pytest.approx(5.3e-3, abs=20e-6) and vth1 == pytest.approx(4.9e-3, abs=20e-6)
    # the other way round: negative hysteresis, the presets' rows in the other order
    off2, hyst2, _, _ = offset_hysteresis(bisect(-7.0e-3, 0.6) + bisect(-7.6e-3, -0.6), 3.3, 40e-6)
    assert off2 == pytest.approx(-7.3e-3, abs=20e-6)
    assert hyst2 == pytest.approx(-0.6e-3, abs=40e-6)


def test_threshold_refuses_disagreeing_and_outside():
    rows = bisect(2e-3, -0.6)
    vt = np.array([r[1] for r in rows])
    y = np.array([r[2] for r in rows])
    assert threshold(vt, y, 3.3, 40e-6) == pytest.approx(2e-3, abs=20e-6)
    y2 = y.copy()
    y2[np.argmax(vt)] = 0.0              # a 0 above a 1: decisions disagree
    with pytest.raises(MeasError):
        threshold(vt, y2, 3.3, 40e-6)
    with pytest.raises(MeasError):        # every trial high: threshold below the range
        threshold(vt, np.full(vt.size, 3.3), 3.3, 40e-6)
    with pytest.raises(MeasError):        # a level in the middle: no decision
        threshold(vt, np.where(y > 0, 1.6, 0.0), 3.3, 40e-6)
    with pytest.raises(MeasError):        # too few halvings for the resolution asked
        threshold(vt[:5], y[:5], 3.3, 40e-6)


def test_offset_hysteresis_needs_both_presets():
    with pytest.raises(MeasError):
        offset_hysteresis(bisect(1e-3, -0.6), 3.3, 40e-6)
    with pytest.raises(MeasError):
        offset_hysteresis([(0.0, 0.0, 3.3)] + bisect(1e-3, 0.6), 3.3, 40e-6)


def test_read_trials_garbled(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("-0.6 0.001 3.3\n0.6 -0.001 2.7e-10\n")
    assert read_trials(p).shape == (2, 3)
    p.write_text("-0.6 0.001\n")
    with pytest.raises(MeasError):
        read_trials(p)
    p.write_text("-0.6 0.001 nan\n")
    with pytest.raises(MeasError):
        read_trials(p)
    with pytest.raises(MeasError):
        read_trials(tmp_path / "missing.txt")


# ---- the post scripts, on files of known answers ----

def run_post(name, tmp_path, **env_extra):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **env_extra)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", name)], env=env,
                          capture_output=True, text=True)


def test_comp_post_known_and_garbled(tmp_path):
    rows = bisect(4.2e-3, -0.6, n=13, lo=-0.128, hi=0.128)
    lo, hi = 4.2e-3 - 0.1e-3 - 5e-4, 4.2e-3 - 0.1e-3 + 5e-4     # vth1 = 4.1 mV
    rows += [(0.6, lo, 0.0), (0.6, hi, 3.3)] + bisect(4.1e-3, 0.6, n=5, lo=lo, hi=hi)
    (tmp_path / "comp_trials.txt").write_text("".join(f"{a} {b!r} {c}\n" for a, b, c in rows))
    out = run_post("comp_post.py", tmp_path, SIGNOFF_VDD="3.3")
    assert out.returncode == 0, out.stderr
    figs = dict(ln.split(" = ") for ln in out.stdout.strip().splitlines())
    assert float(figs["offset_mv"]) == pytest.approx(4.15, abs=0.03)
    assert float(figs["hyst_mv"]) == pytest.approx(0.1, abs=0.04)
    (tmp_path / "comp_trials.txt").write_text("".join(f"{a} {b!r} {c}\n" for a, b, c in rows[:-3]))
    assert run_post("comp_post.py", tmp_path, SIGNOFF_VDD="3.3").returncode != 0   # too few
    assert run_post("comp_post.py", tmp_path).returncode != 0                      # no VDD


def write_trim_record(path, u, a1=0.5, off=2e-3, ncyc=150, first=22):
    """A wrdata file of the trim bench: CLK and v1p/v1n sampled every 50 ns; v1 moves by a
    step at 0.7 of each cycle (in P2), code k in cycles first + 2k, first + 2k + 1."""
    tck = 976.5625e-9
    t = np.append(np.arange(0, (ncyc + 0.2) * tck, 50e-9), (ncyc + 0.2) * tck)
    clk = np.where((t / tck) % 1 >= 0.5, 1.2, 0.0)
    move = np.zeros(ncyc)
    for j in range(1, ncyc):
        k = (j - first) // 2
        code = min(max(k, 0), 63)
        y = 1.0 if j % 2 == 0 else -1.0
        move[j] = a1 * (u[code] + off - y * VREF)
    v = np.array([move[:min(int(x / tck - 0.7) + 1, ncyc)].sum() if x >= 0.7 * tck else 0.0
                  for x in t])
    lines = [f"{a:.9e} {c:.3f} {a:.9e} {1.2 + b / 2:.12e} {a:.9e} {1.2 - b / 2:.12e}"
             for a, b, c in zip(t, v, clk)]
    path.write_text("\n".join(lines) + "\n")


def test_trim_post_known_steps(tmp_path):
    steps = np.full(63, 0.8e-3)
    steps[15] = 0.72e-3
    steps[47] = 0.88e-3
    u = np.concatenate([[0.0], np.cumsum(steps)]) - 25e-3
    write_trim_record(tmp_path / "trim.txt", u)
    out = run_post("trim_post.py", tmp_path, SIGNOFF_DVDD="1.2")
    assert out.returncode == 0, out.stderr
    figs = dict(ln.split(" = ") for ln in out.stdout.strip().splitlines())
    assert float(figs["step_min_mv"]) == pytest.approx(0.72, abs=1e-3)
    assert float(figs["step_max_mv"]) == pytest.approx(0.88, abs=1e-3)
    assert float(figs["a1"]) == pytest.approx(0.5, abs=1e-4)
    assert int(figs["monotonic"]) == 1 and int(figs["polarity"]) == 1
    write_trim_record(tmp_path / "trim.txt", u, ncyc=120)                   # record too short
    assert run_post("trim_post.py", tmp_path, SIGNOFF_DVDD="1.2").returncode != 0
    write_trim_record(tmp_path / "trim.txt", u, ncyc=149)     # all 64 codes, but cut short
    out = run_post("trim_post.py", tmp_path, SIGNOFF_DVDD="1.2")
    assert out.returncode != 0 and "cut short" in out.stderr
