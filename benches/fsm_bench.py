"""fsm_bench: the calibration FSM's self-checking bench around the model, and its reset test.

    python3 benches/fsm_bench.py [--out DIR]      from the project's root

Works in $SIGNOFF_DIR (or --out, or a new scratch folder under the system's temporary
folder when run by hand). Three runs, one after the other, each on one thread:
  1. the reset test: tests/fsm/tb_reset.sv with rtl/cal_fsm.sv, compiled by iverilog, run by
     vvp; it fails on any unknown output from the first clock edge of reset on;
  2. cocotb on Icarus, batch 'special' (tests/fsm/fsm_cases.special_cases: BS stuck at 0 and
     at 1 for 150 us after start and for good, a toggling BS beyond the 256 guard, RDY late,
     RDY falling mid-search, start during a search, POLARITY = -1), the model's noise on;
  3. cocotb on Icarus, batch 'sweep': offsets -20 to +20 mV in 0.05 mV steps, with the half
     unit and codes 0 and 63, at LSB 0.7, 0.8 and 0.9 mV (2,427 searches in rounds of 64
     FSMs side by side), the model's noise off.
The modulator is model/modulator.py at its nominal parameters, the case's offset as OTA1's
and the trim array as binary weights of the case's LSB (tests/fsm/fsm_model.py).
Each check that fails counts one failure: a reset-test check, or a case (DONE at the wrong
time or more than once, CAL left high, a code other than the reference search's on the
same model windows, or a residue beyond +-1 mV). Prints "failures = N", the least and the
greatest residue (offset plus trim at the final code, input-referred, mV) at each LSB, and
the counts. Exits non-zero when anything could not run (a missing tool, a compile error, a
crash, a missing or short result): a failure count is printed only when every case ran.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FSM_TESTS = ROOT / "tests" / "fsm"
RTL = ROOT / "rtl" / "cal_fsm.sv"
HARNESS = FSM_TESTS / "fsm_harness.sv"
RESET_TB = FSM_TESTS / "tb_reset.sv"
RESET_CHECKS = ("search_ends", "during_reset", "after_reset", "mid_run_reset", "reset_values",
                "edges_seen")

sys.path.insert(0, str(FSM_TESTS))
sys.path.insert(0, str(ROOT))


class CannotRun(Exception):
    """Something the bench needs did not run: no failure count may be printed."""


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise CannotRun(f"missing tool: {name}")
    return path


def reset_test(work):
    """Compile and run tests/fsm/tb_reset.sv; returns {check: failed?}."""
    work.mkdir(parents=True, exist_ok=True)
    vvp_file = work / "tb_reset.vvp"
    comp = subprocess.run([need_tool("iverilog"), "-g2012", "-o", str(vvp_file),
                           str(RESET_TB), str(RTL)], capture_output=True, text=True)
    (work / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise CannotRun(f"iverilog failed on the reset test:\n{comp.stdout}{comp.stderr}")
    run = subprocess.run([need_tool("vvp"), "-n", str(vvp_file), "-none"], cwd=work,
                         capture_output=True, text=True)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "reset_test_end" not in run.stdout.splitlines():
        raise CannotRun(f"the reset test did not run to its end (exit {run.returncode})")
    checks = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"check (\w+): (ok|FAIL .*)", line.strip())
        if m:
            checks[m.group(1)] = m.group(2) != "ok"
            if m.group(2) != "ok":
                print(f"# reset test {m.group(1)}: {m.group(2)}")
    missing = [c for c in RESET_CHECKS if c not in checks]
    if missing:
        raise CannotRun(f"the reset test printed no result for {missing}")
    return checks


SWEEP_FSMS = 64   # FSMs side by side in the sweep's rounds (Icarus is slower per FSM beyond)


def cocotb_batch(work, which):
    """Build the harness (the special batch: one FSM a case; the sweep: SWEEP_FSMS FSMs,
    run in rounds), run it under cocotb, and return the batch's results (written by
    tests/fsm/fsm_cocotb.py)."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise CannotRun(f"cocotb is not installed: {e}")
    import fsm_cases as fc
    need_tool("iverilog")
    need_tool("vvp")
    cases = fc.sweep_cases() if which == "sweep" else fc.special_cases()
    pol = [c.polarity for c in cases]
    if which == "sweep":
        n_fsm, neg_from = SWEEP_FSMS, SWEEP_FSMS
        if -1 in pol:
            raise CannotRun("the sweep's FSMs are all built with POLARITY = +1")
    else:
        n_fsm = len(cases)
        neg_from = pol.index(-1) if -1 in pol else n_fsm
        if any(p != -1 for p in pol[neg_from:]):
            raise CannotRun("the cases of POLARITY = -1 must come last")
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.json"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[HARNESS, RTL], hdl_toplevel="fsm_harness", build_dir=work,
                     parameters={"N": n_fsm, "NEG_FROM": neg_from}, always=True,
                     log_file=work / "build.log")
        xml = runner.test(test_module="fsm_cocotb", hdl_toplevel="fsm_harness",
                          build_dir=work, test_dir=work, log_file=work / "sim.log",
                          extra_env={"FSM_BATCH": which, "FSM_RESULTS": str(results),
                                     "FSM_NEG_FROM": str(neg_from)})
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as e:
        raise CannotRun(f"cocotb batch {which} did not run: {e} (logs in {work})")
    tree = ET.parse(xml)
    tests = tree.getroot().findall(".//testcase")
    crashed = [t.get("name") for t in tests
               if t.find("failure") is not None or t.find("error") is not None]
    if len(tests) != 1 or crashed:
        raise CannotRun(f"cocotb batch {which}: {len(tests)} test(s), crashed {crashed} "
                        f"(log {work / 'sim.log'})")
    if not results.exists():
        raise CannotRun(f"cocotb batch {which} wrote no results")
    data = json.loads(results.read_text())
    if data.get("batch") != which or len(data.get("cases", [])) != len(cases):
        raise CannotRun(f"cocotb batch {which}: results incomplete")
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else a new scratch folder)")
    args = ap.parse_args(argv)
    out = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="fsm_bench_")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.process_time()

    import fsm_cases as fc

    try:
        checks = reset_test(out / "reset")
        batches = [cocotb_batch(out / "special", "special"), cocotb_batch(out / "sweep", "sweep")]
    except CannotRun as e:
        print(f"fsm_bench: cannot run: {e}", file=sys.stderr)
        return 2

    failures = sum(checks.values())
    groups = {}
    for data in batches:
        for r in data["cases"]:
            groups.setdefault(r["group"], []).append(r)
            if r["bad"]:
                failures += 1
                print(f"# FAIL {r['name']}: {'; '.join(r['bad'])} (done at {r['done_cycles']})")

    print(f"# model: {batches[-1]['source']}")
    for g, rs in groups.items():
        nbad = sum(1 for r in rs if r["bad"])
        print(f"# {g}: {len(rs)} cases, {nbad} failed")
    print(f"failures = {failures}")
    print(f"cases = {sum(len(rs) for rs in groups.values())}")
    print(f"reset_checks = {len(checks)}")
    for lsb in fc.LSBS_MV:
        rs = groups[f"sweep_{fc.lsb_tag(lsb)}"]
        lo, lo_name, hi, hi_name = fc.extremes([r["residue_mv"] for r in rs],
                                               [r["name"] for r in rs])
        tag = fc.lsb_tag(lsb)
        print(f"# {tag}: least residue at {lo_name}, greatest at {hi_name}")
        print(f"residue_min_mv_{tag} = {lo:.4f}")
        print(f"residue_max_mv_{tag} = {hi:.4f}")
    child = os.times()
    cpu = time.process_time() - t0 + child.children_user + child.children_system
    print(f"# cpu {cpu:.1f} s (this process and the simulators), work folder {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
