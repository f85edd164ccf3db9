"""The measurement parts of fsm_bench (tests/fsm/fsm_cases.py, fsm_model.py) and the harness's
window with the FSM's two decisions (tests/fsm/harness_check.sv on Icarus): known answers,
and garbled inputs that fail."""

import math
import re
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

N = fc.WINDOW
TOP = N * (N + 1) // 2          # S2 of a window of ones


# ---- a window's bits as the harness's vector, and its counts ----

def test_window_int_puts_sample_k_at_bit_k():
    b = np.zeros(N, dtype=int)
    b[0] = 1
    assert fc.window_int(b) == 1
    b = np.zeros(N, dtype=int)
    b[N - 1] = 1
    assert fc.window_int(b) == 1 << (N - 1)
    rng = np.random.default_rng(7)
    b = rng.integers(0, 2, N)
    v = fc.window_int(b)
    assert all((v >> k) & 1 == b[k] for k in range(N))
    assert fc.ones(b) == int(b.sum()) == bin(v).count("1")


def test_s2_known_answers():
    assert fc.s2(np.ones(N, dtype=int)) == TOP
    assert fc.s2(np.zeros(N, dtype=int)) == -TOP
    # one 1 first weighs N times as much as one 1 last: the running sum's order
    first, last = np.zeros(N, dtype=int), np.zeros(N, dtype=int)
    first[0], last[-1] = 1, 1
    assert fc.s2(first) == 2 * N - TOP
    assert fc.s2(last) == 2 - TOP
    # alternating, ones first: +N/2; zeros first: -N/2
    alt = np.tile([1, 0], N // 2)
    assert fc.s2(alt) == N // 2
    assert fc.s2(1 - alt) == -N // 2
    assert fc.counts(alt) == (N // 2, N // 2)


def fine_pattern(m):
    """tests/fsm/harness_check.sv's fine_pattern(m)."""
    w = np.zeros(N, dtype=int)
    w[0::2] = 1
    for k in range(1, m + 1):
        w[2 * k], w[2 * k - 1] = 0, 1
    return w


def test_fine_pattern_of_the_harness_check():
    # the RTL's known answer: S2 = FINE_T is a tie (kept), FINE_T + 2 overshoots
    assert fc.counts(fine_pattern(0)) == (2048, 2048)
    assert fc.counts(fine_pattern(374)) == (2048, fc.FINE_T)
    assert fc.counts(fine_pattern(375)) == (2048, fc.FINE_T + 2)


@pytest.mark.parametrize("bad", [np.zeros(N - 1), np.zeros(N + 1),
                                 np.full(N, 2), np.full(N, 0.5),
                                 np.full(N, np.nan), np.zeros((2, N)), None])
def test_garbled_window_fails(bad):
    for f in (fc.window_int, fc.ones, fc.s2, fc.counts):
        with pytest.raises(ValueError):
            f(bad)


# ---- the fine threshold: its derivation, and the RTL's constants ----

def test_fine_threshold_is_half_a_0p8_mv_lsb():
    weight_per_v = TOP / fc.VREF_V            # S2 per volt of input
    assert int(0.4e-3 * weight_per_v) == fc.FINE_T == 2796
    assert fc.FINE_T % 2 == 0
    assert fc.FINE_T_MV == pytest.approx(0.39987, abs=1e-5)
    assert fc.s2_mv(fc.FINE_T) == pytest.approx(fc.FINE_T_MV)
    assert fc.s2_mv(-TOP) == pytest.approx(-1200.0)


def test_rtl_constants_follow_the_derivation():
    text = (ROOT / "rtl" / "cal_fsm.sv").read_text()

    def const(name):
        m = re.search(rf"localparam logic \[\d+:0\] {name}\s*=\s*\d+'d(\d+);", text)
        assert m, f"{name} not found in rtl/cal_fsm.sv"
        return int(m.group(1))

    # S2 = 2 Q - TOP: S2 = +-FINE_T at Q = TOP/2 +- FINE_T/2
    assert const("Q_HIGH") == TOP // 2 + fc.FINE_T // 2
    assert const("Q_LOW") == TOP // 2 - fc.FINE_T // 2
    assert const("ONES_HIGH") - const("ONES_TIE") == fc.GUARD // 2
    assert const("OVL_HOLD_LAST") == fc.OVL_HOLD - 1
    m = re.search(r"parameter integer N_OVL = (\d+)", text)
    assert m and int(m.group(1)) == fc.N_OVL
    assert const("GUARD_LAST") == fc.GUARD_TRIPS - 1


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

def plain(ones_of_code):
    """Counts whose S2 says nothing (0): for the plain mode's tests."""
    return lambda c: (ones_of_code(c), 0)


def fine(s2_of_code):
    """Counts whose plain count is a tie: for the fine mode's tests."""
    return lambda c: (N // 2, s2_of_code(c))


def test_reference_keeps_a_tie():
    # ones = 2048 + (code - 40): overshoot above code 40, a tie at 40 -> the search ends on 40
    # (a tie taken as overshoot would give 39)
    assert fc.reference_search(plain(lambda c: 2048 + (c - 40)), 1, 0) == fc.Ref(40, False, 6, 1)
    assert fc.reference_search(plain(lambda c: 2048 - (c - 40)), -1, 0).code == 40
    assert fc.reference_search(plain(lambda c: 2048 + (c - 40) * 2 + 1), 1, 0).code == 39


def test_reference_fine_mode_threshold():
    # S2 = FINE_T + 100 (c - 40): a tie at code 40 (kept); FINE_T + 1 there clears it
    assert fc.reference_search(fine(lambda c: fc.FINE_T + 100 * (c - 40)), 1, 1).code == 40
    assert fc.reference_search(fine(lambda c: fc.FINE_T + 1 + 100 * (c - 40)), 1, 1).code == 39
    # the same counts in the plain mode: every window a tie, every bit kept
    assert fc.reference_search(fine(lambda c: fc.FINE_T + 100 * (c - 40)), 1, 0).code == 63
    # polarity -1 mirrors it about -FINE_T
    assert fc.reference_search(fine(lambda c: -fc.FINE_T - 100 * (c - 40)), -1, 1).code == 40
    assert fc.reference_search(fine(lambda c: -fc.FINE_T - 1 - 100 * (c - 40)), -1, 1).code == 39


def test_reference_polarity_matters():
    # the other polarity's search on this DAC runs away to an end of the range
    assert fc.reference_search(plain(lambda c: 2048 + (c - 40)), -1, 0).code == 0
    assert fc.reference_search(plain(lambda c: 2048 - (c - 40)), 1, 0).code == 0
    assert fc.reference_search(plain(lambda c: 2048 + (c - 20)), -1, 0).code == 63
    assert fc.reference_search(plain(lambda c: 2048 + (c - 20)), 1, 0).code == 20


def test_reference_verifies_the_ends():
    # S2 = s0 + 1000 c (polarity +1: a higher code, more offset): with s0 > FINE_T - 1000
    # every trial overshoots and the search ends at code 0, where S2 = s0 is verified
    def ends_at_0(s0):
        return fc.reference_search(fine(lambda c: s0 + 1000 * c), 1, 1)
    # at code 0: S2 = FINE_T is no FAIL, FINE_T + 1 is; 7 windows
    assert ends_at_0(fc.FINE_T + 10) == fc.Ref(0, True, 7, 1)
    assert ends_at_0(fc.FINE_T - 1000 + 1) == fc.Ref(0, False, 7, 1)
    r = fc.reference_search(fine(lambda c: fc.FINE_T + 1 + 5000 * (c - 0)), 1, 1)
    assert r == fc.Ref(0, True, 7, 1)
    r = fc.reference_search(fine(lambda c: fc.FINE_T + 5000 * c), 1, 1)
    assert r == fc.Ref(0, False, 7, 1)
    # at code 63: S2 = -FINE_T is no FAIL, -FINE_T - 1 is
    r = fc.reference_search(fine(lambda c: -fc.FINE_T - 5000 * (63 - c)), 1, 1)
    assert r == fc.Ref(63, False, 7, 1)
    r = fc.reference_search(fine(lambda c: -fc.FINE_T - 1 - 5000 * (63 - c)), 1, 1)
    assert r == fc.Ref(63, True, 7, 1)
    # polarity -1: code 0 fails below -FINE_T, code 63 above +FINE_T
    r = fc.reference_search(fine(lambda c: -fc.FINE_T - 1 - 5000 * c), -1, 1)
    assert r == fc.Ref(0, True, 7, 1)
    r = fc.reference_search(fine(lambda c: fc.FINE_T + 1 + 5000 * (63 - c)), -1, 1)
    assert r == fc.Ref(63, True, 7, 1)
    # the plain mode ends at 63 on a tie everywhere and verifies with S2 (0: no FAIL)
    assert fc.reference_search(lambda c: (N // 2, 0), 1, 0) == fc.Ref(63, False, 7, 1)


def test_reference_guard():
    # |d| = 256 is accepted, 258 trips the guard: FAIL after GUARD_TRIPS attempts of one
    # window, at the end of the range that opposes the count's sign
    assert fc.reference_search(plain(lambda c: 2048 + 128 if c == 32 else 2048), 1, 0).code == 31
    assert fc.reference_search(plain(lambda c: 2048 + 129 if c == 32 else 2048), 1, 0) \
        == fc.Ref(0, True, 1, fc.GUARD_TRIPS)
    assert fc.reference_search(plain(lambda c: 2048 - 129 if c == 32 else 2048), 1, 0) \
        == fc.Ref(63, True, 1, fc.GUARD_TRIPS)
    assert fc.reference_search(plain(lambda c: 2048 + 129 if c == 32 else 2048), -1, 0) \
        == fc.Ref(63, True, 1, fc.GUARD_TRIPS)
    # a trip in the third window: three windows an attempt
    r = fc.reference_search(plain(lambda c: 2048 + 100 if c in (32, 16) else
                                  2048 + 300 if c == 8 else 2048), 1, 0)
    assert r == fc.Ref(0, True, 3, fc.GUARD_TRIPS)


@pytest.mark.parametrize("c", [(4097, 0), (-1, 0), (2048.5, 0), (None, 0), (True, 0),
                               (2048, TOP + 1), (2048, 1.5), 2048, (2048,)])
def test_garbled_count_fails(c):
    with pytest.raises(ValueError):
        fc.reference_search(lambda code: c, 1, 0)


@pytest.mark.parametrize("pol, mode", [(0, 0), (2, 0), (True, 0), (1, 2), (1, True), (1, None)])
def test_garbled_polarity_or_mode_fails(pol, mode):
    with pytest.raises(ValueError):
        fc.reference_search(lambda code: (2048, 0), pol, mode)


def test_search_cycles():
    assert fc.search_cycles(fc.Ref(5, False, 6, 1)) == fc.SEARCH == 24652
    assert fc.search_cycles(fc.Ref(0, False, 7, 1)) == 28750
    assert fc.search_cycles(fc.Ref(0, True, 1, 4)) == 4 * (64 + 4098) == 16648
    assert fc.LATENCY_START == fc.SEARCH + 1


# ---- least and greatest, runs, edges ----

def test_extremes_both_orders():
    v, names = [0.3, -0.5, 0.1], ["a", "b", "c"]
    assert fc.extremes(v, names) == (-0.5, "b", 0.3, "a")
    assert fc.extremes(v[::-1], names[::-1]) == (-0.5, "b", 0.3, "a")


@pytest.mark.parametrize("v,names", [([], []), ([0.1, math.nan], ["a", "b"]),
                                     ([0.1, 0.2], ["a"])])
def test_garbled_extremes_fail(v, names):
    with pytest.raises(ValueError):
        fc.extremes(v, names)


def test_longest_run():
    assert fc.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert fc.longest_run([1, 1, 0, 0, 0, 0]) == 4      # at the end
    assert fc.longest_run([0, 0, 0, 1, 0, 1]) == 3      # at the start
    assert fc.longest_run([1]) == 1
    assert fc.longest_run(np.ones(100, dtype=int)) == 100


@pytest.mark.parametrize("bad", [[], [0, 2], [[0, 1]], [0.5]])
def test_garbled_run_fails(bad):
    with pytest.raises(ValueError):
        fc.longest_run(bad)


def test_edges_per_fsm():
    changes = [(10, 0b01), (12, 0b00), (20, 0b10), (25, 0b11), (30, 0b00)]
    assert fc.edges(changes, 0) == ([10, 25], [12, 30])
    assert fc.edges(changes, 1) == ([20], [30])
    assert fc.edges([], 0) == ([], [])


# ---- inputs of the converting cases ----

def test_input_record():
    c = fc.Case("x", "g", 0.0, 0.8, kind="overload", inputs=((0, 1.4), (800, 0.3)))
    u = fc.input_record(c, 798, 4)
    assert np.allclose(u, [1.4, 1.4, 0.3, 0.3])
    s = fc.Case("s", "g", 0.0, 0.8, kind="convert", inputs=(("sine", 1.1, 1000.0, 0.0),))
    u = fc.input_record(s, 0, 1025)
    assert u[0] == 0.0
    # a quarter period of 1 kHz at 1.024 MHz is 256 cycles: the peak
    assert u[256] == pytest.approx(1.1, abs=1e-3)
    assert u[768] == pytest.approx(-1.1, abs=1e-3)


def test_garbled_input_record_fails():
    with pytest.raises(ValueError):
        fc.input_record(fc.Case("x", "g", 0.0, 0.8), 0, 10)           # no input
    late = fc.Case("x", "g", 0.0, 0.8, inputs=((5, 0.3),))
    with pytest.raises(ValueError):
        fc.input_record(late, 0, 10)                                   # nothing before 5
    with pytest.raises(ValueError):
        fc.input_record(late, 5, 0)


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
    cases = fc.sweep_cases()
    assert len(cases) == 2 * 3 * 809
    assert sum(c.fine for c in cases) == 3 * 809


def test_fine_bounds():
    lo, hi = fc.fine_bounds_mv(0.8)
    assert lo == pytest.approx(0.39987 - 0.8 - 0.03, abs=1e-5)
    assert hi == pytest.approx(0.39987 + 0.03, abs=1e-5)
    with pytest.raises(ValueError):
        fc.fine_bounds_mv(0.0)
    with pytest.raises(ValueError):
        fc.fine_bounds_mv(math.nan)


def search_case(**kw):
    return fc.Case("x", "g", 0.0, 0.8, events=fc.started(0), done_base=1, **kw)


def test_judge_counts_what_is_wrong():
    c = search_case()
    ref = fc.Ref(32, False, 6, 1)
    at = 1 + fc.SEARCH

    def seen(rises, falls=()):
        return {"done": (list(rises), list(falls))}

    assert fc.judge(c, seen([at]), 32, 0, 0, 0.4, ref) == []
    assert fc.judge(c, seen([at]), 32, 0, 0, 1.2, ref)             # residue
    assert fc.judge(c, seen([at]), 31, 0, 0, 0.4, ref)             # code
    assert fc.judge(c, seen([at]), 32, 0, 1, 0.4, ref)             # FAIL
    assert fc.judge(c, seen([at + 1]), 32, 0, 0, 0.4, ref)         # time
    assert fc.judge(c, seen([5, at]), 32, 0, 0, 0.4, ref)          # twice
    assert fc.judge(c, seen([at], [at + 9]), 32, 0, 0, 0.4, ref)   # fell
    assert fc.judge(c, seen([at]), 32, 1, 0, 0.4, ref)             # CAL
    assert fc.judge(c, seen([at]), 32, 0, 0, math.nan, ref)        # no residue
    # the verified end: 4098 cycles more
    end = fc.Ref(0, False, 7, 1)
    assert fc.judge(c, seen([at + 4098]), 0, 0, 0, -0.3, end) == []
    assert fc.judge(c, seen([at]), 0, 0, 0, -0.3, end)
    # fine mode: its bounds at LSB 0.8 are -0.43..+0.43 mV
    f = search_case(fine=1)
    assert fc.judge(f, seen([at]), 32, 0, 0, 0.42, ref) == []
    assert fc.judge(f, seen([at]), 32, 0, 0, -0.42, ref) == []
    assert fc.judge(f, seen([at]), 32, 0, 0, 0.44, ref)
    assert fc.judge(f, seen([at]), 32, 0, 0, -0.44, ref)
    # a case built for FAIL: the reference must agree; the residue is then not judged
    g = search_case(expect_fail=True, expect_code=0)
    bad_end = fc.Ref(0, True, 7, 1)
    assert fc.judge(g, seen([at + 4098]), 0, 0, 1, 4.8, bad_end) == []
    assert fc.judge(g, seen([at + 4098]), 0, 0, 0, 4.8, bad_end)   # FAIL low
    assert fc.judge(g, seen([at + 4098]), 0, 0, 0, 0.3, end)       # not the case's answer
    assert fc.judge(search_case(expect_code=63), seen([at + 4098]), 0, 0, 1, 4.8, bad_end)
    never = fc.Case("y", "g", 0.0, 0.8, events=fc.started(0), kind="never")
    assert fc.judge(never, seen([]), 32, 1, 0, 0.4, None) == []
    assert fc.judge(never, seen([100]), 32, 0, 0, 0.4, None)


def test_judge_rdy_lost():
    c = fc.Case("x", "g", 0.0, 0.8, events=fc.started(0), done_base=1, kind="rdy_lost",
                rdy_fall=30000, rdy_back=30500)
    ref = fc.Ref(32, False, 6, 1)
    rises = [1 + fc.SEARCH, 30502 + fc.SEARCH]
    falls = [30000 + fc.DONE_FALL_LATENCY]
    assert fc.judge(c, {"done": (rises, falls)}, 32, 0, 0, 0.4, ref) == []
    assert fc.judge(c, {"done": (rises, [])}, 32, 0, 0, 0.4, ref)           # DONE kept
    assert fc.judge(c, {"done": (rises[:1], falls)}, 32, 0, 0, 0.4, ref)    # no new search
    assert fc.judge(c, {"done": (rises, [falls[0] + 1])}, 32, 0, 0, 0.4, ref)


def overload_case():
    return fc.Case("o", "overload", 0.0, 0.8, kind="overload",
                   inputs=((0, 1.4), (800, 0.3)), over_from=0, over_to=800)


def good_overload():
    rises = [67 + 66 * k for k in range(12)]
    return (rises, [r + 2 for r in rises]), ([67], [rises[-1] + fc.OVL_HOLD])


def test_judge_overload():
    c = overload_case()
    rsti, ovl = good_overload()
    assert fc.judge_converting(c, rsti, ovl, [], [], 300.1) == []
    assert fc.judge_converting(c, rsti, ovl, [], [], 296.9)          # does not convert
    assert fc.judge_converting(c, rsti, ovl, [], [], None)
    assert fc.judge_converting(c, rsti, ovl, [5], [], 300.1)         # CAL rose
    assert fc.judge_converting(c, ([], []), ([], []), [], [], 300.1)  # no overload seen
    r, f = rsti
    assert fc.judge_converting(c, (r, [x + 3 for x in r]), ovl, [], [], 300.1)  # 3 cycles
    late = ([r[0] + 30] + r[1:], [r[0] + 32] + f[1:])
    assert fc.judge_converting(c, late, ([r[0] + 30], ovl[1]), [], [], 300.1)
    close = (r + [r[-1] + 40], f + [r[-1] + 42])                    # 40 cycles apart
    assert fc.judge_converting(c, close, ([67], [r[-1] + 40 + fc.OVL_HOLD]), [], [], 300.1)
    after = (r + [r[-1] + 300], f + [r[-1] + 302])                  # an overload after it
    assert fc.judge_converting(c, after, ([67], [r[-1] + 300 + fc.OVL_HOLD]), [], [], 300.1)
    assert fc.judge_converting(c, rsti, ([67], [r[-1] + fc.OVL_HOLD - 1]), [], [], 300.1)
    assert fc.judge_converting(c, rsti, ([67, 900], [800, r[-1] + fc.OVL_HOLD]), [], [], 300.1)
    few = (r[:3], f[:3])                                             # too few resets
    assert fc.judge_converting(c, few, ([67], [r[2] + fc.OVL_HOLD]), [], [], 300.1)


def test_judge_convert():
    c = fc.Case("c", "convert", 0.0, 0.8, kind="convert", inputs=((0, 1.1),))
    assert fc.judge_converting(c, ([], []), ([], []), [], []) == []
    assert fc.judge_converting(c, ([100], [102]), ([100], [1124]), [], [])
    assert fc.judge_converting(c, ([], []), ([], []), [], [40])


def test_special_cases_are_ordered_and_complete():
    cases = fc.special_cases()
    pol = [c.polarity for c in cases]
    first_neg = pol.index(-1)
    assert all(p == -1 for p in pol[first_neg:])
    groups = {c.group for c in cases}
    assert {"fail_beyond_range", "rdy_lost", "overload", "convert"} <= groups
    offs = sorted(c.offset_mv for c in cases if c.group == "fail_beyond_range")
    assert offs == sorted([-26.0, 26.0, -30.0, 30.0, -80.0, 80.0] * 2)
    for c in cases:
        if c.kind in ("overload", "convert"):
            assert (fc.OVERLOAD_END if c.kind == "overload" else fc.RESET + fc.WINDOW,
                    "rdy", 0) in c.events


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
    d63 = 2 * fc.ones(m.window(p, 63, 0)) - N
    d0 = 2 * fc.ones(m.window(p, 0, 0)) - N
    assert abs(d63 - 86) <= 2 and abs(d0 + 86) <= 2
    q = m.params(0.0, 0.8, -1)
    assert abs(2 * fc.ones(m.window(q, 63, 0)) - N + 86) <= 2
    # the offset moves the count too: +10 mV at code 32 (+0.4 mV) gives d = 35.5
    r = m.params(10.0, 0.8, 1)
    assert abs(2 * fc.ones(m.window(r, 32, 0)) - N - 35.5) <= 2.5


def test_model_fine_estimate_reads_the_residue():
    # S2 on the model's window estimates offset plus trim within a few uV (no noise)
    m = fsm_model.Modulator(noise=False)
    for off, code in ((0.0, 32), (1.3, 31), (-2.05, 33), (5.0, 26), (-0.17, 32)):
        p = m.params(off, 0.8, 1)
        est = fc.s2_mv(fc.s2(m.window(p, code, 0)))
        assert est == pytest.approx(m.residue_mv(p, code), abs=0.01)
    q = m.params(1.3, 0.8, -1)
    assert fc.s2_mv(fc.s2(m.window(q, 31, 0))) == pytest.approx(m.residue_mv(q, 31), abs=0.01)


def test_model_noise_is_seeded():
    m = fsm_model.Modulator(noise=True)
    p = m.params(0.3, 0.8, 1)
    assert np.array_equal(m.window(p, 31, 5), m.window(p, 31, 5))


def test_model_record_clamped_overload():
    # +1.4 V beyond full scale: the loop saturates (BS all ones), the clamps hold v1 at 1.4 V;
    # +0.3 V from reset converts
    m = fsm_model.Modulator(noise=False)
    p = m.params(0.0, 0.8, 1, clip_v=fc.CLIP_V)
    bits, v1 = m.record(p, np.full(fc.RESET + 400, 1.4), 32, 0)
    assert bits.size == 400 and np.all(bits[20:] == 1)
    assert np.max(np.abs(v1)) <= fc.CLIP_V + 1e-12
    bits, v1 = m.record(p, np.full(fc.RESET + 2048, 0.3), 32, 0)
    assert fc.longest_run(bits) < 10
    assert abs(2 * bits.mean() - 1 - 0.25) < 0.01


@pytest.mark.parametrize("args", [(0.0, 0.8, 1, 64), (0.0, 0.8, 1, -1), (0.0, 0.8, 1, 2.5),
                                  (math.nan, 0.8, 1, 3), (0.0, 0.0, 1, 3), (0.0, 0.8, 0, 3)])
def test_garbled_model_input_fails(args):
    m = fsm_model.Modulator(noise=False)
    off, lsb, pol, code = args
    with pytest.raises((ValueError, TypeError)):
        m.window(m.params(off, lsb, pol), code, 0)
    with pytest.raises((ValueError, TypeError)):
        m.residue_mv(m.params(off, lsb, pol), code)


@pytest.mark.parametrize("clip", [0.0, -1.4, math.nan, math.inf, "1.4"])
def test_garbled_clamp_fails(clip):
    with pytest.raises(ValueError):
        fsm_model.Modulator(noise=False).params(0.0, 0.8, 1, clip_v=clip)


@pytest.mark.parametrize("u", [np.zeros(fc.RESET), np.full(10, np.nan), np.zeros((2, 10))])
def test_garbled_record_fails(u):
    m = fsm_model.Modulator(noise=False)
    with pytest.raises(ValueError):
        m.record(m.params(0.0, 0.8, 1, clip_v=1.4), u, 32, 0)


# ---- the harness's window and the FSM's decisions, on Icarus ----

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
    assert got == {"ones_A": "2049", "ones_B": "2048", "ones_C": "2048", "ones_D": "2048",
                   "first_decision_A": "16", "first_decision_B": "48",
                   "first_decision_C": "16", "first_decision_D": "48"}, run.stdout
