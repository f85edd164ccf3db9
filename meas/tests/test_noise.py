"""Short tests of meas.noise: known shares, both orders, a silent or negative device, and
garbled or missing listings."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasError
from meas.noise import device_noise, noise_shares, ota_groups

ROOT = Path(__file__).resolve().parents[2]


def listing(devs, total=None, extra=""):
    """An ngspice-like integrated-noise listing; total defaults to the power sum."""
    if total is None:
        total = math.sqrt(sum(v * v for v in devs.values()))
    lines = [f"inoise_total = {total / 8600:.10e}", f"onoise_total = {total:.10e}"]
    for inst, v in devs.items():
        lines.append(f"onoise_total_n.{inst}.nsg13_hv_nmos = {v:.10e}")
        lines.append(f"onoise_total_n.{inst}.nsg13_hv_nmos_flicker = {0.99 * v:.10e}")
        lines.append(f"inoise_total_n.{inst}.nsg13_hv_nmos = {v / 8600:.10e}")
    lines.append("onoise_total_n.xbias.xrb.nr1_body thermal noise = 1.0e-14")
    return "\n".join(lines) + "\n" + extra


def test_known_shares():
    # powers 9 : 4 : 3 : (rest 0) -> 56.25 %, 25 %, 18.75 %
    devs = {"xota.xa": 3.0e-2, "xota.xb": 2.0e-2, "xota.xc": math.sqrt(3) * 1e-2}
    s = noise_shares(listing(devs), {"a": ["xota.xa"], "b": ["xota.xb"], "c": ["xota.xc"]})
    assert s["a"] == pytest.approx(56.25, abs=1e-6)
    assert s["b"] == pytest.approx(25.0, abs=1e-6)
    assert s["c"] == pytest.approx(18.75, abs=1e-6)


def test_power_not_amplitude():
    # two equal devices in one group against one: 2/3, not 1/2 of an amplitude sum
    devs = {"x.p": 1e-3, "x.q": 1e-3, "x.r": 1e-3}
    s = noise_shares(listing(devs), {"g": ["x.p", "x.q"], "h": ["x.r"]})
    assert s["g"] == pytest.approx(200 / 3, rel=1e-9)
    assert s["h"] == pytest.approx(100 / 3, rel=1e-9)


def test_both_orders():
    a = {"x.big": 4e-2, "x.small": 1e-2}
    b = {"x.small": 1e-2, "x.big": 4e-2}
    g = {"big": ["x.big"], "small": ["x.small"]}
    assert noise_shares(listing(a), g) == pytest.approx(noise_shares(listing(b), g))
    assert noise_shares(listing(a), g)["big"] > noise_shares(listing(a), g)["small"]


def test_rest_of_total():
    # a total larger than the listed devices leaves a rest
    s = noise_shares(listing({"x.a": 1e-2}, total=2e-2), {"a": ["x.a"]})
    assert s["a"] == pytest.approx(25.0)


def test_device_noise_parses_paths():
    total, devs = device_noise(listing({"xota.xm1": 2e-2}))
    assert total == pytest.approx(2e-2)
    assert devs == {"xota.xm1": pytest.approx(2e-2)}


@pytest.mark.parametrize("bad", [0.0, -1e-3, float("nan")])
def test_silent_or_negative_device_fails(bad):
    devs = {"x.a": 1e-2, "x.b": bad}
    with pytest.raises(MeasError):
        noise_shares(listing(devs, total=1e-2), {"a": ["x.a"], "b": ["x.b"]})


def test_missing_device_fails():
    with pytest.raises(MeasError):
        noise_shares(listing({"x.a": 1e-2}), {"a": ["x.a"], "b": ["x.missing"]})


def test_groups_over_total_fail():
    devs = {"x.a": 1e-2}
    with pytest.raises(MeasError):
        noise_shares(listing(devs), {"a": ["x.a"], "again": ["x.a"]})


@pytest.mark.parametrize("text", [
    "",
    "inoise_total = 1e-5\n",
    "onoise_total = abc\n",
    "onoise_total = 0\n",
    "onoise_total = 1e-2\nonoise_total = 1e-2\n",
    "onoise_total = 1e-2\nonoise_total_n.x.a.nsg13_hv_nmos = 1e-3\nonoise_total_n.x.a.nsg13_hv_nmos = 1e-3\n",
])
def test_garbled_listing_fails(text):
    with pytest.raises(MeasError):
        noise_shares(text, {"a": ["x.a"]})


SCHEMATIC = """* a comment
.subckt ota1 INP INN OUTP OUTN CMC VBCM IB AVDD AVSS
XMB0 IB IB AVDD AVDD sg13_hv_pmos w=6u l=2u
XMT TAIL IB AVDD AVDD sg13_hv_pmos w=66u l=2u
XM1 FN INP TAIL AVDD sg13_hv_pmos w=300u l=1u
XM2 FP INN TAIL AVDD sg13_hv_pmos w=300u l=1u
XMNAP FP VBCM AVSS AVSS sg13_hv_nmos w=40u l=6u
XMNBP FP CMC AVSS AVSS sg13_hv_nmos w=40u l=6u
XMNAN FN VBCM AVSS AVSS sg13_hv_nmos w=40u l=6u
XMNBN FN CMC AVSS AVSS sg13_hv_nmos w=40u l=6u
XMCNP OUTP VBNC FP AVSS sg13_hv_nmos w=30u l=1u
XMCNN OUTN VBNC FN AVSS sg13_hv_nmos w=30u l=1u
XMCPP OUTP VBPC XP AVDD sg13_hv_pmos w=40u l=1u
XMCPN OUTN VBPC XN AVDD sg13_hv_pmos w=40u l=1u
XMSP XP IB AVDD AVDD sg13_hv_pmos w=110u l=6u
XMSN XN IB AVDD AVDD sg13_hv_pmos w=110u l=6u
XMB2 VBCM VBCM AVSS AVSS sg13_hv_nmos w=7.2u l=6u
XCOP OUTP AVSS cap_cmim w=18.2u l=18.2u
.ends ota1
.subckt other A B
XMQ A INP B B sg13_hv_pmos w=1u l=1u
.ends other
"""

# an extracted-style netlist: renumbered, drain and source swapped on some fingers
EXTRACTED = """.subckt ota1 INP INN OUTP OUTN CMC VBCM IB AVDD AVSS
X0 fp INN tail AVDD sg13_hv_pmos ad=0.95p w=5u l=1u
X1 tail INP fn AVDD sg13_hv_pmos ad=0.95p w=5u l=1u
X4 AVSS CMC fp AVSS sg13_hv_nmos ad=3.4p w=10u l=6u
X9 fn VBCM AVSS AVSS sg13_hv_nmos ad=1.9p w=10u l=6u
X8 OUTP vbnc fp AVSS sg13_hv_nmos w=10u l=1u
X16 AVDD IB xn AVDD sg13_hv_pmos w=8.4u l=6u
X17 xp IB AVDD AVDD sg13_hv_pmos w=8.4u l=6u
X30 vbcm vbcm AVSS AVSS sg13_hv_nmos w=7.2u l=6u
X31 tail IB AVDD AVDD sg13_hv_pmos w=8u l=2u
.ends
"""


def test_groups_schematic():
    g = ota_groups(SCHEMATIC)
    assert sorted(g["pair"]) == ["xota.xm1", "xota.xm2"]
    assert sorted(g["sink"]) == ["xota.xmnan", "xota.xmnap", "xota.xmnbn", "xota.xmnbp"]
    assert sorted(g["src"]) == ["xota.xmsn", "xota.xmsp"]
    assert sorted(g["casc"]) == ["xota.xmcnn", "xota.xmcnp", "xota.xmcpn", "xota.xmcpp"]
    # the tail, the bias diodes and the other subcircuit's device belong to no group
    every = sum(g.values(), [])
    assert "xota.xmt" not in every and "xota.xmb2" not in every and "xota.xmq" not in every


def test_groups_extracted_by_connection():
    g = ota_groups(EXTRACTED)
    assert sorted(g["pair"]) == ["xota.x0", "xota.x1"]
    assert sorted(g["sink"]) == ["xota.x4", "xota.x9"]
    assert sorted(g["src"]) == ["xota.x16", "xota.x17"]
    assert g["casc"] == ["xota.x8"]


@pytest.mark.parametrize("text", [
    "",
    SCHEMATIC.replace(".subckt ota1", ".subckt ota9"),
    SCHEMATIC.replace(".ends ota1", ""),
    SCHEMATIC.replace("XMSP XP IB", "XMSP XP IBX").replace("XMSN XN IB", "XMSN XN IBX"),
])
def test_groups_bad_netlist_fails(text):
    with pytest.raises(MeasError):
        ota_groups(text)


def test_post_script_fails_without_listing(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "ota1_noise_post.py")],
                       env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "share_" not in r.stdout


def test_post_script_fails_without_netlist(tmp_path):
    devs = {f"xota.{n}": 1e-2 for n in ("xmnap", "xm1", "xmsp", "xmcnp")}
    (tmp_path / "ota1_noise_contrib.txt").write_text(listing(devs))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "ota1_noise_post.py")],
                       env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "share_" not in r.stdout


def test_post_script_reads_listing(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    devs = {}
    for inst, v in [("xota.xmnap", 4e-2), ("xota.xmnbp", 4e-2), ("xota.xmnan", 4e-2),
                    ("xota.xmnbn", 4e-2), ("xota.xm1", 3e-2), ("xota.xm2", 3e-2),
                    ("xota.xmsp", 2e-2), ("xota.xmsn", 2e-2), ("xota.xmcnp", 1e-3),
                    ("xota.xmcnn", 1e-3), ("xota.xmcpp", 1e-4), ("xota.xmcpn", 1e-4)]:
        devs[inst] = v
    (tmp_path / "ota1_noise_contrib.txt").write_text(listing(devs))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "ota1_noise_post.py")],
                       env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    # sinks 4 x 16 = 64, pair 2 x 9 = 18, sources 2 x 4 = 8 (of 90.0202 in 1e-4 V^2)
    tot = 64 + 18 + 8 + 2e-2 + 2e-4
    assert float(got["share_sink_pct"]) == pytest.approx(100 * 64 / tot, abs=0.01)
    assert float(got["share_pair_pct"]) == pytest.approx(100 * 18 / tot, abs=0.01)
    assert float(got["share_src_pct"]) == pytest.approx(100 * 8 / tot, abs=0.01)
    assert got["dev_noise_ok"] == "1"
