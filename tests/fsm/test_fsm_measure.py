"""The measurement parts of fsm_bench (tests/fsm/fsm_cases.py, fsm_model.py) and the harness's
window (tests/fsm/harness_check.sv on Icarus): known answers, and garbled inputs that fail."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import fsm_cases as fc  # noqa: E402
import fsm_model  # noqa: E402


# ---- a window's bits as the harness's vector, and its count ----

def test_window_int_puts_sample_k_at_bit_k():
    b = np.zeros(fc.WINDOW, dtype=int)
    b[0] = 1
    assert fc.window_int(b) == 1
    b = np.zeros(fc.WINDOW, dtype=int)
    b[fc.WINDOW - 1] = 1
    assert fc.window_int(b) == 1 << (fc.WINDOW - 1)
    rng = np.random.default_rng(7)
    b = rng.integers(0, 2, fc.WINDOW)
    v = fc.window_int(b)
    assert all((v >> k) & 1 == b[k] for k in range(fc.WINDOW))
    assert fc.ones(b) == int(b.sum()) == bin(v).count("1")


@pytest.mark.parametrize("bad", [np.zeros(fc.WINDOW - 1), np.zeros(fc.WINDOW + 1),
                                 np.full(fc.WINDOW, 2), np.full(fc.WINDOW, 0.5),
                                 np.full(fc.WINDOW, np.nan), np.zeros((2, fc.WINDOW)), None])
def test_garbled_window_fails(bad):
    with pytest.raises(ValueError):
        fc.window_int(bad)
    with pytest.raises(ValueError):
        fc.ones(bad)


# ---- the residue: offset plus trim at the final code ----

def test_residue_known_codes():
    # offset 0, LSB 0.8 mV: codes 0, 31, 32, 63 leave -25.2, -0.4, +0.4, +25.2 mV
    for code, want in ((0, -25.2), (31, -0.4), (32, 0.4), (63, 25.2)):
        assert fc.residue_mv(0.0, 0.8e-3, 1, code) == pytest.approx(want, abs=1e-9)
        assert fc.residue_mv(0.0, 0.8e-3, -1, code) == pytest.approx(-want, abs=1e-9)
    assert fc.residue_mv(1.0e-3, 0.8e-3, 1, 31) == pytest.approx(0.6, abs=1e-9)
    assert fc.residue_mv(-1.0e-3, 0.7e-3, 1, 33) == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("args", [(0.0, 0.8e-3, 1, 64), (0.0, 0.8e-3, 1, -1),
                                  (0.0, 0.8e-3, 1, 3.5), (0.0, 0.8e-3, 1, True),
                                  (0.0, 0.0, 1, 3), (0.0, -0.8e-3, 1, 3),
                                  (0.0, math.nan, 1, 3), (math.nan, 0.8e-3, 1, 3),
                                  (0.0, 0.8e-3, 0, 3)])
def test_garbled_residue_fails(args):
    with pytest.raises((ValueError, TypeError)):
        fc.residue_mv(*args)


# ---- the reference search ----

def test_reference_keeps_a_tie():
    # ones = 2048 + (code - 40): overshoot above code 40, a tie at 40 -> the search ends on 40
    # (a tie taken as overshoot would give 39)
    assert fc.reference_code(lambda c: 2048 + (c - 40), 1) == 40
    assert fc.reference_code(lambda c: 2048 - (c - 40), -1) == 40
    assert fc.reference_code(lambda c: 2048 + (c - 40) * 2 + 1, 1) == 39


def test_reference_polarity_matters():
    # the other polarity's search on this DAC runs away to an end of the range
    assert fc.reference_code(lambda c: 2048 + (c - 40), -1) == 0
    assert fc.reference_code(lambda c: 2048 - (c - 40), 1) == 0
    assert fc.reference_code(lambda c: 2048 + (c - 20), -1) == 63
    assert fc.reference_code(lambda c: 2048 + (c - 20), 1) == 20


def test_reference_guard():
    # |d| = 256 is accepted, 258 restarts (no result)
    assert fc.reference_code(lambda c: 2048 + 128 if c == 32 else 2048, 1) == 31
    assert fc.reference_code(lambda c: 2048 + 129 if c == 32 else 2048, 1) is None
    assert fc.reference_code(lambda c: 2048 - 129 if c == 32 else 2048, 1) is None


@pytest.mark.parametrize("n1", [4097, -1, 2048.5, None, True])
def test_garbled_count_fails(n1):
    with pytest.raises(ValueError):
        fc.reference_code(lambda c: n1, 1)


def test_reference_on_the_model_finds_the_nearest_code():
    m = fsm_model.Modulator(noise=False)
    # offsets that a code cancels exactly; every other decision is 0.8 mV or more from zero
    for off_mv, want in ((0.4, 31), (10.0, 19), (-10.0, 44), (25.2, 0)):
        p = m.params(off_mv, 0.8, 1)
        code = fc.reference_code(lambda c: fc.ones(m.window(p, c, 0)), 1)
        assert code == want
        assert abs(m.residue_mv(p, code)) < 1e-9


# ---- least and greatest ----

def test_extremes_both_orders():
    v, names = [0.3, -0.5, 0.1], ["a", "b", "c"]
    assert fc.extremes(v, names) == (-0.5, "b", 0.3, "a")
    assert fc.extremes(v[::-1], names[::-1]) == (-0.5, "b", 0.3, "a")


@pytest.mark.parametrize("v,names", [([], []), ([0.1, math.nan], ["a", "b"]),
                                     ([0.1, 0.2], ["a"])])
def test_garbled_extremes_fail(v, names):
    with pytest.raises(ValueError):
        fc.extremes(v, names)


# ---- the cases ----

def test_sweep_offsets():
    for lsb in fc.LSBS_MV:
        offs = dict(fc.sweep_offsets_mv(lsb))
        steps = [v for k, v in offs.items() if k.startswith("o")]
        assert len(steps) == 801 and min(steps) == -20.0 and max(steps) == 20.0
        assert np.allclose(np.diff(sorted(steps)), 0.05)
        assert offs["half+"] == pytest.approx(0.5 * lsb) and offs["half-"] == pytest.approx(-0.5 * lsb)
        # the code cases: codes 0 and 63 cancel them exactly
        assert fc.residue_mv(offs["code0+0.00"] * 1e-3, lsb * 1e-3, 1, 0) == pytest.approx(0, abs=1e-9)
        assert fc.residue_mv(offs["code63+0.00"] * 1e-3, lsb * 1e-3, 1, 63) == pytest.approx(0, abs=1e-9)
    assert fc.LATENCY_START == 64 + 6 * 4098 + 1


def test_judge_counts_what_is_wrong():
    c = fc.Case("x", "g", 0.0, 0.8, events=fc.started(0), done_at=fc.LATENCY_START)
    assert fc.judge(c, [fc.LATENCY_START], 32, 0, 0.4, 32) == []
    assert fc.judge(c, [fc.LATENCY_START], 32, 0, 1.2, 32)            # residue
    assert fc.judge(c, [fc.LATENCY_START], 31, 0, 0.4, 32)            # code
    assert fc.judge(c, [fc.LATENCY_START + 1], 32, 0, 0.4, 32)        # time
    assert fc.judge(c, [5, fc.LATENCY_START], 32, 0, 0.4, 32)         # twice
    assert fc.judge(c, [fc.LATENCY_START], 32, 1, 0.4, 32)            # CAL
    assert fc.judge(c, [fc.LATENCY_START], 32, 0, math.nan, 32)       # no residue
    never = fc.Case("y", "g", 0.0, 0.8, events=fc.started(0), expect="never")
    assert fc.judge(never, [], 32, 1, 0.4, None) == []
    assert fc.judge(never, [100], 32, 0, 0.4, None)


# ---- the model as fsm_bench drives it ----

def test_model_offset_is_input_referred():
    m = fsm_model.Modulator(noise=False)
    p = m.params(5.0, 0.8, 1)
    # OTA1's offset times (Cs1 + Ctrim)/Cs1 is the case's 5 mV; code 32 adds +0.4 mV
    assert p.ota1_vos * (p.cs1 + p.ctrim) / p.cs1 == pytest.approx(5.0e-3, rel=1e-12)
    assert m.residue_mv(p, 32) == pytest.approx(5.4, abs=1e-9)
    assert m.residue_mv(p, 31) == pytest.approx(4.6, abs=1e-9)
    assert m.residue_mv(m.params(5.0, 0.8, -1), 31) == pytest.approx(5.4, abs=1e-9)


def test_model_window_follows_offset_and_trim():
    # code 63 at LSB 0.8 mV adds +25.2 mV: d = 2 ones - 4096 = 4096 x 25.2 / 1200 = 86
    m = fsm_model.Modulator(noise=False)
    p = m.params(0.0, 0.8, 1)
    d63 = 2 * fc.ones(m.window(p, 63, 0)) - fc.WINDOW
    d0 = 2 * fc.ones(m.window(p, 0, 0)) - fc.WINDOW
    assert abs(d63 - 86) <= 2 and abs(d0 + 86) <= 2
    q = m.params(0.0, 0.8, -1)
    assert abs(2 * fc.ones(m.window(q, 63, 0)) - fc.WINDOW + 86) <= 2
    # the offset moves the count too: +10 mV at code 32 (+0.4 mV) gives d = 35.5
    r = m.params(10.0, 0.8, 1)
    assert abs(2 * fc.ones(m.window(r, 32, 0)) - fc.WINDOW - 35.5) <= 2.5


def test_model_noise_is_seeded():
    m = fsm_model.Modulator(noise=True)
    p = m.params(0.3, 0.8, 1)
    assert np.array_equal(m.window(p, 31, 5), m.window(p, 31, 5))


@pytest.mark.parametrize("args", [(0.0, 0.8, 1, 64), (0.0, 0.8, 1, -1), (0.0, 0.8, 1, 2.5),
                                  (math.nan, 0.8, 1, 3), (0.0, 0.0, 1, 3), (0.0, 0.8, 0, 3)])
def test_garbled_model_input_fails(args):
    m = fsm_model.Modulator(noise=False)
    off, lsb, pol, code = args
    with pytest.raises((ValueError, TypeError)):
        m.window(m.params(off, lsb, pol), code, 0)
    with pytest.raises((ValueError, TypeError)):
        m.residue_mv(m.params(off, lsb, pol), code)


# ---- the harness's window, on Icarus ----

def test_harness_window_known_answer(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is needed"
    out = tmp_path / "hc.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-o", str(out), str(HERE / "harness_check.sv"),
                           str(HERE / "fsm_harness.sv"), str(ROOT / "rtl" / "cal_fsm.sv")],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run([vvp, "-n", str(out), "-none"], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    got = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert got == {"ones_A": "2049", "ones_B": "2048",
                   "first_decision_A": "16", "first_decision_B": "48"}, run.stdout
