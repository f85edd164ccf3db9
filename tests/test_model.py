"""The behavioural model (model/modulator.py, model/sndr.py) against known answers.

Each case states its known answer and why its tolerance catches a factor of 2, a swapped
sign or a wrong transfer. The plan's coefficients are typed in here (a1 = 1/2, a2 = 1/5,
b2 = c2 = 1/10, VREF = 1.2 V), not taken from the model.
"""

import dataclasses
import math

import numpy as np
import pytest

from meas import incremental_estimate
from model.ideal_loop import record
from model.modulator import (K_B, ModelError, Params, flicker_noise, gain_table, ideal_params,
                             run, trim_offset)
from model.sndr import dr_db, sine, sndr_at

A1, A2, B2, C2, VREF, FS, OSR = 0.5, 0.2, 0.1, 0.1, 1.2, 1.024e6, 256
IDEAL = ideal_params()
U_DC = 0.3 + math.pi * 1e-3        # a DC input off the ideal loop's rational lattice (no ties)


def ideal(**kw):
    return dataclasses.replace(IDEAL, **kw)


def levels(bits):
    return np.where(bits == 1, VREF, -VREF)


def psd(x, fs, nseg):
    """One-sided density (V^2/Hz), Welch: Hann segments of nseg, half overlapping."""
    w = np.hanning(nseg)
    step = nseg // 2
    segs = [x[i:i + nseg] for i in range(0, x.size - nseg + 1, step)]
    p = np.mean([np.abs(np.fft.rfft((s - s.mean()) * w)) ** 2 for s in segs], axis=0)
    return np.fft.rfftfreq(nseg, 1.0 / fs), 2.0 * p / (fs * np.sum(w ** 2))


# ---- the ideal loop ----

def test_ideal_params_reproduce_ideal_loop():
    n = 5000
    b, v1, _ = run(IDEAL, np.full(n, U_DC), 0, 1)
    bb, vv = record(U_DC / VREF, n)
    assert np.array_equal(b, bb)
    assert np.max(np.abs(v1 - vv * VREF)) < 1e-9


def inband_quantisation(p, amp_dbfs=-20.0, n=1 << 16):
    """In-band (bins 3..2 kHz) power of d - u, Hann window, and the variance of the
    quantisation error e = d - v2/(a1 a2) that the plan's loop shapes by (1 - z^-1)^2."""
    k = 47
    u = sine(p, amp_dbfs, n, k)
    b, _, v2 = run(p, u, 0, 1)
    d, u, v2 = levels(b)[-n:], u[-n:], v2[-n:]
    e = d - v2 / (A1 * A2)
    w = np.hanning(n)
    x = d - u
    s = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2 * 2.0 / (n * np.sum(w ** 2))
    kband = int(2000.0 / FS * n)
    return s[3:kband + 1].sum(), e.var()


def test_quantisation_noise_second_order_theory():
    # With b2 = c2 = a1 a2 and e = d - v2/(a1 a2), the loop's equations give d = u +
    # (1 - z^-1)^2 e exactly (architecture section 1). For a white e of variance s2 the
    # in-band power is s2 pi^4 / (5 OSR^5) (|1 - z^-1|^4 ~ (2 pi f/fs)^4, integrated to
    # fs/(2 OSR)); with e from the 1-bit levels alone (Delta = 2 VREF, s2 = Delta^2/12) it is
    # the textbook figure. Tolerance +-1.5 dB on both: the ideal loop reads +0.04 dB and
    # +0.6 dB at -20 dBFS (scratch run); against e's variance, a1 or a2 doubled reads -6.5 dB
    # and a1 halved +5.5 dB, and a b2 or c2 off by 2 or b2 of the wrong sign leaves signal in
    # d - u (STF != 1): +35 to +48 dB (the next test).
    p_in, s2 = inband_quantisation(IDEAL)
    theory = s2 * math.pi ** 4 / (5.0 * OSR ** 5)
    textbook = (2 * VREF) ** 2 / 12.0 * math.pi ** 4 / (5.0 * OSR ** 5)
    assert abs(10 * math.log10(p_in / theory)) < 1.5
    assert abs(10 * math.log10(p_in / textbook)) < 1.5


@pytest.mark.parametrize("bad", [dict(a1=1.0), dict(a1=0.25), dict(a2=0.4), dict(b2=0.2),
                                 dict(b2=0.05), dict(c2=0.2), dict(c2=0.05), dict(b2=-0.1)])
def test_quantisation_check_catches_wrong_coefficients(bad):
    p_in, s2 = inband_quantisation(ideal(**bad))
    theory = s2 * math.pi ** 4 / (5.0 * OSR ** 5)
    assert abs(10 * math.log10(p_in / theory)) > 1.5


def test_stf_is_one_at_dc_and_v1_carries_no_signal():
    # STF = 1: the bits' incremental estimate is the input; v1 = -a1 (1 - z^-1) E: its mean
    # is near 0 (under 2 mV) where a wrong sign of b2 (Cff's input) gives a mean of about u.
    n = 1 << 15
    b, v1, _ = run(IDEAL, np.full(n, U_DC), 0, 1)
    assert abs(incremental_estimate(b, v1, A1, VREF, 0, n - 1) - U_DC) < 1e-12
    assert abs(v1.mean()) < 2e-3
    for bad in (dict(b2=-B2), dict(c2=-C2)):
        _, v1w, _ = run(ideal(**bad), np.full(n, U_DC), 0, 1)
        assert abs(v1w.mean()) > 0.25


def test_stf_with_wrong_b2_sign_puts_the_input_on_v1():
    # int2's mean: a2 m1 + b2 u - c2 u = 0 -> m1 = (c2 - b2) u / a2 = u for b2 = -c2
    n = 1 << 15
    _, v1, _ = run(ideal(b2=-B2), np.full(n, U_DC), 0, 1)
    assert abs(v1.mean() / U_DC - 1.0) < 0.05


# ---- finite gain ----

def leak_and_gain(a, cs, ct, ci, cp):
    """Written out again from the charge balance of the docstring: Ct vx - Ci vo = q - Ci J
    with vx = e - vo/A, q kept in the hold phase."""
    ctot = cs + ct + ci + cp
    den = ci + ctot / a
    return (ci + (ci + cp) / a) / den, ci / den, (cs + ct) / den


def test_finite_gain_replay_follows_the_leak_equation():
    a, cs, ct, ci, cp, vos = 100.0, 1.08e-12, 0.4e-12, 2.16e-12, 0.75e-12, 3e-3
    p = ideal(ota1_gain=a, cs1=cs, ctrim=ct, ci1=ci, cp1=cp, ota1_vos=vos)
    n = 3000
    rng = np.random.default_rng(7)
    y = rng.integers(0, 2, n)
    u = 0.2 + 0.3 * np.sin(np.arange(n) / 37.0)
    _, v1, _ = run(p, u, 0, 1, y=y)
    lk, g, go = leak_and_gain(a, cs, ct, ci, cp)
    want, v = np.empty(n), 0.0
    for k in range(n):
        v = lk * v + g * A1 * (u[k] - levels(y[k])) + go * vos
        want[k] = v
    assert np.max(np.abs(v1 - want)) < 1e-9
    # and the leak is no factor of 2 away from 1 - Cs/(A Ci) in the first place
    assert abs((1 - lk) / ((cs + ct) / (a * ci)) - 1) < 0.02


def test_finite_gain_moves_dc_estimate_by_predicted_amount():
    # int2 ideal, OTA1 gain 100: in the mean, (1 - p) m1 = g a1 (u - md) and
    # a2 m1 + b2 u - c2 md = 0, so md = u (g a1 a2 + (1 - p) b2) / (g a1 a2 + (1 - p) c2).
    # Without feedforward (b2 = 0) that moves +0.3 V by about -2 mV; with b2 = c2 by 0.
    a, cs, ct, ci, cp = 100.0, 1.08e-12, 0.4e-12, 2.16e-12, 0.75e-12
    lk, g, _ = leak_and_gain(a, cs, ct, ci, cp)
    n, skip, u = 1 << 18, 1000, 0.3
    for b2, want_mv in ((0.0, None), (C2, 0.0)):
        p = ideal(ota1_gain=a, cs1=cs, ctrim=ct, ci1=ci, cp1=cp, b2=b2)
        b, _, _ = run(p, np.full(n, u), 0, 1)
        md = levels(b[skip:]).mean()
        pred = u * (g * A1 * A2 + (1 - lk) * b2) / (g * A1 * A2 + (1 - lk) * C2) - u
        if want_mv is None:
            assert pred < -1.5e-3
        assert abs((md - u) - pred) < 0.05e-3


def test_gain_table_integrates_inverse_gain():
    # A(v) = 1000 (1 - v/2) on 0..1 V, held beyond: F(1) = 2 ln 2 / 1000, F(-1) = -1/1000,
    # F(2) = F(1) + 1/500
    v0, dv, f, inv = gain_table(1000.0, ((0.0, 1.0), (1.0, 0.5)), VREF)
    grid = v0 + dv * np.arange(f.size)
    assert abs(np.interp(1.0, grid, f) / (2 * math.log(2) / 1000) - 1) < 1e-5
    assert abs(np.interp(-1.0, grid, f) + 1e-3) < 1e-9
    assert abs(np.interp(2.0, grid, f) - (2 * math.log(2) / 1000 + 2e-3)) < 1e-8
    assert np.all(gain_table(math.inf, None, VREF)[2] == 0)


# ---- settling ----

def settle_case(**kw):
    p = ideal(cs1=1.08e-12, ctrim=0.387e-12, ci1=2.16e-12, cp1=0.75e-12, **kw)
    # cycle 0: u = 0.6 V, y = 0: J = a1 (0.6 + 1.2) = 0.9 V; cycle 1: u = d: J = 0
    _, v1, _ = run(p, np.array([0.6, VREF]), 0, 1, y=[0, 1])
    return p, v1


def test_linear_settling_and_wrong_way_jump():
    _, v1 = settle_case(int1_tau=50e-9, int1_t=100e-9)
    assert abs(v1[0] - 0.9 * (1 - math.exp(-2))) < 1e-12
    _, v1 = settle_case(int1_tau=50e-9, int1_t=100e-9, int1_jump=0.5)
    assert abs(v1[0] - (0.9 - 1.35 * math.exp(-2))) < 1e-12


def test_slewing_and_the_charge_left_on_cs1():
    # slew 5 V/us, tau 20 ns: slewing lasts (0.9 - 0.1)/5e6 = 160 ns
    p, v1 = settle_case(int1_tau=20e-9, int1_slew=5e6, int1_t=100e-9)
    assert abs(v1[0] - 0.5) < 1e-12                      # still slewing: 0.9 - 0.4 left
    # Cs1 and the trim array leave P2 with their share of the 0.4 V error: the next cycle
    # (J = 0) ends at 0.9 - 0.4 (Cs1 + Ctrim)/(Cs1 + Ctrim + Ci1 + Cp1)
    share = (p.cs1 + p.ctrim) / (p.cs1 + p.ctrim + p.ci1 + p.cp1)
    assert abs(v1[1] - (0.9 - 0.4 * share)) < 1e-12
    _, v1 = settle_case(int1_tau=20e-9, int1_slew=5e6, int1_t=300e-9)
    assert abs(v1[0] - (0.9 - 0.1 * math.exp(-7))) < 1e-12


# ---- replay ----

def test_replay_ideal_is_exact_in_both_encodings():
    n = 4000
    rng = np.random.default_rng(3)
    y01 = rng.integers(0, 2, n)
    u = 0.5 * np.sin(np.arange(n) / 11.0)
    b1, v1, _ = run(IDEAL, u, 0, 1, y=y01)
    b2, v1b, _ = run(IDEAL, u, 0, 1, y=2 * y01 - 1)
    assert np.array_equal(b1, y01) and np.array_equal(b2, y01)
    assert np.array_equal(v1, v1b)
    prev = np.concatenate(([0.0], v1[:-1]))
    assert np.max(np.abs(v1 - (prev + A1 * (u - levels(y01))))) < 1e-12


# ---- noise ----

@pytest.mark.parametrize("temp", [233.15, 378.15])
def test_ktc_noise_rms(temp):
    # 4kT(Cs1 + Ctrim)/Cs1^2 at int1's input and 4kT(Cs2 + Cff)/Ci2^2 at v2, a cycle (two
    # sides, two phases); 2^16 samples give the rms to 0.3 %: 2 % tolerance, where a missing
    # side or phase is 41 % off
    p = ideal(temp=temp, ctrim=0.387e-12)
    n = 1 << 16
    rng = np.random.default_rng(11)
    y = rng.integers(0, 2, n)
    u = np.full(n, 0.1)
    _, v1, v2 = run(p, u, 0, 5, y=y)
    d = levels(y)
    n1 = np.diff(np.concatenate(([0.0], v1))) / A1 - (u - d)
    want1 = math.sqrt(4 * K_B * temp * (p.cs1 + p.ctrim)) / p.cs1
    assert abs(n1.std() / want1 - 1) < 0.02
    v1p = np.concatenate(([0.0], v1[:-1]))
    dp = np.concatenate(([VREF], d[:-1]))
    n2 = np.diff(np.concatenate(([0.0], v2))) - (A2 * v1p + B2 * u - C2 * dp)
    want2 = math.sqrt(4 * K_B * temp * (p.cs2 + p.cff)) / p.ci2
    assert abs(n2.std() / want2 - 1) < 0.02


def test_flicker_generator_slope_and_level():
    kf = 3e-12
    x = flicker_noise(1 << 18, kf, FS, np.random.default_rng(2))
    f, s = psd(x, FS, 1 << 14)
    band = (f >= 125) & (f <= 100e3)
    slope = np.polyfit(np.log(f[band]), np.log(s[band]), 1)[0]
    assert abs(slope + 1) < 0.05
    mid = (f >= 200) & (f <= 20e3)
    assert abs(np.mean(s[mid] * f[mid] / kf) - 1) < 0.05


def test_flicker_generator_is_seeded():
    a = flicker_noise(5000, 1e-12, FS, np.random.default_rng(4))
    b = flicker_noise(5000, 1e-12, FS, np.random.default_rng(4))
    c = flicker_noise(5000, 1e-12, FS, np.random.default_rng(5))
    assert np.array_equal(a, b) and not np.array_equal(a, c)


def test_ota1_noise_density_in_the_loop():
    # OTA1's e enters int1 as (Cs1 + Ctrim + Ci1 + Cp1) e[n] - (Ci1 + Cp1) e[n-1] (over Cs1 at
    # the input); with nbw = fs/2 its white part has the density Sw: the recovered input
    # noise must show |H|^2 (Sw + Kf/f), H -> (Cs1 + Ctrim)/Cs1 in band. Band averages of a
    # 2^19-cycle record: 250 Hz - 2 kHz within 15 % (10 seeds read -3..+7 %, scratch run),
    # 2-20 kHz and 100-200 kHz within 5 % (-2..+1 %); a factor 2 or a missing
    # (Cs1 + Ctrim)/Cs1 (1.36^2) is far outside
    sw, kf = 4e-16, 3e-12
    p = ideal(ota1_sw=sw, ota1_kf=kf, ota1_nbw=FS / 2, ctrim=0.387e-12, cp1=0.75e-12)
    n = 1 << 19
    y = np.random.default_rng(8).integers(0, 2, n)
    u = np.zeros(n)
    _, v1, _ = run(p, u, 0, 9, y=y)
    w = np.diff(np.concatenate(([0.0], v1))) / A1 - (u - levels(y))
    f, s = psd(w, FS, 1 << 13)
    ctot, cic = p.cs1 + p.ctrim + p.ci1 + p.cp1, p.ci1 + p.cp1
    h2 = np.abs(ctot - cic * np.exp(-2j * np.pi * f / FS)) ** 2 / p.cs1 ** 2
    want = h2 * (sw + kf / np.maximum(f, 1.0))
    for lo, hi, tol in ((250, 2000, 0.15), (2000, 20e3, 0.05), (100e3, 200e3, 0.05)):
        sel = (f >= lo) & (f <= hi)
        assert abs(s[sel].mean() / want[sel].mean() - 1) < tol, (lo, hi)


# ---- trim, offsets ----

W_UNEQUAL = tuple(0.8e-3 * 2 ** k * (1 + dk) for k, dk in
                  enumerate((0.03, -0.02, 0.05, -0.04, 0.01, 0.02)))


@pytest.mark.parametrize("pol", [1, -1])
def test_trim_codes_add_their_offset(pol):
    w = W_UNEQUAL
    s = sum(w)
    want = {0: -s / 2, 31: s / 2 - w[5], 32: w[5] - s / 2, 63: s / 2}
    p = ideal(trim_w=w, trim_pol=pol)
    n = 1 << 14
    for code, off in want.items():
        assert abs(trim_offset(p, code) - pol * off) < 1e-15
        b, v1, _ = run(p, np.zeros(n), code, 1)
        est = incremental_estimate(b, v1, A1, VREF, 0, n - 1)
        assert abs(est - pol * off) < 1e-9, code


def test_per_cycle_code():
    p = ideal(trim_w=W_UNEQUAL)
    n = 4000
    code = np.where(np.arange(n) < n // 2, 0, 63)
    b, v1, _ = run(p, np.zeros(n), code, 1)
    s = sum(W_UNEQUAL)
    assert abs(incremental_estimate(b, v1, A1, VREF, 0, n // 2 - 1) + s / 2) < 1e-9
    assert abs(incremental_estimate(b, v1, A1, VREF, n // 2, n - 1) - s / 2) < 1e-9


def test_ota1_offset_gain_is_cs1_plus_ctrim_over_cs1():
    # (Cs1 + Ctrim)/Cs1, whatever Cp1 (it carries no charge a cycle)
    vos, cs, ct = 2e-3, 1.08e-12, 0.4e-12
    n = 1 << 14
    for cp in (0.0, 2e-12):
        p = ideal(ota1_vos=vos, cs1=cs, ctrim=ct, cp1=cp)
        b, v1, _ = run(p, np.zeros(n), 0, 1)
        est = incremental_estimate(b, v1, A1, VREF, 0, n - 1)
        assert abs(est - vos * (cs + ct) / cs) < 1e-9


# ---- comparator ----

def test_comparator_hysteresis_and_offset_decide_first_cycles():
    vos, h = 5e-3, 20e-3
    # cycle 0 (last decision 1, so threshold vos - h/2 = -5 mV): v2[0] = v2_0 - c2 VREF
    for x, with_h, without_h in ((-4e-3, 1, 0), (-6e-3, 0, 0), (6e-3, 1, 1)):
        for hh, want in ((h, with_h), (0.0, without_h)):
            b, _, v2 = run(ideal(comp_vos=vos, comp_hyst=hh), np.zeros(1), 0, 1,
                           v2_0=C2 * VREF + x)
            assert abs(v2[0] - x) < 1e-15 and b[0] == want
    # cycle 1 after a 0 (threshold vos + h/2 = +15 mV): v2[1] = -0.26 + 0.1 u1 = +14 mV
    u = np.array([0.0, 2.74])
    for hh, want in ((h, 0), (0.0, 1)):
        b, _, v2 = run(ideal(comp_vos=vos, comp_hyst=hh), u, 0, 1, v2_0=C2 * VREF - 0.5)
        assert b[0] == 0 and abs(v2[1] - 14e-3) < 1e-12 and b[1] == want


def test_comparator_thresholds_hold_through_a_noisy_run():
    vos, h = 10e-3, 30e-3
    p = dataclasses.replace(Params(), comp_vos=vos, comp_hyst=h)
    u = sine(p, -6.0, 1 << 14, k=11)
    b, _, v2 = run(p, u, 32, 3)
    prev = np.concatenate(([1], b[:-1]))
    thr = np.where(prev == 1, vos - h / 2, vos + h / 2)
    assert np.array_equal(b, (v2 >= thr).astype(b.dtype))
    band = (v2 >= vos - h / 2) & (v2 < vos + h / 2)
    assert band.sum() > 50 and np.array_equal(b[band], prev[band])


@pytest.mark.parametrize("vos", [0.037, -0.021])
def test_comparator_offset_only_shifts_v2(vos):
    # int2 integrates increments only: the same run shifted by vos, v2_0 = vos
    n = 1 << 14
    u = np.full(n, U_DC)
    b0, v10, v20 = run(IDEAL, u, 0, 1)
    b1, v11, v21 = run(ideal(comp_vos=vos), u, 0, 1, v2_0=vos)
    assert np.array_equal(b0, b1)
    assert np.max(np.abs(v21 - vos - v20)) < 1e-12 and np.max(np.abs(v11 - v10)) < 1e-12


# ---- seeds and switches ----

def test_seed_repeats_and_another_differs():
    p = Params()
    u = sine(p, -6.0, 1 << 12, k=3)
    r1 = run(p, u, 32, 5)
    r2 = run(p, u, 32, 5)
    r3 = run(p, u, 32, 6)
    assert all(np.array_equal(a, b) for a, b in zip(r1, r2))
    assert not np.array_equal(r1[0], r3[0])
    q1 = run(p, u, 32, 5, noise=False)
    q2 = run(p, u, 32, 6, noise=False)
    assert all(np.array_equal(a, b) for a, b in zip(q1, q2))


# ---- SNDR and dynamic range ----

def test_sndr_of_ideal_loop():
    # architecture section 1: 99-100 dB at -6 dBFS for the ideal loop (scratch run 99.1 dB)
    assert 97.0 < sndr_at(IDEAL, -6.0, 1) < 102.0


def test_sndr_and_dr_with_known_white_noise():
    # kT/C made dominant (Cs1 = 50 fF for the noise only; a1 stays 1/2): its variance a cycle
    # s2 = 4kT/Cs1 spreads white over fs/2; meas.sndr_db counts bins 3..128 but the 7 of the
    # signal: 119 bins of fs/N, each 2 s2 / fs. With quantisation (about 4.7 uV) beside it.
    # One seed's figure scatters by about +-0.8 dB (119 Hann bins; seeds 1-8 read -0.8..+0.8
    # dB, scratch run): the mean of four seeds within 1 dB; a factor 2 in power is 3 dB
    p = ideal(temp=300.0, cs1=50e-15)
    n = 1 << 16
    s2 = 4 * K_B * 300.0 / 50e-15
    noise = s2 * 2.0 / n * 119 + (4.7e-6) ** 2
    seeds = (1, 2, 3, 4)
    want = 10 * math.log10((0.5 * VREF) ** 2 / 2 / noise)
    assert abs(np.mean([sndr_at(p, -6.0, s) for s in seeds]) - want) < 1.0
    runs = [dr_db(p, s) for s in seeds]
    assert abs(np.mean([r[0] for r in runs]) - 10 * math.log10(VREF ** 2 / 2 / noise)) < 1.0
    assert all(np.all(np.diff(r[1]) > 5) for r in runs)


# ---- garbled inputs ----

@pytest.mark.parametrize("kw", [dict(cs1=-1e-12), dict(ci1=0.0), dict(ctrim=-1e-15),
                                dict(ota1_gain=-10.0), dict(ota1_gain=float("nan")),
                                dict(trim_w=(1e-3,) * 5), dict(trim_pol=0), dict(temp=-1.0),
                                dict(ota1_swing=((1.0, 1.0), (0.0, 1.0))),
                                dict(ota1_swing=((0.0, 1.0), (1.0, 0.0))), dict(a1=0.0),
                                dict(int1_tau=float("inf")), dict(vref=0.0)])
def test_garbled_parameters_raise(kw):
    with pytest.raises(ModelError):
        run(dataclasses.replace(Params(), **kw), np.zeros(10), 32, 1)


@pytest.mark.parametrize("args", [
    (np.zeros(10), 64, 1, None), (np.zeros(10), -1, 1, None), (np.zeros(10), 3.5, 1, None),
    (np.array([0.0, np.nan, 0.0]), 32, 1, None), (np.array([]), 32, 1, None),
    (np.zeros((2, 2)), 32, 1, None), (np.zeros(10), np.zeros(9, dtype=int), 1, None),
    (np.zeros(3), 32, 1, [0, 2, 1]), (np.zeros(3), 32, 1, [0, 1]),
    (np.zeros(3), 32, 1, [-1, 0, 1]), (np.zeros(3), 32, -1, None), (np.zeros(3), 32, 1.5, None),
])
def test_garbled_inputs_raise(args):
    u, code, seed, y = args
    with pytest.raises(ModelError):
        run(Params(), u, code, seed, y=y)


def test_sndr_inputs_raise():
    with pytest.raises(ModelError):
        sine(IDEAL, 1.0)
    with pytest.raises(ModelError):
        sine(IDEAL, -6.0, k=48)
    with pytest.raises(ModelError):
        dr_db(IDEAL, 1, amps=(-60.0,))


# ---- reset (RSTI) ----

def test_reset_restarts_the_loop_and_keeps_the_offset():
    # ideal, no offset: the cycles after a reset cycle are a fresh run (its decision on
    # v2 = 0 is a 1, the fresh run's last decision)
    n, k = 3000, 1700
    u = 0.4 * np.sin(np.arange(n) / 23.0) + 0.01
    rst = np.zeros(n, dtype=int)
    rst[k] = 1
    b, v1, v2 = run(IDEAL, u, 0, 1, rst=rst)
    bf, v1f, v2f = run(IDEAL, u[k + 1:], 0, 1)
    assert v1[k] == 0 and v2[k] == 0 and b[k] == 1
    assert np.array_equal(b[k + 1:], bf) and np.max(np.abs(v1[k + 1:] - v1f)) < 1e-12
    # with an OTA1 offset, v1 sits at it during reset (A = 1000: A/(A + 1) of it)
    _, v1o, _ = run(ideal(ota1_vos=4e-3, ota1_gain=1000.0), u, 0, 1, rst=rst)
    assert abs(v1o[k] - 4e-3 * 1000 / 1001) < 1e-12
    with pytest.raises(ModelError):
        run(IDEAL, u, 0, 1, rst=rst[:-1])
    with pytest.raises(ModelError):
        run(IDEAL, u, 0, 1, rst=2 * rst)


def _recovery(v1, v2, lim1, lim2, end):
    """Cycles after `end` until |v1| and |v2| stay within 1.05 times their limits."""
    ok = (np.abs(v1) <= 1.05 * lim1) & (np.abs(v2) <= 1.05 * lim2)
    for k in range(end, ok.size):
        if ok[k:].all():
            return k - end
    return None


def test_state_clamps_bound_the_integrators_and_recover():
    """+1.4 V (beyond the +-1.2 V full scale) for 64 cycles, then +0.3 V: with the clamps
    across Ci1 and Ci2 at 1.5 V, |v1| and |v2| never pass 1.5 V and the loop is back inside
    its +0.3 V swing within 8 cycles; without them v2 runs beyond 10 V and has not recovered
    40 cycles later."""
    u = np.r_[np.full(40, 0.3), np.full(64, 1.4), np.full(60, 0.3)]
    ref_b, ref1, ref2 = run(Params(), np.full(u.size, 0.3), 32, 1)
    lim1, lim2 = np.abs(ref1).max(), np.abs(ref2).max()
    pc = dataclasses.replace(Params(), v1_clip=1.5, v2_clip=1.5)
    _, v1, v2 = run(pc, u, 32, 1)
    assert np.abs(v1).max() <= 1.5 + 1e-12 and np.abs(v2).max() <= 1.5 + 1e-12
    assert np.abs(v2).max() > 1.45          # the clamp was reached
    rec = _recovery(v1, v2, lim1, lim2, 104)
    assert rec is not None and rec <= 8
    _, w1, w2 = run(Params(), u, 32, 1)
    assert np.abs(w2).max() > 10.0
    rec0 = _recovery(w1, w2, lim1, lim2, 104)
    assert rec0 is None or rec0 > 40


def test_a_clamp_only_on_int2_acts_on_int2():
    u = np.r_[np.full(10, 0.3), np.full(30, -1.4)]
    _, v1, v2 = run(dataclasses.replace(Params(), v2_clip=1.0), u, 32, 1)
    assert np.abs(v2).max() <= 1.0 + 1e-12 and np.abs(v1).max() > 1.0


@pytest.mark.parametrize("kw", [dict(v1_clip=0.0), dict(v2_clip=-1.0),
                                dict(v1_clip=float("nan")), dict(ota2_swing=((0.0, -1.0),))])
def test_garbled_clamps_and_ota2_table_raise(kw):
    with pytest.raises(ModelError):
        run(dataclasses.replace(Params(), **kw), np.zeros(4), 32, 1)


def test_noise_rows_over_seeds_are_the_mean_and_spread():
    from model.sndr import over_seeds
    p = Params()
    sn, lines = over_seeds(p, [3, 4, 5])
    each = [sndr_at(p, -6.0, s) for s in (3, 4, 5)]
    figs = dict(ln.split(" = ") for ln in lines)
    assert float(figs["sndr_db"]) == pytest.approx(np.mean(each), abs=0.006)
    assert float(figs["sndr_db_min"]) == pytest.approx(min(each), abs=0.006)
    assert float(figs["sndr_db_max"]) == pytest.approx(max(each), abs=0.006)
    assert max(each) > min(each)             # the seeds differ
    assert figs["noise_seeds"] == "3" and figs["seed_first"] == "3"
    for bad in ([1], [2, 2], []):
        with pytest.raises(ModelError):
            over_seeds(p, bad)
