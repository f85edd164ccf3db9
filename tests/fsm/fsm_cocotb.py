"""cocotb bench of rtl/cal_fsm.sv around the model (run by benches/fsm_bench.py, on Icarus).

One batch a run: FSM_BATCH = sweep (the offset sweeps at LSB 0.7, 0.8, 0.9 mV, in rounds of
as many cases as the harness has FSMs, with a reset between rounds) or special (BS stuck,
the count's guard, RDY late, RDY falling, start again, the other polarity: one round). In a
round each FSM of tests/fsm/fsm_harness.sv runs one case of tests/fsm/fsm_cases.py. Python
runs only at
the schedule's events, when an FSM raises RSTI (it writes that window's bits from the model
at the FSM's code) and when DONE rises; the clock runs in the simulator. At the end each case
is judged (fsm_cases.judge) and the results go to FSM_RESULTS as JSON. A check that fails is
recorded, not raised: the test itself fails only when it can't run.
"""

import json
import os
import time
from collections import Counter

import cocotb
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer

import fsm_cases as fc
from fsm_model import Modulator

PERIOD_PS = round(fc.CLK_PERIOD_NS * 1000)   # 976,562 ps, the harness's CLK
PINS = ("start", "rdy", "stuck0", "stuck1")


def seed_of(index, code):
    """The model's seed for a window: fixed per case and code, so the FSM and the reference
    search see the same bits."""
    return 1_000_003 * index + code


@cocotb.test()
async def batch(dut):
    t_cpu = time.process_time()
    which = os.environ["FSM_BATCH"]
    out_path = os.environ["FSM_RESULTS"]
    cases = {"sweep": fc.sweep_cases, "special": fc.special_cases}[which]()
    n = len(dut.start)
    neg_from = int(os.environ["FSM_NEG_FROM"])
    rounds = -(-len(cases) // n)
    # case j runs on FSM j % n in round j // n; the FSM's polarity is fixed when it is built
    for j, c in enumerate(cases):
        if c.polarity != (-1 if j % n >= neg_from else 1):
            raise RuntimeError(f"case {c.name}: polarity {c.polarity}, FSM {j % n} built otherwise")

    # the special batch with the model's noise (few windows), the sweep without (its 14,500
    # windows would take 13 ms each instead of 2 ms); see tests/fsm/fsm_model.py
    mod = Modulator(noise=(which == "special"))
    params = [mod.params(c.offset_mv, c.lsb_mv, c.polarity) for c in cases]
    cache = {}

    def window(j, code):
        key = (j, params[j], code)
        if key not in cache:
            bits = mod.window(params[j], code, seed_of(j, code))
            cache[key] = (fc.window_int(bits), fc.ones(bits))
        return cache[key]

    wins = [dut.g[i].win for i in range(n)]
    current = []                                 # the case of each FSM in this round
    served = []
    done_cycles = [[] for _ in cases]
    c0 = 0

    async def serve():
        while True:
            await Edge(dut.req)
            await ReadOnly()
            rose = int(dut.rose.value)
            trims = int(dut.trim.value)
            cyc = int(dut.cyc.value) - c0
            await Timer(1, "ns")
            for i, j in enumerate(current):
                if rose >> i & 1:
                    code = trims >> (6 * i) & 63
                    wins[i].value = window(j, code)[0]
                    served.append((j, cyc, code))
                    windows_of[j] += 1

    async def watch():
        while True:
            await Edge(dut.done_req)
            await ReadOnly()
            rose = int(dut.done_rose.value)
            cyc = int(dut.cyc.value) - c0
            for i, j in enumerate(current):
                if rose >> i & 1:
                    done_cycles[j].append(cyc)

    results = []
    windows_of = Counter()
    dut.rst_cmd.value = 0
    await RisingEdge(dut.rst_n)
    await RisingEdge(dut.clk)
    await Timer(1, "ns")                         # just after a rising edge of CLK
    cocotb.start_soon(serve())
    cocotb.start_soon(watch())
    total_cycles = 0
    for r in range(rounds):
        chunk = list(range(r * n, min((r + 1) * n, len(cases))))
        # FSMs in reset for 2 cycles while the round's pins and first windows are set; the
        # FSMs without a case this round stay idle (no start)
        current = []
        dut.rst_cmd.value = 1
        vec = {pin: 0 for pin in PINS}
        vec["rdy"] = (1 << n) - 1
        for i, j in enumerate(chunk):
            if not cases[j].rdy_at_start():
                vec["rdy"] &= ~(1 << i)
            wins[i].value = window(j, 0b100000)[0]   # BS toggles during the first settle
        for pin in PINS:
            getattr(dut, pin).value = vec[pin]
        await Timer(PERIOD_PS * 2, "ps")
        dut.rst_cmd.value = 0
        await Timer(PERIOD_PS * 3, "ps")         # RDY through the synchroniser
        c0 = int(dut.cyc.value)                  # (read 1 ns after a rising edge: settled)
        current = chunk

        events = sorted((cyc, i, pin, value) for i, j in enumerate(chunk)
                        for cyc, pin, value in cases[j].events)
        total = fc.batch_cycles([cases[j] for j in chunk])
        total_cycles += total
        now = 0
        k = 0
        while k < len(events):
            at = events[k][0]
            if at > now:
                await Timer(PERIOD_PS * (at - now), "ps")
                now = at
            touched = set()
            while k < len(events) and events[k][0] == at:
                _, i, pin, value = events[k]
                if pin == "offset_mv":
                    j = chunk[i]
                    params[j] = mod.params(value, cases[j].lsb_mv, cases[j].polarity)
                else:
                    vec[pin] = vec[pin] | (1 << i) if value else vec[pin] & ~(1 << i)
                    touched.add(pin)
                k += 1
            for pin in touched:
                getattr(dut, pin).value = vec[pin]
        await Timer(PERIOD_PS * (total - now), "ps")
        if int(dut.cyc.value) - c0 != total:
            raise RuntimeError(f"round {r} ended at cycle {int(dut.cyc.value) - c0}, not {total}")
        trims = int(dut.trim.value)
        cals = int(dut.cal.value)
        current = []
        for i, j in enumerate(chunk):
            c = cases[j]
            code = trims >> (6 * i) & 63
            cal = cals >> i & 1
            residue = mod.residue_mv(params[j], code)
            ref = fc.reference_code(lambda trial, j=j: window(j, trial)[1], c.polarity)
            bad = fc.judge(c, done_cycles[j], code, cal, residue, ref)
            results.append({"name": c.name, "group": c.group, "lsb_mv": c.lsb_mv,
                            "offset_mv": c.offset_at_end_mv(), "code": code, "reference": ref,
                            "residue_mv": residue, "done_cycles": done_cycles[j], "cal": cal,
                            "windows": windows_of[j], "bad": bad})

    with open(out_path, "w") as f:
        json.dump({"batch": which, "fsms": n, "rounds": rounds, "cycles": total_cycles,
                   "source": mod.source + (", noise on" if mod.noise else ", noise off"),
                   "windows_served": len(served),
                   "process_cpu_s": time.process_time() - t_cpu, "cases": results}, f, indent=1)
