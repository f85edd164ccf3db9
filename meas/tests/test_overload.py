"""Tests of the overload figures (meas/overload.py): known answers, both orders where a worst
is picked, and inputs that must fail."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from meas import MeasError  # noqa: E402
from meas.overload import (recovery_cycles, longest_run, junction_forward,  # noqa: E402
                           read_table)


# ---- recovery_cycles ----

def _record(n, bad):
    """v1, v2 in range (0.5, 0.2 V) except v1 = 1.5 V at the cycles in bad."""
    v1 = np.full(n, 0.5)
    v2 = np.full(n, 0.2)
    v1[list(bad)] = 1.5
    return v1, v2


def test_recovery_counts_cycles_after_the_overload():
    # overload cycles 0..7, first after it 8; out of range at 8..12, back from 13
    v1, v2 = _record(30, range(0, 13))
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 6) == 5


def test_recovery_takes_the_last_excursion_not_the_first_return():
    # back at 10, out again at 15: back for good from 16
    v1, v2 = _record(30, [8, 9, 15])
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 6) == 8


def test_recovery_reads_v2_too_and_both_signs():
    v1, v2 = _record(30, [])
    v2[11] = -0.7          # beyond -0.6 on the other sign
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 6) == 4
    v1[12] = -1.01
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 6) == 5


def test_recovery_zero_when_never_out_of_range():
    v1, v2 = _record(30, range(0, 8))
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 6) == 0


def test_recovery_limits_are_applied_as_given():
    # a factor of 2 on the limit changes the answer
    v1, v2 = _record(30, [])
    v1[9] = 0.8
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 6) == 0
    assert recovery_cycles(v1, v2, 8, 0.5 * 1.0, 0.6, 6) == 2


def test_recovery_needs_the_hold_cycles():
    v1, v2 = _record(20, range(0, 16))
    with pytest.raises(MeasError):
        recovery_cycles(v1, v2, 8, 1.0, 0.6, 6)      # back from 16: 4 cycles left
    assert recovery_cycles(v1, v2, 8, 1.0, 0.6, 4) == 8


def test_recovery_fails_when_the_record_ends_out_of_range():
    v1, v2 = _record(20, [19])
    with pytest.raises(MeasError):
        recovery_cycles(v1, v2, 8, 1.0, 0.6, 1)


@pytest.mark.parametrize("bad", ["len", "nan", "first", "limit", "hold"])
def test_recovery_garbled_inputs_fail(bad):
    v1, v2 = _record(20, [])
    args = dict(first_after=8, v1max=1.0, v2max=0.6, hold=4)
    if bad == "len":
        v2 = v2[:-1]
    elif bad == "nan":
        v1[3] = np.nan
    elif bad == "first":
        args["first_after"] = 20
    elif bad == "limit":
        args["v2max"] = 0.0
    elif bad == "hold":
        args["hold"] = 0
    with pytest.raises(MeasError):
        recovery_cycles(v1, v2, **args)


# ---- longest_run ----

def test_longest_run_known_answers():
    assert longest_run([1, 1, 0, 1, 1, 1, 0]) == 3
    assert longest_run([0, 0, 0, 0, 1, 0, 1, 1]) == 4     # at the start
    assert longest_run([1, 0, 1, 0, 0, 0, 0, 0]) == 5     # at the end
    assert longest_run([1]) == 1
    assert longest_run([0, 1, 0, 1]) == 1


def test_longest_run_of_an_overload():
    bits = [1, 0, 1] + [1] * 13 + [0, 1, 1, 0]
    assert longest_run(bits) == 14


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_longest_run_garbled_fails(bits):
    with pytest.raises(MeasError):
        longest_run(bits)


# ---- junction_forward ----

def _table():
    t = np.linspace(0.0, 10e-6, 11)
    return {"t": t, "avdd": np.full(11, 3.3),
            "a": np.full(11, 0.6), "b": np.full(11, 0.6), "c": np.full(11, 1.2)}


def test_junction_nmos_below_ground():
    tb = _table()
    tb["a"][5] = -0.30
    v, node, kind = junction_forward(tb, ["a", "b"], ["c"], "avdd", 0.0)
    assert v == pytest.approx(0.30) and node == "a" and kind == "nmos"


def test_junction_picks_the_worst_in_both_orders():
    tb = _table()
    tb["a"][5] = -0.10
    tb["b"][6] = -0.25
    assert junction_forward(tb, ["a", "b"], [], "avdd", 0.0)[:2] == (pytest.approx(0.25), "b")
    assert junction_forward(tb, ["b", "a"], [], "avdd", 0.0)[:2] == (pytest.approx(0.25), "b")
    tb["a"][7] = -0.40
    assert junction_forward(tb, ["a", "b"], [], "avdd", 0.0)[:2] == (pytest.approx(0.40), "a")
    assert junction_forward(tb, ["b", "a"], [], "avdd", 0.0)[:2] == (pytest.approx(0.40), "a")


def test_junction_pmos_above_its_well_and_sign():
    tb = _table()
    tb["c"][4] = 3.5                      # 0.2 V above AVDD
    v, node, kind = junction_forward(tb, ["a"], ["c"], "avdd", 0.0)
    assert v == pytest.approx(0.2) and node == "c" and kind == "pmos"
    # the same node read as NMOS would be far reverse-biased: the sign matters
    assert junction_forward(tb, ["c"], [], "avdd", 0.0)[0] == pytest.approx(-1.2)


def test_junction_reverse_bias_is_negative():
    tb = _table()
    v, node, _ = junction_forward(tb, ["a", "b"], ["c"], "avdd", 0.0)
    assert v == pytest.approx(-0.6)


def test_junction_window_leaves_earlier_points_out():
    tb = _table()
    tb["a"][1] = -0.5                     # at 1 us, before the window
    assert junction_forward(tb, ["a"], [], "avdd", 2e-6)[0] == pytest.approx(-0.6)
    assert junction_forward(tb, ["a"], [], "avdd", 0.0)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("bad", ["node", "well", "empty", "window"])
def test_junction_garbled_fails(bad):
    tb = _table()
    nmos, pmos, well, t0 = ["a"], ["c"], "avdd", 0.0
    if bad == "node":
        nmos = ["zz"]
    elif bad == "well":
        well = "vdd"
    elif bad == "empty":
        nmos, pmos = [], []
    elif bad == "window":
        t0 = 9.5e-6
    with pytest.raises(MeasError):
        junction_forward(tb, nmos, pmos, well, t0)


# ---- read_table ----

def _write(tmp_path, text):
    p = tmp_path / "jn.txt"
    p.write_text(text)
    return str(p)


def test_read_table_known_file(tmp_path):
    p = _write(tmp_path, " time  v(a)  v(b)\n 0.0 1.0 2.0\n 1e-9 1.5 -0.5\n")
    tb = read_table(p, ["v(a)", "v(b)"])
    assert list(tb["t"]) == [0.0, 1e-9]
    assert list(tb["v(b)"]) == [2.0, -0.5]


@pytest.mark.parametrize("text", [
    "",                                                  # empty
    " time v(a) v(c)\n 0 1 2\n 1 1 2\n",                 # other names
    " time v(b) v(a)\n 0 1 2\n 1 1 2\n",                 # other order
    " time v(a) v(b)\n 0 1 2\n 1 1\n",                   # a short row
    " time v(a) v(b)\n 0 1 2\n 1 x 2\n",                 # garbled number
    " time v(a) v(b)\n 0 1 2\n 1 nan 2\n",               # not finite
    " time v(a) v(b)\n 0 1 2\n",                         # one row
    " time v(a) v(b)\n 1 1 2\n 0 1 2\n",                 # time decreasing
])
def test_read_table_garbled_fails(tmp_path, text):
    with pytest.raises(MeasError):
        read_table(_write(tmp_path, text), ["v(a)", "v(b)"])


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        read_table(str(tmp_path / "none.txt"), ["v(a)"])


# ---- benches/overload_post.py on synthetic files with a known answer ----

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import overload_post  # noqa: E402

TCK = overload_post.TCK


def _synthetic(tmp_path, v1c, v2c, bitc, ncyc, jn_low=0.3, jn_at=None):
    """Files as the deck writes them: CLK high in the second half of each period (first rise
    at 0.5 tck, fall k at (k + 1) tck); v2 of cycle k held over that P2, v1 of cycle k held
    over the P1 after it; BS set 50 ns after each rise. jn.txt: every node at jn_low V except
    v(xdut.xint2.sum2n), which dips to -0.25 V at jn_at (s) when given."""
    n = ncyc * 400
    t = np.linspace(0.0, ncyc * TCK, n + 1)
    ph = (t / TCK) % 1.0
    clk = np.where((ph >= 0.5), 1.2, 0.0)
    cyc_p2 = np.floor(t / TCK - 0.5).astype(int)     # P2 of cycle k: (k + 0.5 .. k + 1) tck
    cyc_p1 = np.floor(t / TCK - 1.0).astype(int)     # P1 after cycle k: (k + 1 .. k + 1.5) tck
    k2 = np.clip(cyc_p2, 0, ncyc - 1)
    k1 = np.clip(cyc_p1, 0, ncyc - 1)
    bs = np.where(np.asarray(bitc)[k2] == 1, 1.2, 0.0)
    v1 = np.asarray(v1c, dtype=float)[k1]
    v2 = np.asarray(v2c, dtype=float)[k2]
    rows = [t, clk, t, bs, t, 1.2 + v1 / 2, t, 1.2 - v1 / 2, t, 1.2 + v2 / 2, t, 1.2 - v2 / 2]
    np.savetxt(tmp_path / "ovl.txt", np.column_stack(rows))
    cols = [t, np.full_like(t, 3.3)] + [np.full_like(t, jn_low) for _ in overload_post.JN_NAMES[1:]]
    if jn_at is not None:
        k = overload_post.JN_NAMES.index("v(xdut.xint2.sum2n)") + 1
        cols[k] = np.where(np.abs(t - jn_at) < 2e-9, -0.25, jn_low)
    with open(tmp_path / "jn.txt", "w") as fh:
        fh.write(" time " + " ".join(overload_post.JN_NAMES) + "\n")
        np.savetxt(fh, np.column_stack(cols))


def _run(tmp_path, monkeypatch, capsys, ncyc, nov=32, hold=4):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setattr(sys, "argv", ["overload_post.py", "--ncyc", str(ncyc), "--first", "4",
                                      "--novl", "8", "--n-ovl", str(nov), "--v1max", "1.0",
                                      "--v2max", "0.6", "--hold", str(hold)])
    rc = overload_post.main()
    out = capsys.readouterr().out
    vals = dict(line.split(" = ") for line in out.strip().splitlines() if " = " in line)
    return rc, vals


def _case(ncyc=26, back=17):
    """Overload cycles 4..11; v1 out of range until back - 1, then alternating in range."""
    bits = [1] * 4 + [1] * 8 + [1, 1, 1, 0, 0] + [1, 0] * ((ncyc - 17) // 2 + 1)
    bits = bits[:ncyc]
    v1 = [0.1] * ncyc
    v2 = [0.1] * ncyc
    for k in range(12, back):
        v1[k] = -1.4
    v2[5] = 0.9          # during the overload: not counted
    return v1, v2, bits


def test_post_known_recovery_and_run(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _case()
    _synthetic(tmp_path, v1, v2, bits, 26, jn_at=10.3 * TCK)
    rc, vals = _run(tmp_path, monkeypatch, capsys, 26)
    assert rc == 0
    assert int(vals["recovery_cycles"]) == 5
    assert int(vals["longest_run"]) == 11            # cycles 4..14 all 1
    assert float(vals["junction_fwd_mv"]) == pytest.approx(250.0, abs=1.0)
    assert float(vals["v1_peak_held_mv"]) == pytest.approx(1400.0, abs=1.0)


def test_post_junction_before_the_loop_is_left_out(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _case()
    _synthetic(tmp_path, v1, v2, bits, 26, jn_at=2.0 * TCK)   # during the reset
    rc, vals = _run(tmp_path, monkeypatch, capsys, 26)
    assert rc == 0 and float(vals["junction_fwd_mv"]) == pytest.approx(-300.0, abs=1.0)


def test_post_fails_when_the_run_reaches_n_ovl(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _case()
    _synthetic(tmp_path, v1, v2, bits, 26)
    rc, vals = _run(tmp_path, monkeypatch, capsys, 26, nov=11)
    assert rc == 1 and int(vals["longest_run"]) == 11
    rc, _ = _run(tmp_path, monkeypatch, capsys, 26, nov=12)
    assert rc == 0


def test_post_fails_when_not_shown_back(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _case(back=23)
    _synthetic(tmp_path, v1, v2, bits, 26)
    rc, vals = _run(tmp_path, monkeypatch, capsys, 26)
    assert rc == 1 and "recovery_cycles" not in vals


def test_post_fails_on_a_short_or_missing_file(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _case()
    _synthetic(tmp_path, v1, v2, bits, 26)
    rc, _ = _run(tmp_path, monkeypatch, capsys, 28)      # the deck ran longer than the file
    assert rc == 1
    os.remove(tmp_path / "jn.txt")
    rc, _ = _run(tmp_path, monkeypatch, capsys, 26)
    assert rc == 1


def test_post_cycles_are_the_decks():
    """The post script's --ncyc and --novl are overload.sp's .param ncyc and novl, and its
    --first is the cycle after the deck's trst (4.25 cycles)."""
    import re
    deck = open(os.path.join(ROOT, "benches", "overload.sp")).read()
    toml = open(os.path.join(ROOT, "signoff", "anchorzero.toml")).read()
    m = re.search(r'name = "overload"\ndeck = "[^"]+"\npost = "([^"]+)"', toml)
    assert m, "no post command for overload"
    words = m.group(1).split()
    arg = {w: words[i + 1] for i, w in enumerate(words[:-1]) if w.startswith("--")}
    par = dict(re.findall(r"\b(ncyc|novl)=([0-9.]+)", deck))
    assert int(arg["--ncyc"]) == int(par["ncyc"])
    assert int(arg["--novl"]) == int(par["novl"])
    assert re.search(r"trst=\{4\.25\*tck\}", deck) and arg["--first"] == "4"


# ---- benches/range_post.py on the ideal loop's record ----

import range_post  # noqa: E402


def _ideal(u, n):
    """The ideal loop (architecture section 1) from reset: bits, v1, v2 (V, differential)."""
    a1, a2, b2, vref = 0.5, 0.2, 0.1, 1.2
    v1 = v2 = 0.0
    y = 1.0
    bits, s1, s2 = [], [], []
    for _ in range(n):
        v2 = v2 + a2 * v1 + b2 * (u - y * vref)
        s2.append(v2)
        y = 1.0 if v2 >= 0 else -1.0
        v1 = v1 + a1 * (u - y * vref)
        bits.append(1 if y > 0 else 0)
        s1.append(v1)
    return s1, s2, bits


def _run_range(tmp_path, monkeypatch, capsys, vin, v2lim=1.4, ncyc=30):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    monkeypatch.setenv("SIGNOFF_NCYC", str(ncyc))
    if vin is None:
        monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VIN", str(vin))
    monkeypatch.setattr(sys, "argv", ["range_post.py", "--first", "4",
                                      "--start", "8", "--span", "6",
                                      "--n-ovl", "32", "--v1lim", "1.5", "--v2lim", str(v2lim)])
    rc = range_post.main()
    out = capsys.readouterr().out
    return rc, dict(line.split(" = ") for line in out.strip().splitlines() if " = " in line)


def test_range_post_ideal_loop_is_exact_and_stable(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _ideal(-0.96, 30)
    _synthetic(tmp_path, v1, v2, bits, 30)
    rc, vals = _run_range(tmp_path, monkeypatch, capsys, -0.96)
    assert rc == 0
    assert float(vals["err_mv"]) < 1e-3
    assert float(vals["est_mv"]) == pytest.approx(-960.0, abs=1e-3)
    assert int(vals["converts"]) == 1 and int(vals["inside"]) == 1
    assert float(vals["density_expected"]) == pytest.approx(0.1)


def test_range_post_wrong_input_or_pinned_v2_is_not_stable(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _ideal(-0.96, 30)
    _synthetic(tmp_path, v1, v2, bits, 30)
    rc, vals = _run_range(tmp_path, monkeypatch, capsys, 0.96)      # the other sign
    assert rc == 0 and int(vals["converts"]) == 0 and float(vals["err_mv"]) > 1900
    peak = float(vals["v2_peak_held_mv"]) / 1e3
    rc, vals = _run_range(tmp_path, monkeypatch, capsys, -0.96, v2lim=0.99 * peak)
    assert rc == 0 and int(vals["inside"]) == 0 and int(vals["converts"]) == 1


def test_range_post_stuck_loop_does_not_convert(tmp_path, monkeypatch, capsys):
    """All ones with v1 ramping as int1 integrates u - VREF: the incremental estimate is
    right, the density is not once the record is long enough (90 cycles: 1.5 bits of 80 is
    under the 0.042 between 1 and 1.1 V's density); over 30 cycles it cannot tell."""
    for n, conv, run, reset in ((90, 0, 85, 1), (30, 1, 25, 0)):
        v1 = [0.5 * (1.1 - 1.2) * (k + 1) for k in range(n)]
        v2 = [1.45] * n
        _synthetic(tmp_path, v1, v2, [1] * n, n)
        rc, vals = _run_range(tmp_path, monkeypatch, capsys, 1.1, ncyc=n)
        assert rc == 0 and float(vals["err_mv"]) < 1e-3
        assert float(vals["density"]) == 1.0 and int(vals["converts"]) == conv
        assert int(vals["longest_run"]) == run and int(vals["overload_reset"]) == reset


def test_range_post_needs_its_input(tmp_path, monkeypatch, capsys):
    v1, v2, bits = _ideal(0.3, 30)
    _synthetic(tmp_path, v1, v2, bits, 30)
    rc, _ = _run_range(tmp_path, monkeypatch, capsys, None)
    assert rc == 1
