"""Tests of benches/model_params.py: block figures into the model's parameters."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from model_params import from_blocks, ParamError  # noqa: E402
from model.modulator import Params, trim_offset  # noqa: E402

LSB = 0.8e-3


def blocks(**over):
    f = {
        "trim_weights": {"w": [LSB * 2 ** k for k in range(6)], "u0": -31.5 * LSB,
                         "lsb": LSB, "cs1": 1.08e-12},
        "ota1_offset": {"vos": 2.0e-3, "gref": 1.36},
        "int1_coef": {"a1": 0.499, "jump": 0.41},
        "int2_coef": {"a2": 0.2, "b2": 0.1, "c2": 0.1},
        "comp": {"offset": 5e-3, "hyst": 1e-4},
        "ota1_swing": {"vod": [-1.1, 0.0, 0.55, 1.1, 1.5], "gain_db": [84.0, 87.0, 86.0, 81.0, 63.0]},
        "ota1_ac": {"gain_db": 87.1, "ugf": 40e6, "ib": 2.5e-6},
        "ota2_swing": {"vod": [-1.5, -1.1, 0.0, 1.1, 1.5], "gain_db": [50.0, 62.0, 66.0, 60.0, 48.0]},
        "ota1_noise": {"sw": 2.0e-16, "kf": 4.0e-12},
        "clamp_load": {"v1": 1.541, "v2": 1.443},
    }
    f.update(over)
    return f


def test_known_mapping():
    p, src = from_blocks(blocks(), 27.0)
    assert p.temp == pytest.approx(300.15)
    assert p.a1 == 0.499 and p.ci1 == pytest.approx(1.08e-12 / 0.499)
    assert (p.a2, p.b2, p.c2) == (0.2, 0.1, 0.1)
    assert p.ctrim == pytest.approx(0.36 * 1.08e-12)
    # OTA1 wired XOTA SUMP SUMN: the deck's +vos is -vos at the summing nodes; a centred
    # array adds nothing
    assert p.ota1_vos == pytest.approx(-2.0e-3)
    assert p.trim_pol == 1 and p.trim_w[5] == pytest.approx(32 * LSB)
    assert p.comp_vos == 5e-3 and p.comp_hyst == 1e-4
    assert 20 * math.log10(p.ota1_gain) == pytest.approx(87.0)
    assert dict(p.ota1_swing)[0.0] == pytest.approx(1.0)
    assert dict(p.ota1_swing)[1.5] == pytest.approx(10 ** (-24 / 20))
    assert p.ota1_sw == 2.0e-16 and p.ota1_kf == 4.0e-12
    assert src["a1"] == "int1_coef" and src["comp_vos"] == "comp"


def test_trim_base_and_polarity_both_ways():
    # an array whose zero sits half an LSB high: its base enters the offset (over gref)
    b = blocks(trim_weights={"w": [LSB * 2 ** k for k in range(6)], "u0": -31.0 * LSB,
                             "lsb": LSB, "cs1": 1.08e-12})
    p, _ = from_blocks(b, 27.0)
    assert p.ota1_vos == pytest.approx(-2.0e-3 + 0.5 * LSB / 1.36)
    # the model's offset at code c is then the circuit's u(c) plus the OTA's share
    for c in (0, 31, 32, 63):
        circuit = -31.0 * LSB + c * LSB
        assert p.ota1_vos * 1.36 + trim_offset(p, c) == pytest.approx(-2.0e-3 * 1.36 + circuit)
    # a falling array: polarity -1, weights as magnitudes
    b = blocks(trim_weights={"w": [-LSB * 2 ** k for k in range(6)], "u0": 31.5 * LSB,
                             "lsb": -LSB, "cs1": 1.08e-12})
    p, _ = from_blocks(b, 27.0)
    assert p.trim_pol == -1 and min(p.trim_w) > 0
    assert trim_offset(p, 63) < trim_offset(p, 0)


def test_partial_blocks_keep_defaults():
    p, src = from_blocks({"ota1_offset": {"vos": -1e-3, "gref": 1.3}}, -40.0)
    d = Params()
    assert p.a1 == d.a1 and p.trim_w == d.trim_w and p.comp_vos == d.comp_vos
    assert p.ota1_vos == pytest.approx(1e-3)
    assert set(src) == {"temp", "ctrim", "ota1_vos"}


@pytest.mark.parametrize("over", [
    {"ota1_offset": {"vos": float("nan"), "gref": 1.3}},
    {"ota1_offset": {"vos": 1e-3, "gref": 0.9}},
    {"int1_coef": {"a1": 0.0}},
    {"trim_weights": {"w": [LSB, -2 * LSB, 4 * LSB, 8 * LSB, 16 * LSB, 32 * LSB], "u0": 0.0,
                      "lsb": LSB, "cs1": 1.08e-12}},
    {"trim_weights": {"w": [LSB] * 5, "u0": 0.0, "lsb": LSB, "cs1": 1.08e-12}},
    {"ota1_swing": {"vod": [-1.1, 0.55, 1.1], "gain_db": [84.0, 86.0, 81.0]}},
    {"ota1_ac": {"gain_db": 87.0, "ugf": -1.0}},
    {"ota1_ac": {"gain_db": 87.0, "ugf": 40e6, "ib": 0.0}},
    {"int1_coef": {"a1": 0.5, "jump": 1.2}},
    {"clamp_load": {"v1": 0.0, "v2": 1.4}},
    {"clamp_load": {"v1": 1.5, "v2": float("nan")}},
    {"int1_coef": {"a1": 0.5, "jump": -0.1}},
    {"ota2_swing": {"vod": [-1.1, 0.5, 1.1], "gain_db": [60.0, 66.0, 60.0]}},
])
def test_garbled_figures_raise(over):
    with pytest.raises((ParamError, ValueError)):
        from_blocks(blocks(**over), 27.0)


def test_missing_key_raises():
    with pytest.raises(KeyError):
        from_blocks({"comp": {"offset": 1e-3}}, 27.0)


def test_corner_parameters_from_their_blocks():
    """R17: Ci1 follows Cs1 (the capacitor corner), the jump, the slew from OTA1's tail and
    OTA2's gain table come from the corner's own block runs."""
    p, src = from_blocks(blocks(), 105.0)
    assert p.int1_jump == 0.41 and src["int1_jump"] == "int1_coef"
    assert (p.v1_clip, p.v2_clip) == (1.541, 1.443) and src["v2_clip"] == "clamp_load"
    # tail 11 x 2.5 uA into 1.85 pF a side: 14.9 V/us differential (a factor 2 slip fails)
    assert p.int1_slew == pytest.approx(27.5e-6 / 1.85e-12, rel=1e-9)
    assert 20 * math.log10(p.ota2_gain) == pytest.approx(66.0)
    tab = dict(p.ota2_swing)
    assert tab[0.0] == pytest.approx(1.0) and tab[-1.5] == pytest.approx(10 ** (-16 / 20))
    assert tab[1.5] == pytest.approx(10 ** (-18 / 20))
    # cal runs trim_weights without int1_coef: Ci1 = Cs1 over the plan's a1, at any Cs1
    for cs1 in (0.976e-12, 1.19e-12):
        b = {"trim_weights": dict(blocks()["trim_weights"], cs1=cs1),
             "ota1_offset": {"vos": 1e-3, "gref": 1.36}}
        q, _ = from_blocks(b, 27.0)
        assert q.ci1 == pytest.approx(cs1 / 0.5) and q.cs1 == cs1


def test_describe_names_every_parameter_and_its_source():
    from model_params import describe
    import dataclasses as dc
    p, src = from_blocks(blocks(), 27.0)
    lines = describe(p, src)
    text = "\n".join(lines)
    for f in dc.fields(p):
        assert f"{f.name} <- " in text
    assert "int1_jump <- int1_coef" in text and "cp1 <- plan" in text
    assert any(ln.startswith("# ota2_swing: ") for ln in lines)
    figs = [ln for ln in lines if not ln.startswith("#")]
    assert all(ln.startswith("param_") and float(ln.split(" = ")[1]) == float(ln.split(" = ")[1])
               for ln in figs)
