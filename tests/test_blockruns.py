"""Tests of benches/blockruns.py: the block runs that the model's command benches make."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import blockruns as br  # noqa: E402


def test_parse_figures_known_and_last_wins():
    text = "junk line\nvos_mv = 1.25\n  gref = 1.3e+00\nvos_mv = -2.5\nname = word\n"
    f = br.parse_figures(text)
    assert f == {"vos_mv": -2.5, "gref": 1.3}


def test_need_refuses_missing_and_nan():
    f = br.parse_figures("a = 1\nb = nan\n")
    assert br.need(f, ["a"], "x") == [1.0]
    with pytest.raises(br.BlockRunError):
        br.need(f, ["c"], "x")
    with pytest.raises(br.BlockRunError):
        br.need(f, ["b"], "x")
    assert math.isnan(f["b"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5.16e-07, timestep = 1.25e-22",
    "Error: no such vector v(x)",
    "Error on line 12 :",
    "run simulation(s) aborted",
])
def test_check_log_refuses_stops_and_errors(line):
    with pytest.raises(br.BlockRunError):
        br.check_log("Circuit: x\n" + line + "\n", "deck")


def test_check_log_passes_notes_and_warnings():
    br.check_log("Note: Starting dynamic gmin stepping\nWarning: vector x\nvos_mv = 1\n", "deck")


def test_make_deck_inlines_project_includes_and_keeps_title():
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}
    text = br.make_deck("benches/model_replay.sp", env, params={"ncyc": 16})
    lines = text.splitlines()
    assert lines[0].startswith("model_replay:")
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    assert ".subckt modulator" in text.lower()      # ip/modulator.sp written in
    assert "VHINT" in text.upper()                   # benches/hints.inc through mod_body.inc
    assert not any(ln.strip().lower().startswith(".include benches/") for ln in lines)
    # the override comes after the deck's own .param and before .control
    i_over = lines.index(".param ncyc=16")
    i_ctrl = next(i for i, ln in enumerate(lines) if ln.strip().lower() == ".control")
    i_own = next(i for i, ln in enumerate(lines) if "ncyc=14" in ln)
    assert i_own < i_over < i_ctrl


def test_make_deck_refuses_without_signoff_and_missing_file():
    with pytest.raises(br.BlockRunError):
        br.make_deck("benches/model_replay.sp", {})
    env = {"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n"}
    with pytest.raises(br.BlockRunError):
        br.make_deck("benches/no_such_deck.sp", env)


def test_check_log_passes_operating_point_warnings():
    br.check_log("Warning: singular matrix:  check node n.x1#noi\n"
                 "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n", "deck")
