"""fsm_bench: the calibration FSM's self-checking bench around the model, and its reset test.

    python3 benches/fsm_bench.py [--out DIR]      from the project's root

Works in $SIGNOFF_DIR (or --out, or a new scratch folder under the system's temporary
folder when run by hand). Three runs, one after the other, each on one thread:
  1. the reset test: tests/fsm/tb_reset.sv with rtl/cal_fsm.sv, compiled by iverilog, run by
     vvp; it fails on any unknown output from the first clock edge of reset on;
  2. cocotb on Icarus, batch 'special' (tests/fsm/fsm_cases.special_cases: BS stuck at 0 and
     at 1 for 150 us after start and for good, offsets beyond the trim's range (+-26, +-30,
     +-80, +-100 mV: FAIL with code 0 or 63, design review R20), RDY late, RDY falling
     mid-search, RDY lost after DONE, start during a search, the overload guard on the model
     with clamped integrators (+-1.4 V then +-0.3 V) and normal inputs up to +-1.1 V (design
     review R19), POLARITY = -1), both decision modes where they differ, the model's noise
     on; Icarus's four-valued logic, as the reset test's;
  3. cocotb on Verilator, batch 'sweep': offsets -20 to +20 mV in 0.05 mV steps, with the
     half unit and codes 0 and 63, at LSB 0.7, 0.8 and 0.9 mV, in both decision modes (4,854
     searches in rounds of 64 FSMs side by side), the model's noise off. Verilator runs the
     same harness and RTL about 60 times faster than Icarus (6 s against 0.1 s for 64 FSMs
     over 25,000 cycles, scratch runs): on Icarus this batch alone took about 600 CPU-seconds.
     Its build runs make on one job.
The modulator is model/modulator.py at its nominal parameters, the case's offset as OTA1's
and the trim array as binary weights of the case's LSB (tests/fsm/fsm_model.py).
Each check that fails counts one failure: a reset-test check, or a case (DONE at the wrong
time or more than once, DONE not falling when RDY is lost, CAL left high, a code or FAIL
other than the reference search's on the same model windows, a residue beyond +-1 mV or, in
the fine mode, beyond its bounds; an overload that raises no ovl, RSTI pulses of the wrong
length, ovl falling at the wrong time, a loop that does not convert again; RSTI or ovl on a
normal input). Prints "failures = N", the least and the greatest residue (offset plus trim
at the final code, input-referred, mV) at each LSB in each mode, the longest run of equal
bits on the normal inputs, and the counts. Exits non-zero when anything could not run (a
missing tool, a compile error, a crash, a missing or short result): a failure count is
printed only when every case ran.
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
# the simulator of each batch, and the tools that it needs
SIMULATORS = {"special": ("icarus", ("iverilog", "vvp")),
              "sweep": ("verilator", ("verilator", "make"))}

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


SWEEP_FSMS = 64   # FSMs side by side in the sweep's rounds


def runner_for(sim):
    """cocotb's runner for sim; Verilator's build on one make job."""
    try:
        import cocotb_tools.runner as cr
    except ImportError as e:
        raise CannotRun(f"cocotb is not installed: {e}")
    if sim == "verilator":
        # the runner runs make with min(4, cores) jobs; a bench keeps to one core
        if not hasattr(cr, "_get_max_parallel_build_jobs"):
            raise CannotRun("cocotb's runner has no _get_max_parallel_build_jobs: its version "
                            "is not the one in requirements.txt")
        cr._get_max_parallel_build_jobs = lambda: 1
    return cr.get_runner(sim)


def cocotb_batch(work, which):
    """Build the harness (the special batch: one FSM a case; the sweep: SWEEP_FSMS FSMs,
    run in rounds), run it under cocotb, and return the batch's results (written by
    tests/fsm/fsm_cocotb.py)."""
    import fsm_cases as fc
    sim, tools = SIMULATORS[which]
    for tool in tools:
        need_tool(tool)
    runner = runner_for(sim)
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
    results.unlink(missing_ok=True)
    build_args = ["--timing", "-Wall"] if sim == "verilator" else []
    try:
        runner.build(sources=[HARNESS, RTL], hdl_toplevel="fsm_harness", build_dir=work,
                     parameters={"N": n_fsm, "NEG_FROM": neg_from}, always=True,
                     build_args=build_args, log_file=work / "build.log")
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
                print(f"# FAIL {r['name']}: {'; '.join(r['bad'])} (DONE rose at "
                      f"{r['done_rises']})")

    print(f"# model: {batches[0]['source']} (special); {batches[1]['source']} (sweep)")
    for g, rs in groups.items():
        nbad = sum(1 for r in rs if r["bad"])
        print(f"# {g}: {len(rs)} cases, {nbad} failed")
    print(f"failures = {failures}")
    print(f"cases = {sum(len(rs) for rs in groups.values())}")
    print(f"reset_checks = {len(checks)}")
    print(f"# fine mode: FINE_T = {fc.FINE_T} (S2), {fc.FINE_T_MV:.5f} mV; its residue bounds "
          f"FINE_T - LSB - {fc.FINE_ERR_MV} .. FINE_T + {fc.FINE_ERR_MV} mV")
    for fine in fc.MODES:
        mode = fc.mode_tag(fine)
        for lsb in fc.LSBS_MV:
            tag = fc.lsb_tag(lsb)
            rs = groups[f"sweep_{mode}_{tag}"]
            lo, lo_name, hi, hi_name = fc.extremes([r["residue_mv"] for r in rs],
                                                   [r["name"] for r in rs])
            name = tag if fine == 0 else f"fine_{tag}"    # the plain mode's names as before
            print(f"# {mode} {tag}: least residue at {lo_name}, greatest at {hi_name}")
            print(f"residue_min_mv_{name} = {lo:.4f}")
            print(f"residue_max_mv_{name} = {hi:.4f}")
    runs = [(r["longest_run"], r["name"]) for r in groups["convert"]]
    if any(v is None for v, _ in runs):
        print("fsm_bench: a convert case has no record from cycle 0", file=sys.stderr)
        return 2
    longest, where = max(runs)
    print(f"# longest run of equal bits on the normal inputs (up to +-{fc.STABLE_V} V, "
          f"noise on, 4096 cycles each): {longest} at {where}; N_OVL = {fc.N_OVL}")
    print(f"longest_run_normal = {longest}")
    for r in groups["overload"]:
        est = "no estimate" if r["estimate_mv"] is None else f"{r['estimate_mv']:.3f} mV"
        print(f"# {r['name']}: RSTI at {r['rsti_rises'][:3]}...{r['rsti_rises'][-1:]} "
              f"({len(r['rsti_rises'])} pulses), ovl {r['ovl_rises']} -> {r['ovl_falls']}, "
              f"then {est}")
    child = os.times()
    cpu = time.process_time() - t0 + child.children_user + child.children_system
    print(f"# cpu {cpu:.1f} s (this process and the simulators), work folder {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
