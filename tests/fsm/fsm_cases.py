"""Cases and measurements of fsm_bench, the self-checking bench of rtl/cal_fsm.sv.

The FSM's timing (architecture section 6), in CLK cycles:

    SETTLE   64 cycles with RDY (synchronised by two flops) high
    RESET     2 cycles of RSTI per bit
    WINDOW 4096 samples of BS per bit; d = ones - zeros = 2 ones - 4096
    from RDY seen high to DONE: 64 + 6 x 4098 = 24,652 cycles

The harness (tests/fsm/fsm_harness.sv) writes its pins just after a rising edge of CLK and
the FSM samples them on the falling edge, half a cycle later; it sees DONE on the rising
edge half a cycle after the FSM raised it. So DONE is seen LATENCY_START cycles after the
cycle in which start rose, and LATENCY_RDY cycles after the cycle in which RDY rose (two
more falling edges through the synchroniser, one less for the missing start edge).

The residue is offset plus trim at the final code, input-referred, in mV; the row is
+-1 mV. reference_code() is the search of the specification, run in Python on the same
model windows as the FSM's: the FSM's code must equal it.
"""

import math
from dataclasses import dataclass, field

import numpy as np

WINDOW = 4096
SETTLE = 64
RESET = 2
BITS = 6
SEARCH = SETTLE + BITS * (RESET + WINDOW)    # 24,652
LATENCY_START = SEARCH + 1                  # start seen on the next falling edge
LATENCY_RDY = SEARCH + 2                    # RDY through two flops
GUARD = 256                                 # |d| > GUARD restarts the search
ROW_MV = 1.0                                # offset after trim, input-referred
LSBS_MV = (0.7, 0.8, 0.9)                   # the trim step's row, both ends and the middle
SWEEP_STEP_UV = 50                          # offsets -20 to +20 mV in 0.05 mV steps
SWEEP_SPAN_UV = 20000
CLK_PERIOD_NS = 976.562                     # 1.024 MHz to 1 ps (the harness's clock)
US_PER_CYCLE = CLK_PERIOD_NS / 1000.0


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not 0 <= int(code) <= 63:
        raise ValueError(f"trim code {code} outside 0..63")
    return int(code)


def _check_polarity(polarity):
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 or -1, got {polarity!r}")
    return int(polarity)


def window_bits(bits):
    """A window's bits as a validated int8 array of 0 and 1, WINDOW long."""
    b = np.asarray(bits)
    if b.shape != (WINDOW,):
        raise ValueError(f"a window has {WINDOW} bits, got shape {b.shape}")
    if b.dtype.kind not in "biu":
        if not np.all(np.isfinite(b)) or np.any(b != np.round(b)):
            raise ValueError("window bits must be 0 or 1")
    if np.any((b != 0) & (b != 1)):
        raise ValueError("window bits must be 0 or 1")
    return b.astype(np.int8)


def window_int(bits):
    """The window as the harness's win vector: bit k of the integer is the k-th sample."""
    b = window_bits(bits)
    return int.from_bytes(np.packbits(b[::-1]).tobytes(), "big")


def ones(bits):
    """Ones in a window (the FSM's count): d = 2 ones - WINDOW."""
    return int(window_bits(bits).sum())


def ideal_trim_v(code, lsb_v, polarity):
    """Input-referred offset of the ideal trim DAC: polarity x (code - 31.5) LSB."""
    code = _check_code(code)
    polarity = _check_polarity(polarity)
    if not (math.isfinite(lsb_v) and lsb_v > 0):
        raise ValueError(f"LSB must be positive, got {lsb_v!r}")
    return polarity * (code - 31.5) * lsb_v


def residue_mv(offset_v, lsb_v, polarity, code):
    """Offset plus trim at a code, input-referred, mV (ideal trim DAC)."""
    if not math.isfinite(offset_v):
        raise ValueError(f"offset must be finite, got {offset_v!r}")
    return (offset_v + ideal_trim_v(code, lsb_v, polarity)) * 1e3


def reference_code(ones_of_code, polarity):
    """The specification's search on counts: ones_of_code(code) gives the window's ones at a
    trial code. From the MSB, each bit is set and cleared when the count's sign shows an
    overshoot (polarity +1: d > 0; -1: d < 0); a tie keeps it. Returns the final code, or
    None when a window's |d| exceeds GUARD (the FSM restarts and never ends on that input)."""
    polarity = _check_polarity(polarity)
    code = 0
    for k in reversed(range(BITS)):
        trial = code | (1 << k)
        n1 = ones_of_code(trial)
        if isinstance(n1, bool) or not isinstance(n1, (int, np.integer)) or not 0 <= n1 <= WINDOW:
            raise ValueError(f"a window's ones must be an integer 0..{WINDOW}, got {n1!r}")
        d = 2 * int(n1) - WINDOW
        if abs(d) > GUARD:
            return None
        overshoot = d > 0 if polarity > 0 else d < 0
        code = trial & ~(1 << k) if overshoot else trial
    return code


def extremes(values, names):
    """(least, its name, greatest, its name) of values; NaN or an empty list raises."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or v.size != len(names):
        raise ValueError("extremes need as many names as values, and at least one")
    if not np.all(np.isfinite(v)):
        raise ValueError("extremes of a list with NaN or inf")
    i, j = int(np.argmin(v)), int(np.argmax(v))
    return float(v[i]), names[i], float(v[j]), names[j]


def lsb_tag(lsb_mv):
    """0.7 -> 'lsb0p7', the figures' suffix."""
    return "lsb" + f"{lsb_mv:.1f}".replace(".", "p")


def sweep_offsets_mv(lsb_mv, polarity=1):
    """The sweep's offsets (label, mV): -20 to +20 mV in 0.05 mV steps; the half unit
    (offsets +-0.5 LSB, which codes 31 and 32 cancel exactly); codes 0 and 63 (offsets that
    they cancel exactly, and 0.4 LSB to either side)."""
    out = [(f"o{k * SWEEP_STEP_UV / 1000:+.2f}", k * SWEEP_STEP_UV / 1000.0)
           for k in range(-SWEEP_SPAN_UV // SWEEP_STEP_UV, SWEEP_SPAN_UV // SWEEP_STEP_UV + 1)]
    for sign in (1, -1):
        out.append((f"half{'+' if sign > 0 else '-'}", sign * 0.5 * lsb_mv))
    for code in (0, 63):
        exact = -polarity * (code - 31.5) * lsb_mv
        for delta in (0.0, 0.4, -0.4):
            out.append((f"code{code}{delta * lsb_mv:+.2f}", exact + delta * lsb_mv))
    return out


@dataclass
class Case:
    """One FSM of a batch, with its model input and its pins' schedule.

    events: (cycle, pin, value), pin one of start, rdy, stuck0, stuck1, offset_mv; cycles
    count from the batch's first cycle. expect: 'done' (one search ends, DONE rises once,
    at done_at if given, else after not_before) or 'never' (DONE never rises)."""
    name: str
    group: str
    offset_mv: float
    lsb_mv: float
    polarity: int = 1
    events: list = field(default_factory=list)
    expect: str = "done"
    done_at: int | None = None
    not_before: int = 0

    def offset_at_end_mv(self):
        off = self.offset_mv
        for _, pin, value in sorted(self.events, key=lambda e: e[0]):
            if pin == "offset_mv":
                off = value
        return off

    def rdy_at_start(self):
        for cycle, pin, value in sorted(self.events, key=lambda e: e[0]):
            if pin == "rdy" and cycle <= 0:
                return value
        return 1


def started(cycle=0):
    """A start pulse of two cycles (the FSM takes its rising edge)."""
    return [(cycle, "start", 1), (cycle + 2, "start", 0)]


def sweep_cases():
    """Every LSB's sweep: one search each, DONE exactly LATENCY_START cycles after start."""
    cases = []
    for lsb in LSBS_MV:
        for label, off in sweep_offsets_mv(lsb):
            cases.append(Case(f"{lsb_tag(lsb)} {label}", f"sweep_{lsb_tag(lsb)}", off, lsb,
                              events=started(0), done_at=LATENCY_START))
    return cases


STUCK_CYCLES = math.ceil(150.0 / US_PER_CYCLE)  # 150 us after start: 154 cycles


def special_cases():
    """Design review R5 and C1, start again, and the other polarity (LSB 0.8 mV)."""
    lsb = 0.8
    cases = []
    # BS stuck at 0 or 1 for 150 us after start, RDY high (a modulator dead while RDY says it
    # runs): DONE must not rise while it is stuck, and the search must end right. Offsets
    # of both signs: stuck at 0 pulls a count negative, so it harms positive offsets first.
    for v in (0, 1):
        for off in (-12.3, -0.37, 0.37, 12.3):
            cases.append(Case(f"stuck{v}_150us o{off:+.2f}", f"stuck{v}_150us", off, lsb,
                              events=started(0) + [(0, f"stuck{v}", 1),
                                                   (STUCK_CYCLES, f"stuck{v}", 0)],
                              not_before=STUCK_CYCLES))
    # BS stuck for good: DONE never rises.
    for v in (0, 1):
        cases.append(Case(f"stuck{v}_always", f"stuck{v}_always", 0.0, lsb,
                          events=started(0) + [(0, f"stuck{v}", 1)], expect="never"))
    # A toggling BS whose every window reads |d| > 256: an offset of +-100 mV, beyond the
    # trim's +-25 mV (d = +-343 at the first trial code). The 256 guard restarts each
    # window, so DONE never rises.
    for off in (-100.0, 100.0):
        cases.append(Case(f"guard o{off:+.0f}", "count_guard", off, lsb, events=started(0),
                          expect="never"))
    # RDY late: low (and BS dead at 0) for 2 ms after start; DONE only LATENCY_RDY after RDY.
    late = 2048
    for off in (-7.77, 5.55):
        cases.append(Case(f"rdy_late o{off:+.2f}", "rdy_late", off, lsb,
                          events=[(0, "rdy", 0), (0, "stuck0", 1)] + started(0)
                          + [(late, "rdy", 1), (late, "stuck0", 0)],
                          done_at=late + LATENCY_RDY))
    # RDY falling mid-search (third window) for 20 cycles, BS dead meanwhile: the search
    # restarts, and ends LATENCY_RDY after RDY's return.
    fall, back = 10000, 10020
    for off in (-3.33, 17.1):
        cases.append(Case(f"rdy_fall o{off:+.2f}", "rdy_fall", off, lsb,
                          events=started(0) + [(fall, "rdy", 0), (fall, "stuck0", 1),
                                               (back, "rdy", 1), (back, "stuck0", 0)],
                          done_at=back + LATENCY_RDY))
    # start again during a search (fourth window), the offset changed meanwhile: the code is
    # the new offset's, DONE LATENCY_START after the second start.
    again = 14000
    for off, new in ((9.1, -4.2), (-15.0, 0.66)):
        cases.append(Case(f"start_again o{off:+.2f}->{new:+.2f}", "start_again", off, lsb,
                          events=started(0) + [(again - 1, "offset_mv", new)] + started(again),
                          done_at=again + LATENCY_START))
    # the other polarity: an FSM built with POLARITY = -1 on a trim DAC of that sign
    for off in (-15.0, -0.3, 0.3, 15.0):
        cases.append(Case(f"polarity-1 o{off:+.2f}", "polarity_neg", off, lsb, polarity=-1,
                          events=started(0), done_at=LATENCY_START))
    return cases


def batch_cycles(cases):
    """Cycles a batch runs: 64 past every expected DONE; a case with only a lower bound on
    DONE gets one more window and settle (a restart) beyond a search; 'never' cases two
    searches."""
    ends = [64]
    for c in cases:
        last = max([e[0] for e in c.events] + [0])
        if c.expect == "never":
            ends.append(last + 2 * LATENCY_START + 64)
        elif c.done_at is not None:
            ends.append(c.done_at + 64)
        else:
            ends.append(max(last, c.not_before) + LATENCY_START + SETTLE + RESET + WINDOW + 64)
    return max(ends)


def judge(case, done_cycles, code, cal, residue, ref):
    """One check per case: returns a list of what failed (empty when it passed).

    done_cycles: cycles (from the batch's start) at which DONE rose; code, cal: the pins at
    the batch's end; residue: offset plus trim at code (mV); ref: reference_code()."""
    bad = []
    if case.expect == "never":
        if done_cycles:
            bad.append(f"DONE rose at {done_cycles} on a stuck bitstream")
        if cal != 1:
            bad.append(f"CAL = {cal} (the search should still run)")
        return bad
    if len(done_cycles) != 1:
        bad.append(f"DONE rose {len(done_cycles)} times ({done_cycles})")
    elif case.done_at is not None and done_cycles[0] != case.done_at:
        bad.append(f"DONE at {done_cycles[0]}, expected {case.done_at}")
    elif done_cycles[0] <= case.not_before:
        bad.append(f"DONE at {done_cycles[0]}, not after {case.not_before}")
    if cal != 0:
        bad.append(f"CAL = {cal} after DONE")
    if ref is None:
        bad.append("the reference search never ends on this input")
    elif code != ref:
        bad.append(f"code {code}, reference {ref}")
    if not (math.isfinite(residue) and abs(residue) <= ROW_MV):
        bad.append(f"residue {residue:+.3f} mV beyond +-{ROW_MV} mV")
    return bad
