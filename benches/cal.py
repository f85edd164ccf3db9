"""cal: the power-up offset trim of one mismatch draw, the real calibration FSM searching the
trim code on the model (a command bench; signoff runs it once a corner and sample).

1. Block runs at this corner and seed (benches/blockruns.py): ota1_offset (OTA1's offset and
   (Cs1 + Ctrim)/Cs1) and trim_weights (the trim array's bit weights, base and polarity);
   parameters by benches/model_params.py, the rest the model's defaults (a1 = 1/2 and the
   plan's capacitors: in a DC search a1 sets only the count's dead band's width).
   The comparator's offset and hysteresis stay at zero here: at DC they are divided by both
   integrators' gains, and the ideal-loop check of design review R3 moved the residue's ends
   by under 0.07 mV with them; the sndr bench reads them from the comparator's own deck.
2. rtl/cal_fsm.sv (POLARITY the trim's measured polarity) in tests/fsm/fsm_harness.sv with two
   FSMs side by side, one in each decision mode (fine = 0, the specification's plain count;
   fine = 1, the fine estimate of design review R15), under cocotb on Icarus
   (benches/cal_cocotb.py): RDY high, START, and each window's 4096 bits from the model
   (model/modulator.py, inputs shorted as CAL does, RESET cycles of RSTI, then the window;
   kT/C and OTA1's noise on, seeded by the draw and the code) at the code that each FSM
   holds when it raises RSTI; until both raise DONE.
3. The residue: the input-referred offset plus the trim at each FSM's final code, from the
   same parameters (the loop's finite gain moves what the bitstream shows by about 0.1% of
   the trim, tests/fsm/fsm_model.py).
Prints offset_before_mv (at code 32, the array's middle, signed); for the plain mode
offset_after_mv (|residue|, the locked rows' figure), offset_after_signed_mv, code,
done_cycle (from RDY seen and START) and windows; for the fine mode the same with _fine
(offset_after_fine_mv, ...); fail_draws, 1 when either search ended with FAIL = 1 (the
offset beyond the trim's range, design review R20), else 0; and the parameters taken from
the block runs. Exits non-zero when a run fails, or when DONE has not risen within two
searches' cycles.
"""

import dataclasses
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

import blockruns as br  # noqa: E402
from model_params import block_params, ParamError  # noqa: E402
from meas import MeasError, run_file  # noqa: E402
from model.modulator import ModelError, trim_offset  # noqa: E402

BLOCKS = ("ota1_offset", "trim_weights")
HARNESS = os.path.join(ROOT, "tests", "fsm", "fsm_harness.sv")
RTL = os.path.join(ROOT, "rtl", "cal_fsm.sv")


class CalError(Exception):
    pass


def residue(p, code):
    """Offset plus trim at `code`, input-referred, V."""
    return p.ota1_vos * (p.cs1 + p.ctrim) / p.cs1 + float(trim_offset(p, code))


MODES = ("", "_fine")   # the figures' suffixes of FSM 0 (fine = 0) and FSM 1 (fine = 1)


def run_fsm(p, seed, work):
    """Both FSMs' searches on the model: a list, FSM 0 (plain) then FSM 1 (fine), of
    (code, fail, done_cycle, windows)."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise CalError(f"cocotb is not installed: {exc}") from exc
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CalError(f"missing tool: {tool}")
    os.makedirs(work, exist_ok=True)
    pfile = os.path.join(work, "params.json")
    with open(pfile, "w") as fh:
        json.dump(dataclasses.asdict(p), fh)
    results = os.path.join(work, "results.json")
    runner = get_runner("icarus")
    neg_from = len(MODES) if p.trim_pol == 1 else 0
    try:
        runner.build(sources=[HARNESS, RTL], hdl_toplevel="fsm_harness", build_dir=work,
                     parameters={"N": len(MODES), "NEG_FROM": neg_from}, always=True,
                     log_file=os.path.join(work, "build.log"))
        xml = runner.test(test_module="cal_cocotb", hdl_toplevel="fsm_harness",
                          build_dir=work, test_dir=HERE, log_file=os.path.join(work, "sim.log"),
                          results_xml=os.path.join(work, "results.xml"),
                          extra_env={"CAL_PARAMS": pfile, "CAL_SEED": str(seed),
                                     "CAL_RESULTS": results,
                                     "PYTHONPATH": os.pathsep.join([HERE, ROOT])})
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as exc:
        raise CalError(f"the FSM's run did not complete: {exc} (logs in {work})") from exc
    tests = ET.parse(xml).getroot().findall(".//testcase")
    if len(tests) != 1 or any(t.find("failure") is not None or t.find("error") is not None
                              for t in tests):
        raise CalError(f"the FSM's cocotb test failed (log {work}/sim.log)")
    try:
        with open(results) as fh:
            rs = json.load(fh)
        if not isinstance(rs, list) or [r["fine"] for r in rs] != list(range(len(MODES))):
            raise ValueError("one result a mode, plain then fine, expected")
        out = []
        for r in rs:
            if r["fail"] not in (0, 1) or not 0 <= r["code"] <= 63:
                raise ValueError(f"code {r['code']!r}, fail {r['fail']!r}")
            out.append((int(r["code"]), int(r["fail"]), int(r["done_cycle"]),
                        int(r["windows"])))
        return out
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise CalError(f"no result from the FSMs' run: {exc}") from exc


def main():
    try:
        p, seed = block_params(BLOCKS)
        before = residue(p, 32)
        searches = run_fsm(p, seed, run_file("fsm"))
        after = [residue(p, code) for code, _, _, _ in searches]
    except (br.BlockRunError, ParamError, ModelError, MeasError, CalError, OSError) as exc:
        print(f"cal: {exc}", file=sys.stderr)
        return 1
    print(f"model_seed = {seed}")
    print(f"offset_before_mv = {before * 1e3:.4f}")
    for sfx, (code, _, done_cycle, windows), res in zip(MODES, searches, after):
        print(f"offset_after{sfx}_mv = {abs(res) * 1e3:.4f}")
        print(f"offset_after{sfx}_signed_mv = {res * 1e3:.4f}")
        print(f"code{sfx} = {code}")
        print(f"done_cycle{sfx} = {done_cycle}")
        print(f"windows{sfx} = {windows}")
    print(f"fail_draws = {int(any(fail for _, fail, _, _ in searches))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
