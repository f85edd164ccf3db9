"""cocotb test of the cal bench (benches/cal.py): two calibration FSMs (rtl/cal_fsm.sv in
tests/fsm/fsm_harness.sv, N = 2) side by side, each searching the trim code on the model of
one mismatch draw, FSM 0 in the plain decision mode (fine = 0), FSM 1 in the fine mode.

Environment (set by benches/cal.py): CAL_PARAMS, the model's parameters as JSON (Params'
fields); CAL_SEED, the model's seed; CAL_RESULTS, where the result goes (JSON, one entry a
mode: code, fail, done_cycle, windows). The harness plays each window's bits from its
memory; Python runs only when an FSM raises RSTI (it writes that window's bits, computed by
the model at that FSM's code from RESET cycles of reset; both modes get the same bits at the
same code) and when DONE rises. Both searches must end within MAX_CYCLES (two searches'
cycles) after START, or the test fails.
"""

import json
import os

import numpy as np
import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model.modulator import Params, run

PERIOD_PS = 976562            # the harness's CLK, 1.024 MHz to 1 ps
RESET = 2                     # RSTI cycles before each window (architecture section 6)
WINDOW = 4096
SEARCH = 64 + 6 * (RESET + WINDOW)
MAX_CYCLES = 2 * SEARCH
MODES = (0, 1)                # FSM i runs with fine = i


def load_params(path):
    with open(path) as fh:
        d = json.load(fh)
    for name in ("ota1_swing", "ota2_swing"):          # gain tables: pairs, as Params has them
        if d.get(name) is not None:
            d[name] = tuple(tuple(x) for x in d[name])
    d["trim_w"] = tuple(d["trim_w"])
    p = Params(**d)
    p.check()
    return p


def window_int(bits):
    """The harness's win vector: bit k is the k-th sample."""
    b = np.asarray(bits, dtype=np.int8)
    if b.shape != (WINDOW,) or np.any((b != 0) & (b != 1)):
        raise ValueError("a window is 4096 bits of 0 and 1")
    return int.from_bytes(np.packbits(b[::-1]).tobytes(), "big")


@cocotb.test()
async def cal(dut):
    p = load_params(os.environ["CAL_PARAMS"])
    seed = int(os.environ["CAL_SEED"])
    rst = np.zeros(RESET + WINDOW, dtype=np.int8)
    rst[:RESET] = 1
    u = np.zeros(RESET + WINDOW)

    def window(code):
        bits = run(p, u, int(code), 1_000_003 * seed + int(code), rst=rst)[0][RESET:]
        return window_int(bits)

    if len(dut.start) != len(MODES):
        raise RuntimeError(f"the harness has {len(dut.start)} FSMs, {len(MODES)} needed")
    wins = [dut.g[i].win for i in MODES]
    state = {"windows": [0] * len(MODES), "done": [None] * len(MODES)}

    async def serve():
        while True:
            await dut.req.value_change
            await ReadOnly()
            rose = int(dut.rose.value)
            trims = int(dut.trim.value)
            await Timer(1, "ns")
            for i in MODES:
                if rose >> i & 1:
                    wins[i].value = window(trims >> (6 * i) & 63)
                    state["windows"][i] += 1

    async def watch():
        while True:
            await dut.done_req.value_change
            await ReadOnly()
            rose = int(dut.done_rose.value)
            for i in MODES:
                if rose >> i & 1 and state["done"][i] is None:
                    state["done"][i] = int(dut.cyc.value)

    dut.rst_cmd.value = 0
    dut.stuck0.value = 0
    dut.stuck1.value = 0
    dut.rewind.value = 0
    dut.start.value = 0
    dut.fine.value = sum(m << i for i, m in enumerate(MODES))
    dut.rdy.value = (1 << len(MODES)) - 1
    for w in wins:
        w.value = window(32)               # BS toggles as a working modulator's would
    await RisingEdge(dut.rst_n)
    await RisingEdge(dut.clk)
    await Timer(1, "ns")
    cocotb.start_soon(serve())
    cocotb.start_soon(watch())
    c0 = int(dut.cyc.value)
    dut.start.value = (1 << len(MODES)) - 1
    await Timer(2 * PERIOD_PS, "ps")
    dut.start.value = 0
    for _ in range(MAX_CYCLES // 1024 + 1):
        await Timer(1024 * PERIOD_PS, "ps")
        if None not in state["done"]:
            break
    assert None not in state["done"], f"DONE did not rise within {MAX_CYCLES} cycles"
    await Timer(4 * PERIOD_PS, "ps")
    full = (1 << len(MODES)) - 1
    assert int(dut.done.value) == full and int(dut.cal.value) == 0, \
        "DONE fell or CAL stayed high"
    trims, fails = int(dut.trim.value), int(dut.fail.value)
    with open(os.environ["CAL_RESULTS"], "w") as fh:
        json.dump([{"fine": m, "code": trims >> (6 * i) & 63, "fail": fails >> i & 1,
                    "done_cycle": state["done"][i] - c0, "windows": state["windows"][i]}
                   for i, m in enumerate(MODES)], fh)
