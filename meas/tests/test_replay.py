"""Tests of meas.replay: the per-cycle record of a whole-modulator run, and the replay error."""

import numpy as np
import pytest

from meas import MeasError, cycle_record, replay_error

TCK = 1e-6
DVDD = 1.2


def synth(bits, v1, n_pts=200):
    """A run of len(bits) cycles: CLK high in the second half of each cycle (falls at
    (k + 1) TCK), BS holding bit k from mid-cycle k to mid-cycle k + 1, v1p - v1n holding
    v1[k] from the fall of cycle k onwards (common mode 1.2 V)."""
    n = len(bits)
    t = np.linspace(0, (n + 0.5) * TCK, int((n + 0.5) * n_pts) + 1)
    phase = (t / TCK) % 1.0
    clk = np.where(phase >= 0.5, DVDD, 0.0)
    idx_bs = np.clip(np.floor(t / TCK - 0.5).astype(int), 0, n - 1)
    bs = np.where(np.asarray(bits)[idx_bs] > 0, DVDD, 0.0)
    idx_v = np.floor(t / TCK).astype(int) - 1
    v = np.where(idx_v >= 0, np.asarray(v1)[np.clip(idx_v, 0, n - 1)], 0.0)
    return t, clk, bs, 1.2 + v / 2, 1.2 - v / 2


def test_cycle_record_known_bits_and_v1():
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    v1 = [0.1, -0.2, 0.35, -0.05, 0.25, -0.4, 0.15, 0.3]
    t, clk, bs, vp, vn = synth(bits, v1)
    b, v = cycle_record(t, clk, bs, vp, vn, DVDD)
    assert list(b) == bits[: len(b)]
    assert len(b) >= 7
    assert np.allclose(v, v1[: len(v)], atol=1e-9)


def test_cycle_record_swapped_sides_change_sign():
    bits = [1, 0, 1, 1]
    v1 = [0.2, -0.1, 0.3, 0.4]
    t, clk, bs, vp, vn = synth(bits, v1)
    _, v = cycle_record(t, clk, bs, vn, vp, DVDD)
    assert np.allclose(v, -np.asarray(v1[: len(v)]), atol=1e-9)


def test_cycle_record_refuses_no_clock_and_bad_levels():
    t, clk, bs, vp, vn = synth([1, 0, 1, 0], [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasError):
        cycle_record(t, np.zeros_like(clk), bs, vp, vn, DVDD)
    with pytest.raises(MeasError):
        cycle_record(t, clk, np.full_like(bs, DVDD / 2), vp, vn, DVDD)


def test_replay_error_known_and_worst_in_both_orders():
    a = np.array([0.0, 0.1, 0.2, 0.3])
    b = np.array([0.0, 0.1 + 0.012, 0.2 - 0.036, 0.3])
    pct, k = replay_error(a, b, 1.2)
    assert pct == pytest.approx(3.0)
    assert k == 2
    pct2, k2 = replay_error(b[::-1], a[::-1], 1.2)
    assert pct2 == pytest.approx(3.0)
    assert k2 == 1
    # a factor of 2 in the full scale is seen
    assert replay_error(a, b, 2.4)[0] == pytest.approx(1.5)


@pytest.mark.parametrize("a,b,fs", [
    ([0.1, 0.2], [0.1], 1.2),
    ([], [], 1.2),
    ([0.1, np.nan], [0.1, 0.2], 1.2),
    ([0.1, 0.2], [0.1, 0.2], 0.0),
])
def test_replay_error_refuses_garbled(a, b, fs):
    with pytest.raises(MeasError):
        replay_error(a, b, fs)
