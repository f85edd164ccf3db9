"""benches/fsm_flow.py's reading of the flow's reports.

The cases in tests/cases/fsm_flow_* are typed in, in the formats of OpenSTA's log
(flow/sta.tcl), the flow's metrics files (5_2_route.json, 6_report.json) and a KLayout
report database, with values chosen here so that each term can be told apart.
"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("fsm_flow", ROOT / "benches" / "fsm_flow.py")
fsm_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fsm_flow)
FlowError = fsm_flow.FlowError

STA = (CASES / "fsm_flow_sta.log").read_text()
ROUTE = (CASES / "fsm_flow_route.json").read_text()
FINISH = (CASES / "fsm_flow_finish.json").read_text()
LYRDB = (CASES / "fsm_flow_drc.lyrdb").read_text()


# ---- OpenSTA's log ----

def test_sta_known_slacks():
    assert fsm_flow.parse_sta(STA, "case") == (292.3637, 0.1197)


def test_sta_lines_in_the_other_order_keep_their_kind():
    text = STA.replace("worst slack max 292.3637\nworst slack min 0.1197",
                       "worst slack min -0.0420\nworst slack max 5.5000")
    assert fsm_flow.parse_sta(text, "case") == (5.5, -0.042)


def test_sta_negative_slack_is_read_with_its_sign():
    text = STA.replace("worst slack min 0.1197", "worst slack min -0.1197")
    assert fsm_flow.parse_sta(text, "case")[1] == -0.1197


@pytest.mark.parametrize("old, new", [
    ("worst slack max 292.3637\n", ""),                             # missing
    ("worst slack min 0.1197", "worst slack min INF"),              # no path
    ("worst slack min 0.1197", "worst slack min 0.1x97"),           # garbled
    ("worst slack max 292.3637", "worst slack max 1\nworst slack max 2"),  # twice
    ("== check_setup\n", ""),                                       # check_setup didn't run
    ("== end check_setup", "Warning: There are 9 unconstrained endpoints.\n== end check_setup"),
    ("Found 1", "Warning: read_spef: net _123_ not found.\nFound 1"),
    ("Found 1", "Error: sta.tcl line 7, cannot open 'x.spef'.\nFound 1"),
])
def test_sta_garbled_or_incomplete_fails(old, new):
    assert old in STA
    with pytest.raises(FlowError):
        fsm_flow.parse_sta(STA.replace(old, new), "case")


def test_sta_empty_log_fails():
    with pytest.raises(FlowError):
        fsm_flow.parse_sta("", "case")


# ---- the flow's metrics ----

def test_metrics_known_values():
    route = fsm_flow.parse_metrics(ROUTE, fsm_flow.ROUTE_KEYS, "case")
    assert route == {"detailedroute__route__drc_errors": 3,
                     "detailedroute__antenna__violating__nets": 2}
    finish = fsm_flow.parse_metrics(FINISH, fsm_flow.FINISH_KEYS, "case")
    assert finish["finish__design__instance__count__stdcell"] == 427
    assert finish["finish__design__core__area"] == 16964.6


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3,', ''),                         # missing
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "N/A"'),
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": null'),
    ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": 3'),  # not JSON
])
def test_metrics_garbled_or_missing_fails(old, new):
    assert old in ROUTE
    with pytest.raises(FlowError):
        fsm_flow.parse_metrics(ROUTE.replace(old, new), fsm_flow.ROUTE_KEYS, "case")


def test_metrics_not_an_object_fails():
    with pytest.raises(FlowError):
        fsm_flow.parse_metrics("[1, 2]", fsm_flow.ROUTE_KEYS, "case")


# ---- KLayout's report database ----

def test_lyrdb_counts_items_by_multiplicity():
    assert fsm_flow.parse_lyrdb(LYRDB, "case") == 3


def test_lyrdb_with_no_items_is_zero():
    start, end = LYRDB.index("<items>"), LYRDB.index("</items>") + len("</items>")
    assert fsm_flow.parse_lyrdb(LYRDB[:start] + "<items/>" + LYRDB[end:], "case") == 0


@pytest.mark.parametrize("text", [
    LYRDB[: len(LYRDB) // 2],                                   # cut short
    LYRDB.replace("<items>", "").replace("</items>", ""),       # no items list
    LYRDB.replace("<multiplicity>2<", "<multiplicity>two<"),
    "",
])
def test_lyrdb_garbled_fails(text):
    with pytest.raises(FlowError):
        fsm_flow.parse_lyrdb(text, "case")


# ---- the violations figure: every term counts once ----

def test_violations_adds_each_count():
    route = fsm_flow.parse_metrics(ROUTE, fsm_flow.ROUTE_KEYS, "case")
    finish = fsm_flow.parse_metrics(FINISH, fsm_flow.FINISH_KEYS, "case")
    # route DRC 3 + antenna nets 2 + slew 7 + capacitance 11 + fanout 13 + KLayout 3
    assert fsm_flow.violations(route, finish, 3) == 39


# ---- a missing report, a missing work folder ----

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        fsm_flow.read(tmp_path / "6_report.json")


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError):
        fsm_flow.main(["fsm_flow.py"])


def test_work_folder_in_the_tracked_tree_fails():
    with pytest.raises(FlowError):
        fsm_flow.main(["fsm_flow.py", str(ROOT / "flow")])


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        fsm_flow.main(["fsm_flow.py", str(tmp_path)])
    assert not (tmp_path / "orfs").exists() and os.listdir(tmp_path) == []
