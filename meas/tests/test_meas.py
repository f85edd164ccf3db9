"""Short tests of the measurement code: known answers, both orders, bad inputs."""

import numpy as np
import pytest

from meas import (MeasError, read_wrdata, sample_at, edge_times, bits_from_levels, run_env, run_file,
                  bit_density, sinc2_estimate, sinc2_weights, sndr_db, offset_from_bits,
                  trim_steps, slope_per_cycle, pair_gain, incremental_estimate, record_end)

VREF = 1.2


def first_order_bits(x, n):
    """A first-order delta-sigma loop on DC input x (in units of VREF): known mean x."""
    acc, out = 0.0, []
    for _ in range(n):
        y = 1.0 if acc >= 0 else -1.0
        out.append(1 if y > 0 else 0)
        acc += x - y
    return np.array(out)


# ---- waveforms ----

def test_read_wrdata_pairs(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n 2e-9 3 2e-9 7\n")
    w = read_wrdata(p, ["a", "b"])
    assert list(w["t"]) == [0, 1e-9, 2e-9]
    assert list(w["a"]) == [1, 2, 3] and list(w["b"]) == [5, 6, 7]


@pytest.mark.parametrize("text", [
    " 0 1 0 5\n 1e-9 2 1e-9\n",          # a short row
    " 0 1 0 5\n 1e-9 x 1e-9 6\n",        # not a number
    " 0 1 0 5\n 1e-9 nan 1e-9 6\n",      # not finite
    " 0 1 0 5\n",                        # one row
    " 1e-9 1 1e-9 5\n 0 2 0 6\n",        # time going back
    " 0 1 0 5\n 1e-9 2 2e-9 6\n",        # scales differ
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(MeasError):
        read_wrdata(p, ["a", "b"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_edges_rising_and_falling_differ():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert edge_times(t, v, 1.0, rising=True) == pytest.approx([0.5])
    assert edge_times(t, v, 1.0, rising=False) == pytest.approx([2.5])


def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 4.0])
    assert sample_at(t, v, [0.5, 1.5]) == pytest.approx([0.5, 2.5])
    with pytest.raises(MeasError):
        sample_at(t, v, [2.5])


# ---- bits ----

def test_bits_from_levels_and_middle_band():
    assert list(bits_from_levels([0.0, 1.2, 0.1, 1.1], 1.2)) == [0, 1, 0, 1]
    with pytest.raises(MeasError):
        bits_from_levels([0.0, 0.6], 1.2)
    with pytest.raises(MeasError):
        bits_from_levels([], 1.2)


def test_density_known_and_garbled():
    assert bit_density([1, 1, 1, 0]) == 0.75
    with pytest.raises(MeasError):
        bit_density([1, 2, 0])
    with pytest.raises(MeasError):
        bit_density([])


def test_sinc2_weights():
    w = sinc2_weights(4)
    assert list(w) == [1, 2, 3, 4, 3, 2, 1]
    assert w.sum() == 16


@pytest.mark.parametrize("x", [0.25, -0.8, 0.0125])
def test_sinc2_estimate_known_dc(x):
    # a first-order loop's sinc2 over 128 errs well under VREF/128**1.5 ~ 0.8 mV
    bits = first_order_bits(x, 600)
    est = sinc2_estimate(bits, 128, VREF)
    assert est == pytest.approx(x * VREF, abs=1e-3)


def test_sinc2_sign_and_scale():
    assert sinc2_estimate(np.ones(255, int), 128, VREF) == pytest.approx(VREF)
    assert sinc2_estimate(np.zeros(255, int), 128, VREF) == pytest.approx(-VREF)
    with pytest.raises(MeasError):
        sinc2_estimate(np.ones(254, int), 128, VREF)


# ---- spectrum ----

def two_tones(a_sig, f_sig, a_dist, f_dist, fs=1.024e6, n=8192):
    t = np.arange(n) / fs
    return np.sin(2 * np.pi * f_sig * t) * a_sig + np.sin(2 * np.pi * f_dist * t) * a_dist


def test_sndr_known_answer():
    fs, n = 1.024e6, 8192
    f1 = 7 * fs / n        # coherent bins 7 and 13, both in a 2 kHz band (bin 16)
    f2 = 13 * fs / n
    x = two_tones(1.0, f1, 0.01, f2, fs, n)
    assert sndr_db(x, fs, 2e3) == pytest.approx(40.0, abs=0.05)


def test_sndr_picks_largest_in_both_orders():
    fs, n = 1.024e6, 8192
    fa, fb = 7 * fs / n, 13 * fs / n
    assert sndr_db(two_tones(1.0, fa, 0.1, fb), fs, 2e3) == pytest.approx(20.0, abs=0.05)
    assert sndr_db(two_tones(0.1, fa, 1.0, fb), fs, 2e3) == pytest.approx(20.0, abs=0.05)


def test_sndr_refuses_wrong_signal_and_short_record():
    fs, n = 1.024e6, 8192
    x = two_tones(1.0, 7 * fs / n, 0.01, 13 * fs / n)
    with pytest.raises(MeasError):
        sndr_db(x, fs, 2e3, f_sig=13 * fs / n)
    with pytest.raises(MeasError):
        sndr_db(x[:32], fs, 2e3)


# ---- offset and trim ----

def test_offset_from_bits_sign():
    assert offset_from_bits([1, 1, 1, 0], VREF) == pytest.approx(0.6)
    assert offset_from_bits([0, 0, 0, 1], VREF) == pytest.approx(-0.6)


def test_slope_per_cycle():
    v = 0.01 + 0.004 * np.arange(5) * 2     # 4 mV per cycle, samples every 2 cycles
    assert slope_per_cycle(v) == pytest.approx(0.004)
    with pytest.raises(MeasError):
        slope_per_cycle([0.0, 1.0])


def test_pair_gain_known_and_swapped_sign():
    a1, u, n = 0.5, 0.010, 8
    v, s = [0.0], 1
    for _ in range(n):
        v.append(v[-1] + a1 * (u - s * VREF))
        s = -s
    assert pair_gain(v, 1, VREF) == pytest.approx(0.5)
    with pytest.raises(MeasError):      # the DAC sign taken the wrong way round
        pair_gain(v, -1, VREF)
    # signed: the coefficient with its sign, both ways round
    assert pair_gain(v, 1, VREF, signed=True) == pytest.approx(0.5)
    assert pair_gain(v, -1, VREF, signed=True) == pytest.approx(-0.5)
    with pytest.raises(MeasError):
        pair_gain([0.0, float("nan"), 0.1], 1, VREF, signed=True)


def test_trim_steps_known():
    u = (np.arange(64) - 31.5) * 0.77e-3
    steps, smin, smax, mono = trim_steps(u)
    assert smin == pytest.approx(0.77e-3) and smax == pytest.approx(0.77e-3)
    assert mono == 1 and steps.size == 63
    # a DAC running the other way has the same positive steps
    _, smin2, smax2, mono2 = trim_steps(u[::-1])
    assert (smin2, smax2, mono2) == (pytest.approx(0.77e-3), pytest.approx(0.77e-3), 1)


def test_trim_steps_worst_in_both_orders():
    a = np.cumsum([0.0, 0.8e-3, 0.7e-3, 0.9e-3])
    b = np.cumsum([0.0, 0.9e-3, 0.7e-3, 0.8e-3])
    for u in (a, b):
        _, smin, smax, mono = trim_steps(u)
        assert smin == pytest.approx(0.7e-3) and smax == pytest.approx(0.9e-3) and mono == 1


def test_trim_steps_non_monotonic_and_dead():
    _, smin, _, mono = trim_steps([0.0, 1e-3, 0.5e-3, 2e-3])
    assert mono == 0 and smin == pytest.approx(-0.5e-3)
    with pytest.raises(MeasError):
        trim_steps(np.zeros(64))          # the trim moves nothing (design review R1)


# ---- settling ----

def test_settle_time_exponential_known():
    from meas import settle_time
    tau = 20e-9
    t = np.linspace(0, 600e-9, 60001)
    v = 1.2 * (1 - np.exp(-t / tau))
    # 0.1% of the 1.2 V step around the final value (v at 600 ns is 1.2 V within 1e-13)
    ts = settle_time(t, v, 0.0, 600e-9, 1.2e-3)
    assert ts == pytest.approx(tau * np.log(1000), rel=0.01)


def test_settle_time_start_offset_and_sign():
    from meas import settle_time
    tau = 20e-9
    t = np.linspace(0, 600e-9, 60001)
    v = np.where(t < 100e-9, 0.0, -0.6 * (1 - np.exp(-(t - 100e-9) / tau)))
    ts = settle_time(t, v, 100e-9, 600e-9, 0.6e-3)
    assert ts == pytest.approx(tau * np.log(1000), rel=0.01)


def test_settle_time_ringing_counts_to_its_last_exit_and_bad_window_fails():
    from meas import settle_time
    t = np.linspace(0, 1e-6, 100001)
    v = np.exp(-t / 100e-9) * np.cos(2 * np.pi * t / 50e-9)   # envelope falls below 1e-3 at 690.8 ns
    ts = settle_time(t, v, 0.0, 1e-6, 1e-3)
    assert 640e-9 < ts < 691e-9
    with pytest.raises(MeasError):
        settle_time(t, v, 0.0, 2e-6, 1e-3)
    with pytest.raises(MeasError):
        settle_time(t, v, 0.0, 1e-6, 0.0)


def test_sampled_settle_known_cycles_and_offset():
    from meas import sampled_settle
    tck = 1e-6
    ts = 0.5e-6 + tck * np.arange(60)
    # a common mode that relaxes by half a cycle: error 0.16 V * 0.5^k, within 10 mV once
    # 0.16 * 0.5^k <= 0.01, i.e. from k = 4 (0.01 exactly), so just after k = 3 (0.02)
    v = 1.2 - 0.16 * 0.5 ** np.arange(60)
    t = sampled_settle(ts, v, 0.0, 0.0101, 10)
    assert ts[3] - 0 < t < ts[4]
    # counted from t_from: the same instant, less t_from; samples before t_from are ignored
    t2 = sampled_settle(ts, v, 2.0e-6, 0.0101, 10)
    assert t2 == pytest.approx(t - 2.0e-6)
    # a step down instead of up gives the same figure (sign)
    assert sampled_settle(ts, 2.4 - v, 0.0, 0.0101, 10) == pytest.approx(t)


def test_sampled_settle_refuses_unsettled_end_and_garbled():
    from meas import sampled_settle
    ts = np.arange(40) * 1e-6
    v = np.where(np.arange(40) < 35, 1.0, 1.2)   # moves 5 samples before the end
    with pytest.raises(MeasError):
        sampled_settle(ts, v, 0.0, 0.01, 10)
    assert sampled_settle(ts, v, 0.0, 0.01, 4) == pytest.approx(ts[34] + 1e-6 * 0.95, abs=1e-7)
    with pytest.raises(MeasError):
        sampled_settle(ts, v[:-1], 0.0, 0.01, 4)
    with pytest.raises(MeasError):
        sampled_settle(ts, np.where(np.arange(40) == 7, np.nan, v), 0.0, 0.01, 4)
    with pytest.raises(MeasError):
        sampled_settle(ts[::-1], v, 0.0, 0.01, 4)


def test_run_env_values_in_order():
    env = {"SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.2"}
    assert run_env("vdd", env=env) == 3.3
    assert run_env("vdd", "dvdd", env=env) == (3.3, 1.2)
    assert run_env("dvdd", "vdd", env=env) == (1.2, 3.3)


@pytest.mark.parametrize("env", [{}, {"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "3.3V"},
                                 {"SIGNOFF_VDD": "nan"}, {"SIGNOFF_VDD": "inf"}])
def test_run_env_missing_or_garbled_fails(env):
    with pytest.raises(MeasError):
        run_env("vdd", env=env)


def test_run_file_in_run_folder():
    assert run_file("mod.txt", env={"SIGNOFF_DIR": "/r/x"}) == "/r/x/mod.txt"
    assert run_file("mod.txt", env={}) == "./mod.txt"


# ---- incremental read-out (design review R9) ----

def ideal_record(vin, n):
    """bits and v1 (V) of the plan's ideal second-order loop (model/ideal_loop.py)."""
    from model.ideal_loop import record
    bits, v1 = record(vin / VREF, n)
    return bits, v1 * VREF


def test_incremental_reads_a_known_2mv_error():
    # the loop converts 0.302 V; against a 0.300 V input the read-out shows the 2 mV error
    bits, v1 = ideal_record(0.302, 100)
    for start, end in ((4, 68), (10, 90), (20, 84)):
        est = incremental_estimate(bits, v1, 0.5, VREF, start, end)
        assert abs((est - 0.300) - 2e-3) < 0.1e-3


@pytest.mark.parametrize("vin", [0.3, -0.96, 0.0123])
def test_incremental_exact_on_ideal_loop(vin):
    bits, v1 = ideal_record(vin, 100)
    assert incremental_estimate(bits, v1, 0.5, VREF, 12, 80) == pytest.approx(vin, abs=1e-9)


def test_incremental_catches_wrong_a1_sign_and_factor_two():
    bits, v1 = ideal_record(-0.96, 100)
    # a record whose v1 moves by much over it, so that a1 matters
    start = 12
    end = max(range(start + 40, 100), key=lambda e: abs(v1[e] - v1[start]))
    assert abs(v1[end] - v1[start]) > 0.1
    right = incremental_estimate(bits, v1, 0.5, VREF, start, end)
    for wrong in (-0.5, 0.25, 1.0):
        assert abs(incremental_estimate(bits, v1, wrong, VREF, start, end) - right) > 1e-3


def test_incremental_bit_sign():
    # every bit swapped reads another input: the sign of the DAC matters
    bits, v1 = ideal_record(0.3, 100)
    swapped = incremental_estimate(1 - bits, v1, 0.5, VREF, 12, 80)
    assert abs(swapped - 0.3) > 0.1


@pytest.mark.parametrize("args", [
    ([1, 0, 1], [0.0, 0.1], 0.5, VREF, 0, 1),            # unequal lengths
    ([1, 0, 1], [0.0, np.nan, 0.1], 0.5, VREF, 0, 2),    # not finite
    ([1, 2, 1], [0.0, 0.1, 0.2], 0.5, VREF, 0, 2),       # not a bit
    ([1, 0, 1], [0.0, 0.1, 0.2], 0.0, VREF, 0, 2),       # no a1
    ([1, 0, 1], [0.0, 0.1, 0.2], 0.5, VREF, 2, 2),       # empty record
    ([1, 0, 1], [0.0, 0.1, 0.2], 0.5, VREF, 0, 3),       # past the end
    ([], [], 0.5, VREF, 0, 1),                           # nothing
])
def test_incremental_garbled_fails(args):
    with pytest.raises(MeasError):
        incremental_estimate(*args)


def test_record_end_nearest_in_both_orders():
    v = np.array([0.0, 9, 9, 0.3, 0.1, 0.2, 9])
    assert record_end(v, 0, 3, 5) == 4
    w = np.array([0.0, 9, 9, 0.1, 0.3, 0.2, 9])
    assert record_end(w, 0, 3, 5) == 3
    # the window is cut at the record's end; equals give the earliest
    assert record_end(np.array([0.0, 9, 0.2, 0.2]), 0, 2, 9) == 2


def test_record_end_refuses_short_or_garbled():
    with pytest.raises(MeasError):
        record_end(np.zeros(10), 5, 5, 8)
    with pytest.raises(MeasError):
        record_end(np.array([0.0, np.inf, 0.0]), 0, 1, 2)
    with pytest.raises(MeasError):
        record_end(np.zeros(10), 0, 4, 2)


# ---- a waveform against its deck's stop time (design review R21) ----

def test_check_end_passes_a_whole_run_and_refuses_a_cut_one():
    from meas import check_end
    t = np.linspace(0.0, 26 * 976.5625e-9, 1001)
    assert check_end(t, 26 * 976.5625e-9) == pytest.approx(t[-1])
    with pytest.raises(MeasError, match="cut short"):
        check_end(t[:800], 26 * 976.5625e-9)                 # 21 of 26 cycles
    with pytest.raises(MeasError):
        check_end(t[:1], 1e-6)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(MeasError):
            check_end(t, bad)


def write_mod_record(path, vin, ncyc, cut=None):
    """A wrdata file of the whole-modulator decks (CLK, BS, V1P, V1N every 20 ns) from the
    ideal loop (model/ideal_loop.py) at vin (V): CLK falls at k tck end cycle k - 1, BS holds
    cycle k's bit from its P2 (CLK high) on, v1 changes at 0.7 of the cycle. cut: end the
    file at that time (s) instead of the deck's stop, ncyc tck."""
    from model.ideal_loop import record
    tck = 976.5625e-9
    bits, v1 = record(vin / VREF, ncyc + 1)
    v1 = v1 * VREF
    t = np.append(np.arange(0.0, ncyc * tck, 20e-9), ncyc * tck)
    if cut is not None:
        t = t[t <= cut]
    ph = t / tck
    clk = np.where(ph % 1 >= 0.5, 1.2, 0.0)
    k = np.floor(ph - 0.5).astype(int)           # the cycle whose P2 began last
    bs = np.where(k >= 0, bits[np.clip(k, 0, ncyc)] * 1.2, 0.0)
    kv = np.floor(ph - 0.7).astype(int)
    v = np.where(kv >= 0, v1[np.clip(kv, 0, ncyc)], 0.0)
    lines = [f"{a:.9e} {c} {a:.9e} {b} {a:.9e} {1.2 + x / 2:.12e} {a:.9e} {1.2 - x / 2:.12e}"
             for a, c, b, x in zip(t, clk, bs, v)]
    path.write_text("\n".join(lines) + "\n")


def test_mod_post_reads_a_whole_record_and_refuses_a_cut_one(tmp_path):
    import os
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    post = os.path.join(root, "benches", "mod_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_DVDD="1.2")
    args = [sys.executable, post, "--vin", "0.3", "--ncyc", "26", "--start", "8", "--n", "12",
            "--span", "4"]
    write_mod_record(tmp_path / "mod.txt", 0.3, 26)
    out = subprocess.run(args, env=env, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    figs = dict(ln.split(" = ") for ln in out.stdout.strip().splitlines())
    assert float(figs["err_mv"]) < 0.01                     # the ideal loop: exact
    assert float(figs["est_mv"]) == pytest.approx(300.0, abs=0.01)
    # cut at a line boundary after 21 of 26 cycles: enough cycles for the record, yet no figure
    write_mod_record(tmp_path / "mod.txt", 0.3, 26, cut=21.3 * 976.5625e-9)
    out = subprocess.run(args, env=env, capture_output=True, text=True)
    assert out.returncode != 0 and "cut short" in out.stderr
    # the deck's length stated wrong (32 against a 26-cycle run): refused too
    write_mod_record(tmp_path / "mod.txt", 0.3, 26)
    bad = args[:]
    bad[bad.index("--ncyc") + 1] = "32"
    assert subprocess.run(bad, env=env, capture_output=True).returncode != 0
