#!/usr/bin/env python3
"""fsm_flow: rtl/cal_fsm.sv through the kit's stock OpenROAD flow, then its timing.

    python3 benches/fsm_flow.py [WORK]

WORK (or $SIGNOFF_DIR when no argument is given) is the run's folder, outside the
repository's tracked files (build/ serves); its orfs/ subfolder is emptied first.

Steps, each of which must succeed:
 1. make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish: OpenROAD-flow-scripts on
    the ihp-sg13g2 platform where it lies, 2 cores, the flow's one seed fixed in config.mk.
 2. The platform's KLayout DRC deck (sg13g2_minimal.lydrc) on the final GDS, with its
    density rules off (its switch densityRules=false): they are global coverage rules of a
    whole chip (Activ, GatPoly, Metal1-5, TopMetal1-2), left to the chip's filler. The flow
    has no Activ or GatPoly fill, and all 15 fail on this block alone.
 3. OpenSTA (flow/sta.tcl) on the final netlist and the flow's extracted parasitics, once
    with the slow and once with the fast Liberty of sg13g2_stdcell (one corner loaded at a
    time), the project's SDC, propagated clock, 5 % derate early and late.

Prints "name = number":
  violations           the sum of: detailed-route DRC violations and nets with antenna
                       violations after routing (the flow's route metrics); max slew, max
                       capacitance and max fanout violations at the flow's final report; and
                       the KLayout deck's faults (step 2)
  setup_slack_slow_ns  worst max-path slack, slow corner (setup, recovery, RDY's bound)
  setup_slack_fast_ns  the same, fast corner
  hold_slack_slow_ns   worst min-path slack, slow corner (hold, removal)
  hold_slack_fast_ns   the same, fast corner
  cells                standard cells of the final design, fill cells aside
  core_area_um2        the core's area
Exits non-zero if a step fails or a figure can't be read; no figure is printed then.
"""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "cal_fsm"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES (sg13g2_stdcell); DVDD is 1.08-1.32 V.
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout", "finish__design__instance__count__stdcell",
               "finish__design__core__area")


class FlowError(Exception):
    pass


def number(text, what):
    """A finite number, or FlowError."""
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: not a number: {text!r}")
    if not math.isfinite(x):
        raise FlowError(f"{what}: not finite: {text!r}")
    return x


def parse_metrics(text, keys, what):
    """The numbers under keys in one of the flow's metrics files (JSON)."""
    try:
        data = json.loads(text)
    except ValueError as e:
        raise FlowError(f"{what}: not JSON ({e})")
    if not isinstance(data, dict):
        raise FlowError(f"{what}: not a JSON object")
    out = {}
    for k in keys:
        if k not in data:
            raise FlowError(f"{what}: no {k}")
        v = data[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise FlowError(f"{what}: {k} is not a number: {v!r}")
        out[k] = number(v, f"{what}: {k}")
    return out


def parse_sta(text, what):
    """(worst max slack, worst min slack) from flow/sta.tcl's log. The log must hold its
    check_setup part and no warning or error anywhere (check_setup -verbose warns of an
    unclocked register, an unconstrained port or endpoint, a loop; read_spef of a net that
    does not match)."""
    if not re.search(r"^== check_setup$.*^== end check_setup$", text, re.M | re.S):
        raise FlowError(f"{what}: no check_setup part")
    bad = [line for line in text.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]
    if bad:
        raise FlowError(f"{what}: " + "; ".join(bad))
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{what}: {len(found)} lines 'worst slack {kind}'")
        slack[kind] = number(found[0], f"{what}: worst slack {kind}")
    return slack["max"], slack["min"]


def parse_lyrdb(text, what):
    """Faults in a KLayout report database: its items, each counted by its multiplicity."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowError(f"{what}: not a report database ({e})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{what}: not a report database")
    count = 0
    for item in items.findall("item"):
        mult = item.findtext("multiplicity", "1").strip()
        if not mult.isdigit() or int(mult) < 1:
            raise FlowError(f"{what}: multiplicity {mult!r}")
        count += int(mult)
    return count


def violations(route, finish, drc):
    """The faults that the sign-off row counts: route metrics (DRC, antenna nets), the final
    report's slew, capacitance and fanout violations, and the KLayout deck's faults."""
    return (route["detailedroute__route__drc_errors"]
            + route["detailedroute__antenna__violating__nets"]
            + finish["finish__timing__drv__max_slew"]
            + finish["finish__timing__drv__max_cap"]
            + finish["finish__timing__drv__max_fanout"]
            + drc)


def run(cmd, log, cwd, env=None):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise FlowError(f"{cmd[0]} exited {r.returncode}: see {log}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise FlowError(f"can't read {path}: {e.strerror}")


def main(argv):
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work or len(argv) > 2:
        raise FlowError("usage: fsm_flow.py WORK (or $SIGNOFF_DIR)")
    work = Path(work).resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise FlowError(f"{work}: inside the repository's tracked tree (use build/ or elsewhere)")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (ROOT / "rtl" / f"{DESIGN}.sv").is_file():
        raise FlowError(f"rtl/{DESIGN}.sv is missing")

    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    sub = f"{PLATFORM}/{DESIGN}/base"
    results, logs = (orfs / d / sub for d in ("results", "logs"))
    platform = Path(flow_home) / "platforms" / PLATFORM

    # 1. the stock flow, synthesis to the final design
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={orfs}", f"NUM_CORES={NUM_CORES}", "finish"], work / "flow.log", orfs)
    route = parse_metrics(read(logs / "5_2_route.json"), ROUTE_KEYS, "5_2_route.json")
    finish = parse_metrics(read(logs / "6_report.json"), FINISH_KEYS, "6_report.json")

    # 2. the platform's DRC deck on the final GDS, chip-level density rules off
    lyrdb = work / "drc.lyrdb"
    lyrdb.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(platform / "drc" / "sg13g2_minimal.lydrc"),
         "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={lyrdb}",
         "-rd", "densityRules=false"], work / "drc.log", orfs)
    drc = parse_lyrdb(read(lyrdb), "drc.lyrdb")

    # 3. OpenSTA, one Liberty corner at a time
    slack = {}
    for corner, lib in CORNER_LIBS.items():
        env = dict(os.environ, FSM_LIB=str(platform / "lib" / lib),
                   FSM_NETLIST=str(results / "6_final.v"), FSM_SPEF=str(results / "6_final.spef"),
                   FSM_SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
            log, orfs, env)
        slack[corner] = parse_sta(read(log), log.name)

    print(f"violations = {violations(route, finish, drc):g}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
    for corner in CORNER_LIBS:
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"cells = {finish['finish__design__instance__count__stdcell']:g}")
    print(f"core_area_um2 = {finish['finish__design__core__area']:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"fsm_flow: {cpu.ru_utime + cpu.ru_stime:.0f} CPU seconds in its tools", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as e:
        print(f"fsm_flow: {e}", file=sys.stderr)
        sys.exit(1)
