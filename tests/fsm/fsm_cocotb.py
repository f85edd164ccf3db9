"""cocotb bench of rtl/cal_fsm.sv around the model (run by benches/fsm_bench.py).

One batch a run: FSM_BATCH = sweep (the offset sweeps at LSB 0.7, 0.8, 0.9 mV in both
decision modes, in rounds of as many cases as the harness has FSMs, with a reset between
rounds) or special (BS stuck, the count's guard, offsets beyond the trim's range, RDY late,
falling and lost after DONE, start again, the overload guard, normal inputs, the other
polarity: one round). In a round each FSM of tests/fsm/fsm_harness.sv runs one case of
tests/fsm/fsm_cases.py. Python runs only at the schedule's events, when an FSM raises RSTI
(it writes the next record of bits from the model: a search's window at the FSM's code, or
the converting modulator's record from reset on the case's input) and when RSTI, ovl, DONE
or CAL change (it notes the cycle); the clock runs in the simulator. Before the rounds, the
reference search runs on each case's windows (the same windows that the FSM will be served):
it gives each round's length, and the sweep's rounds group cases of one length. At the end
each case is judged (fsm_cases.judge, judge_converting) and the results go to FSM_RESULTS as
JSON. A check that fails is recorded, not raised: the test itself fails only when it can't
run.
"""

import json
import os
import time
from collections import Counter

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import fsm_cases as fc
from fsm_model import Modulator
from meas import incremental_estimate

PERIOD_PS = round(fc.CLK_PERIOD_NS * 1000)   # 976,562 ps, the harness's CLK
PINS = ("start", "fine", "rdy", "stuck0", "stuck1", "rewind")
WATCHED = ("rsti", "ovl", "done", "cal")
RECORDED = ("overload", "convert")          # the kinds that convert a record of input
SEARCHES = ("search", "rdy_lost")           # the kinds with a reference search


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

    # the special batch with the model's noise (few windows), the sweep without (its 29,000
    # windows would take 13 ms each instead of 2 ms); see tests/fsm/fsm_model.py
    mod = Modulator(noise=(which == "special"))

    def params_of(c, offset_mv):
        return mod.params(offset_mv, c.lsb_mv, c.polarity,
                          clip_v=fc.CLIP_V if c.kind in RECORDED else None)

    params = [params_of(c, c.offset_mv) for c in cases]
    final = [params_of(c, c.offset_at_end_mv()) for c in cases]
    cache = {}

    def window(j, code, p=None):
        p = params[j] if p is None else p
        key = (j, p, code)
        if key not in cache:
            bits = mod.window(p, code, seed_of(j, code))
            cache[key] = (fc.window_int(bits), fc.counts(bits))
        return cache[key]

    def reference(j):
        c = cases[j]
        if c.kind not in SEARCHES:
            return None
        return fc.reference_search(lambda t: window(j, t, final[j])[1], c.polarity, c.fine)

    refs = [reference(j) for j in range(len(cases))]
    order = list(range(len(cases)))
    if which == "sweep":
        # rounds of one length: the searches verified at code 0 or 63 together
        order.sort(key=lambda j: fc.search_cycles(refs[j]))
    rounds = -(-len(cases) // n)
    # case order[k] runs on FSM k % n in round k // n; the FSM's polarity is fixed when built
    for k, j in enumerate(order):
        if cases[j].polarity != (-1 if k % n >= neg_from else 1):
            raise RuntimeError(f"case {cases[j].name}: polarity {cases[j].polarity}, FSM "
                               f"{k % n} built otherwise")

    records = {}                                 # the last record of each converting case

    def record(j, at, code):
        """The converting modulator's record from a reset at cycle `at` of the round."""
        c = cases[j]
        bits, v1 = mod.record(params[j], fc.input_record(c, at, fc.RESET + fc.WINDOW), code,
                              seed_of(j, at))
        records[j] = (at, bits, v1)
        return fc.window_int(bits)

    wins = [dut.g[i].win for i in range(n)]
    current = []                                 # the case of each FSM in this round
    windows_of = Counter()
    logs = {name: [] for name in WATCHED}
    c0 = 0

    async def serve():
        while True:
            await dut.req.value_change
            await ReadOnly()
            rose = int(dut.rose.value)
            trims = int(dut.trim.value)
            cyc = int(dut.cyc.value) - c0
            await Timer(1, "ns")
            for i, j in enumerate(current):
                if rose >> i & 1:
                    code = trims >> (6 * i) & 63
                    if cases[j].kind in RECORDED:
                        wins[i].value = record(j, cyc, code)
                    else:
                        wins[i].value = window(j, code)[0]
                    windows_of[j] += 1

    async def watch(name):
        sig = getattr(dut, name)
        while True:
            await sig.value_change
            await ReadOnly()
            # noted at the next rising edge of CLK, as DONE's cycles in fsm_cases
            logs[name].append((int(dut.cyc.value) - c0 + 1, int(sig.value)))

    results = []
    dut.rst_cmd.value = 0
    await RisingEdge(dut.rst_n)
    await RisingEdge(dut.clk)
    await Timer(1, "ns")                         # just after a rising edge of CLK
    cocotb.start_soon(serve())
    for name in WATCHED:
        cocotb.start_soon(watch(name))
    total_cycles = 0
    for r in range(rounds):
        chunk = order[r * n:(r + 1) * n]
        # FSMs in reset for 2 cycles while the round's pins and first records are set; the
        # FSMs without a case this round stay idle (no start, RDY low)
        current = []
        dut.rst_cmd.value = 1
        vec = {pin: 0 for pin in PINS}
        for i, j in enumerate(chunk):
            c = cases[j]
            if c.rdy_at_start():
                vec["rdy"] |= 1 << i
            if c.fine:
                vec["fine"] |= 1 << i
            if c.kind in RECORDED:
                wins[i].value = record(j, 0, 0b100000)
            else:
                wins[i].value = window(j, 0b100000)[0]   # BS toggles during the first settle
        for pin in PINS:
            getattr(dut, pin).value = vec[pin]
        await Timer(PERIOD_PS * 2, "ps")
        dut.rst_cmd.value = 0
        await Timer(PERIOD_PS * 3, "ps")         # RDY through the synchroniser
        c0 = int(dut.cyc.value)                  # (read 1 ns after a rising edge: settled)
        for name in WATCHED:
            logs[name].clear()
        current = chunk

        events = sorted((cyc, i, pin, value) for i, j in enumerate(chunk)
                        for cyc, pin, value in cases[j].events)
        total = fc.batch_cycles([cases[j] for j in chunk], [refs[j] for j in chunk])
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
                    params[chunk[i]] = params_of(cases[chunk[i]], value)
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
        fails = int(dut.fail.value)
        current = []
        for i, j in enumerate(chunk):
            c = cases[j]
            seen = {name: fc.edges(logs[name], i) for name in WATCHED}
            code = trims >> (6 * i) & 63
            cal = cals >> i & 1
            fail = fails >> i & 1
            ref = refs[j]
            out = {"name": c.name, "group": c.group, "kind": c.kind, "fine": c.fine,
                   "lsb_mv": c.lsb_mv, "offset_mv": c.offset_at_end_mv(), "code": code,
                   "cal": cal, "fail": fail, "done_rises": seen["done"][0],
                   "done_falls": seen["done"][1], "windows": windows_of[j]}
            if c.kind in RECORDED:
                at, bits, v1 = records[j]
                estimate = None
                bad = []
                if c.kind == "overload":
                    if at + fc.RESET + fc.WINDOW < fc.OVERLOAD_END:
                        bad.append(f"the last record (reset at {at}) ended before RDY fell")
                    first = max(c.over_to + 256 - (at + fc.RESET), 0)
                    estimate = 1e3 * incremental_estimate(bits, v1, final[j].a1,
                                                          final[j].vref, first, bits.size - 1)
                bad += fc.judge_converting(c, seen["rsti"], seen["ovl"], seen["cal"][0],
                                           seen["done"][0], estimate)
                out.update({"rsti_rises": seen["rsti"][0], "ovl_rises": seen["ovl"][0],
                            "ovl_falls": seen["ovl"][1], "estimate_mv": estimate,
                            "longest_run": fc.longest_run(bits) if at == 0 else None})
            else:
                residue = mod.residue_mv(final[j], code)
                bad = fc.judge(c, seen, code, cal, fail, residue, ref)
                out.update({"residue_mv": residue,
                            "reference": None if ref is None else ref.code,
                            "reference_fail": None if ref is None else int(ref.fail)})
            out["bad"] = bad
            results.append(out)

    with open(out_path, "w") as f:
        json.dump({"batch": which, "fsms": n, "rounds": rounds, "cycles": total_cycles,
                   "source": mod.source + (", noise on" if mod.noise else ", noise off"),
                   "windows_served": sum(windows_of.values()),
                   "process_cpu_s": time.process_time() - t_cpu, "cases": results}, f, indent=1)
