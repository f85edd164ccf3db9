"""cocotb test of the cal bench (benches/cal.py): one calibration FSM (rtl/cal_fsm.sv in
tests/fsm/fsm_harness.sv, N = 1) searching the trim code on the model of one mismatch draw.

Environment (set by benches/cal.py): CAL_PARAMS, the model's parameters as JSON (Params'
fields); CAL_SEED, the model's seed; CAL_RESULTS, where the result goes (JSON: code,
done_cycle, windows). The harness plays each window's bits from its memory; Python runs only
when the FSM raises RSTI (it writes that window's bits, computed by the model at the FSM's
code from RESET cycles of reset) and when DONE rises. The search must end within MAX_CYCLES
(two searches' cycles) after START, or the test fails.
"""

import json
import os

import numpy as np
import cocotb
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer

from model.modulator import Params, run

PERIOD_PS = 976562            # the harness's CLK, 1.024 MHz to 1 ps
RESET = 2                     # RSTI cycles before each window (architecture section 6)
WINDOW = 4096
SEARCH = 64 + 6 * (RESET + WINDOW)
MAX_CYCLES = 2 * SEARCH


def load_params(path):
    with open(path) as fh:
        d = json.load(fh)
    if d.get("ota1_swing") is not None:
        d["ota1_swing"] = tuple(tuple(x) for x in d["ota1_swing"])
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

    win = dut.g[0].win
    state = {"windows": 0, "done": None}

    async def serve():
        while True:
            await Edge(dut.req)
            await ReadOnly()
            code = int(dut.trim.value) & 63
            await Timer(1, "ns")
            win.value = window(code)
            state["windows"] += 1

    async def watch():
        while True:
            await Edge(dut.done_req)
            await ReadOnly()
            if state["done"] is None:
                state["done"] = int(dut.cyc.value)

    dut.rst_cmd.value = 0
    dut.stuck0.value = 0
    dut.stuck1.value = 0
    dut.start.value = 0
    dut.rdy.value = 1
    win.value = window(32)                 # BS toggles as a working modulator's would
    await RisingEdge(dut.rst_n)
    await RisingEdge(dut.clk)
    await Timer(1, "ns")
    cocotb.start_soon(serve())
    cocotb.start_soon(watch())
    c0 = int(dut.cyc.value)
    dut.start.value = 1
    await Timer(2 * PERIOD_PS, "ps")
    dut.start.value = 0
    for _ in range(MAX_CYCLES // 1024 + 1):
        await Timer(1024 * PERIOD_PS, "ps")
        if state["done"] is not None:
            break
    assert state["done"] is not None, f"DONE did not rise within {MAX_CYCLES} cycles"
    await Timer(4 * PERIOD_PS, "ps")
    assert int(dut.done.value) == 1 and int(dut.cal.value) == 0, "DONE fell or CAL stayed high"
    with open(os.environ["CAL_RESULTS"], "w") as fh:
        json.dump({"code": int(dut.trim.value) & 63, "done_cycle": state["done"] - c0,
                   "windows": state["windows"]}, fh)
