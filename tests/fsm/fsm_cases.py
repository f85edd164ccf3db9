"""Cases and measurements of fsm_bench, the self-checking bench of rtl/cal_fsm.sv.

The FSM's timing (architecture section 6), in CLK cycles:

    SETTLE   64 cycles with RDY (synchronised by two flops) high
    RESET     2 cycles of RSTI per window
    WINDOW 4096 samples of BS per window; d = ones - zeros = 2 ones - 4096
    a search: 6 windows, and a 7th (the verification) when it ends at code 0 or 63; a search
    whose windows trip the |d| > 256 guard runs GUARD_TRIPS times and ends with FAIL

The harness (tests/fsm/fsm_harness.sv) writes its pins just after a rising edge of CLK and
the FSM samples them on the falling edge, half a cycle later; an output's change is noted at
the rising edge half a cycle after the FSM made it. So DONE is seen 1 + search_cycles()
cycles after the cycle in which start rose, and 2 + search_cycles() after the cycle in which
RDY rose (two more falling edges through the synchroniser, one less for the missing start
edge); DONE falls DONE_FALL_LATENCY cycles after the cycle in which RDY fell.

Decisions (rtl/cal_fsm.sv's header): the plain count's sign, d > 0 an overshoot; the fine
estimate S2 = sum over the window of the running sum of (+1 for a one, -1 for a zero),
S2 > +FINE_T an overshoot (POLARITY -1: d < 0, S2 < -FINE_T). A tie is never an overshoot.

The residue is offset plus trim at the final code, input-referred, in mV; the row is
+-1 mV. reference_search() is the FSM's search as specified, run in Python on the same model
windows as the FSM's: the FSM's code, FAIL and DONE time must equal its.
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
DONE_FALL_LATENCY = 3                       # RDY's fall through two flops, then DONE
GUARD = 256                                 # |d| > GUARD trips the guard
GUARD_TRIPS = 4                             # trips in a row that end the search (FAIL)
VREF_V = 1.2                                # full scale +-1.2 V differential
# FINE_T: half of a 0.8 mV LSB in the weight of S2, N(N+1)/2 per VREF (rtl/cal_fsm.sv)
FINE_T = 2796
FINE_T_MV = FINE_T / (WINDOW * (WINDOW + 1) / 2) * VREF_V * 1e3   # 0.39987 mV
# The fine mode's residue lies in (FINE_T_MV - LSB, FINE_T_MV] with LSB the code step, widened
# by FINE_ERR_MV: the fine estimate's own error on the model without noise (+-2.4 uV over 600
# windows at offsets within +-3 mV, a scratch run) and the loop's finite gain, which moves the
# offset that the bitstream shows by about 0.1 % of the trim (up to 25 uV at codes 0 and 63,
# tests/fsm/fsm_model.py): 30 uV.
FINE_ERR_MV = 0.03
N_OVL = 64                                  # equal BS samples in a row: an overload
OVL_HOLD = 1024                             # ovl's cycles after the last overload
ROW_MV = 1.0                                # offset after trim, input-referred
LSBS_MV = (0.7, 0.8, 0.9)                   # the trim step's row, both ends and the middle
MODES = (0, 1)                              # the pin fine: 0 the plain count, 1 the fine estimate
SWEEP_STEP_UV = 50                          # offsets -20 to +20 mV in 0.05 mV steps
SWEEP_SPAN_UV = 20000
CLK_PERIOD_NS = 976.562                     # 1.024 MHz to 1 ps (the harness's clock)
US_PER_CYCLE = CLK_PERIOD_NS / 1000.0
CLIP_V = 1.4                                # the integrators' clamps in the overload cases
STABLE_V = 1.1                              # the largest input stated to convert stably
CONVERT_TOL_MV = 3.0                        # the conversion rows' limit (+0.3 V, -0.96 V)


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not 0 <= int(code) <= 63:
        raise ValueError(f"trim code {code} outside 0..63")
    return int(code)


def _check_polarity(polarity):
    if polarity not in (1, -1) or isinstance(polarity, bool):
        raise ValueError(f"polarity must be +1 or -1, got {polarity!r}")
    return int(polarity)


def _check_mode(fine):
    if fine not in MODES or isinstance(fine, bool):
        raise ValueError(f"decision mode must be 0 (plain) or 1 (fine), got {fine!r}")
    return int(fine)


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
    """Ones in a window (the plain count): d = 2 ones - WINDOW."""
    return int(window_bits(bits).sum())


def s2(bits):
    """The fine estimate of a window: the sum over k of the running sum of s_j (+1 for a one,
    -1 for a zero) up to and including sample k. Weight N(N+1)/2 per VREF of input."""
    s = 2 * window_bits(bits).astype(np.int64) - 1
    return int(np.cumsum(s).sum())


def counts(bits):
    """(ones, S2): what the FSM reads from a window."""
    return ones(bits), s2(bits)


def s2_mv(value):
    """S2 as the input it estimates, mV."""
    return value / (WINDOW * (WINDOW + 1) / 2) * VREF_V * 1e3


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


def _check_counts(c):
    if not isinstance(c, tuple) or len(c) != 2:
        raise ValueError(f"a window's counts are (ones, S2), got {c!r}")
    n1, q = c
    for v in (n1, q):
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
            raise ValueError(f"a window's counts must be integers, got {c!r}")
    if not 0 <= n1 <= WINDOW:
        raise ValueError(f"a window's ones must be 0..{WINDOW}, got {n1!r}")
    top = WINDOW * (WINDOW + 1) // 2
    if not -top <= q <= top:
        raise ValueError(f"a window's S2 must lie within +-{top}, got {q!r}")
    return int(n1), int(q)


def over_plain(c, polarity):
    """The plain count's overshoot: d > 0 (polarity -1: d < 0); a tie is none."""
    d = 2 * c[0] - WINDOW
    return d > 0 if polarity > 0 else d < 0


def over_fine(c, polarity):
    """The fine estimate's overshoot: S2 > +FINE_T (polarity -1: S2 < -FINE_T)."""
    return c[1] > FINE_T if polarity > 0 else c[1] < -FINE_T


def under_fine(c, polarity):
    """The mirror: S2 < -FINE_T (polarity -1: S2 > +FINE_T)."""
    return c[1] < -FINE_T if polarity > 0 else c[1] > FINE_T


@dataclass(frozen=True)
class Ref:
    """The specified search's result: the final code, FAIL, the windows of one attempt
    (6, 7 with the verification, fewer when the guard trips) and the attempts (1, or
    GUARD_TRIPS when the guard ends it)."""
    code: int
    fail: bool
    windows: int
    attempts: int


def reference_search(counts_of_code, polarity, fine):
    """The search of rtl/cal_fsm.sv on window counts: counts_of_code(code) gives (ones, S2)
    of the window at a trial code. From the MSB, each bit is set and cleared when the mode's
    decision shows an overshoot; a tie keeps it. A code of 0 or 63 is verified over one more
    window: FAIL when its S2 lies beyond FINE_T outward. A window with |d| > GUARD trips the
    guard: the FSM restarts, and the same windows trip it again (the model's windows are
    fixed per code), so it ends after GUARD_TRIPS attempts with FAIL and the end of the range
    that opposes the count's sign."""
    polarity = _check_polarity(polarity)
    fine = _check_mode(fine)
    over = over_fine if fine else over_plain
    code, windows = 0, 0

    def read(trial):
        c = _check_counts(counts_of_code(trial))
        if abs(2 * c[0] - WINDOW) > GUARD:
            return c, True
        return c, False

    for k in reversed(range(BITS)):
        trial = code | (1 << k)
        c, tripped = read(trial)
        windows += 1
        if tripped:
            return Ref(0 if over_plain(c, polarity) else 63, True, windows, GUARD_TRIPS)
        code = trial & ~(1 << k) if over(c, polarity) else trial
    if code in (0, 63):
        c, tripped = read(code)
        windows += 1
        if tripped:
            return Ref(0 if over_plain(c, polarity) else 63, True, windows, GUARD_TRIPS)
        beyond = over_fine(c, polarity) if code == 0 else under_fine(c, polarity)
        return Ref(code, bool(beyond), windows, 1)
    return Ref(code, False, windows, 1)


def search_cycles(ref):
    """Cycles from the search's start (start's falling edge, or RDY through the
    synchroniser) to DONE."""
    return ref.attempts * (SETTLE + ref.windows * (RESET + WINDOW))


def extremes(values, names):
    """(least, its name, greatest, its name) of values; NaN or an empty list raises."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or v.size != len(names):
        raise ValueError("extremes need as many names as values, and at least one")
    if not np.all(np.isfinite(v)):
        raise ValueError("extremes of a list with NaN or inf")
    i, j = int(np.argmin(v)), int(np.argmax(v))
    return float(v[i]), names[i], float(v[j]), names[j]


def longest_run(bits):
    """The longest run of equal values in a record of 0 and 1."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or np.any((b != 0) & (b != 1)):
        raise ValueError("a record of 0 and 1 is needed")
    edges = np.flatnonzero(np.diff(b) != 0)
    bounds = np.concatenate(([-1], edges, [b.size - 1]))
    return int(np.diff(bounds).max())


def lsb_tag(lsb_mv):
    """0.7 -> 'lsb0p7', the figures' suffix."""
    return "lsb" + f"{lsb_mv:.1f}".replace(".", "p")


def mode_tag(fine):
    return "fine" if _check_mode(fine) else "plain"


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

    events: (cycle, pin, value), pin one of start, rdy, stuck0, stuck1, rewind, offset_mv;
    cycles count from the batch's first cycle. kind:
      'search'   one search ends: DONE rises once, at done_base + search_cycles(ref) when
                 done_base is given (start's cycle + 1, or RDY's + 2), else after not_before;
                 the code and FAIL are the reference search's; expect_fail and expect_code,
                 where given, are what the case is built to show (the reference must agree);
      'never'    DONE never rises, CAL stays 1;
      'rdy_lost' a search ends, RDY falls at rdy_fall (DONE must fall DONE_FALL_LATENCY
                 later) and returns at rdy_back (a new search, DONE again);
      'overload' the modulator converts u (inputs, below) with no search: over_from..over_to
                 an overload, which must raise ovl and pulse RSTI, and after it the loop must
                 convert again; 'convert' the same with a normal input: no RSTI, ovl low.
    inputs: ((from_cycle, volts), ...) DC pieces, or (('sine', amp_v, f_hz, phase_rad),)."""
    name: str
    group: str
    offset_mv: float
    lsb_mv: float
    polarity: int = 1
    fine: int = 0
    events: list = field(default_factory=list)
    kind: str = "search"
    done_base: int | None = None
    not_before: int = 0
    expect_fail: bool | None = None
    expect_code: int | None = None
    rdy_fall: int | None = None
    rdy_back: int | None = None
    inputs: tuple = ()
    over_from: int = 0
    over_to: int = 0
    record_end: int = 0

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


def input_record(case, start, n):
    """The case's input u (V) over the cycles start .. start + n - 1."""
    if n < 1 or start < 0:
        raise ValueError("a record needs n >= 1 cycles from cycle 0 on")
    if not case.inputs:
        raise ValueError(f"case {case.name} has no input")
    t = np.arange(start, start + n)
    if case.inputs[0][0] == "sine":
        _, amp, f_hz, phase = case.inputs[0]
        return amp * np.sin(2 * np.pi * f_hz * t * CLK_PERIOD_NS * 1e-9 + phase)
    u = np.full(n, np.nan)
    for c0, volts in sorted(case.inputs):
        u[t >= c0] = volts
    if not np.all(np.isfinite(u)):
        raise ValueError(f"case {case.name}: no input before its first piece")
    return u


def started(cycle=0):
    """A start pulse of two cycles (the FSM takes its rising edge)."""
    return [(cycle, "start", 1), (cycle + 2, "start", 0)]


def sweep_cases():
    """Every LSB's sweep in both decision modes: one search each from start at cycle 0.
    The plain mode's cases first, each mode's in LSB order."""
    cases = []
    for fine in MODES:
        for lsb in LSBS_MV:
            for label, off in sweep_offsets_mv(lsb):
                cases.append(Case(f"{mode_tag(fine)} {lsb_tag(lsb)} {label}",
                                  f"sweep_{mode_tag(fine)}_{lsb_tag(lsb)}", off, lsb, fine=fine,
                                  events=started(0), done_base=1))
    return cases


STUCK_CYCLES = math.ceil(150.0 / US_PER_CYCLE)  # 150 us after start: 154 cycles
# The overload cases' end: RDY falls here, so that the FSM stops converting. The last reset
# comes before 800 + 2 N_OVL, and its record of RESET + WINDOW cycles reaches beyond this
# (cocotb checks it).
OVERLOAD_END = 4600


def special_cases():
    """Design review R5, R19, R20 and C1, start again, the other polarity (LSB 0.8 mV).
    The cases of POLARITY = -1 come last (the harness builds its last FSMs with it)."""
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
                          events=started(0) + [(0, f"stuck{v}", 1)], kind="never"))
    # Offsets beyond the trim's +-25.2 mV (design review R20): DONE with FAIL and the end
    # code that opposes the offset, in both modes. +-26 and +-30 mV end at code 0 or 63 and
    # are verified; +-80 and +-100 mV read |d| > 256 at the first trial code (d = +-274 and
    # +-343): the guard trips GUARD_TRIPS times in a row.
    for fine in MODES:
        for off in (-26.0, 26.0, -30.0, 30.0, -80.0, 80.0):
            cases.append(Case(f"fail {mode_tag(fine)} o{off:+.0f}", "fail_beyond_range", off,
                              lsb, fine=fine, events=started(0), done_base=1,
                              expect_fail=True, expect_code=0 if off > 0 else 63))
    for off in (-100.0, 100.0):
        cases.append(Case(f"guard o{off:+.0f}", "count_guard", off, lsb, events=started(0),
                          done_base=1, expect_fail=True, expect_code=0 if off > 0 else 63))
    # RDY late: low (and BS dead at 0) for 2 ms after start; DONE only LATENCY_RDY after RDY.
    late = 2048
    for off in (-7.77, 5.55):
        cases.append(Case(f"rdy_late o{off:+.2f}", "rdy_late", off, lsb,
                          events=[(0, "rdy", 0), (0, "stuck0", 1)] + started(0)
                          + [(late, "rdy", 1), (late, "stuck0", 0)],
                          done_base=late + 2, expect_fail=False))
    # RDY falling mid-search (third window) for 20 cycles, BS dead meanwhile: the search
    # restarts, and ends LATENCY_RDY after RDY's return.
    fall, back = 10000, 10020
    for off in (-3.33, 17.1):
        cases.append(Case(f"rdy_fall o{off:+.2f}", "rdy_fall", off, lsb,
                          events=started(0) + [(fall, "rdy", 0), (fall, "stuck0", 1),
                                               (back, "rdy", 1), (back, "stuck0", 0)],
                          done_base=back + 2, expect_fail=False))
    # RDY lost after DONE (a brown-out of 500 cycles, BS dead meanwhile; design review R20):
    # DONE falls while RDY is low, a new search runs on RDY's return and ends on the code.
    fall, back = 30000, 30500
    for fine, off in ((0, -2.22), (1, 1.11)):
        cases.append(Case(f"rdy_lost {mode_tag(fine)} o{off:+.2f}", "rdy_lost", off, lsb,
                          fine=fine, kind="rdy_lost", rdy_fall=fall, rdy_back=back,
                          events=started(0) + [(fall, "rdy", 0), (fall, "stuck0", 1),
                                               (back, "rdy", 1), (back, "stuck0", 0)],
                          done_base=1, expect_fail=False))
    # start again during a search (fourth window), the offset changed meanwhile: the code is
    # the new offset's, DONE LATENCY_START after the second start.
    again = 14000
    for off, new in ((9.1, -4.2), (-15.0, 0.66)):
        cases.append(Case(f"start_again o{off:+.2f}->{new:+.2f}", "start_again", off, lsb,
                          events=started(0) + [(again - 1, "offset_mv", new)] + started(again),
                          done_base=again + 1, expect_fail=False))
    # The overload guard (design review R19) on the model with its integrators clamped at
    # +-CLIP_V: a long overload of +-1.4 V (1.17 x full scale) from cycle 0 to 800, then
    # +-0.3 V; RDY falls after the record (4096 cycles from the last reset) so that the FSM
    # stops converting where the record ends.
    for sign in (1, -1):
        cases.append(Case(f"overload {sign * 1.4:+.1f}V then {sign * 0.3:+.1f}V", "overload",
                          0.0, lsb, kind="overload",
                          inputs=((0, sign * 1.4), (800, sign * 0.3)), over_from=0,
                          over_to=800, events=[(0, "rewind", 1), (RESET, "rewind", 0)]))
    # Normal inputs up to the stable range: DC and sines of STABLE_V: no overload.
    for volts in (0.0, 0.5, -0.5, 1.0, -1.0, STABLE_V, -STABLE_V):
        cases.append(Case(f"convert {volts:+.2f}V", "convert", 0.0, lsb, kind="convert",
                          inputs=((0, volts),), events=[(0, "rewind", 1), (RESET, "rewind", 0)]))
    for f_hz, phase in ((250.0, 0.0), (1000.0, 0.7), (1990.0, 2.1)):
        cases.append(Case(f"convert sine {STABLE_V:.1f}V {f_hz:.0f}Hz", "convert", 0.0, lsb,
                          kind="convert", inputs=(("sine", STABLE_V, f_hz, phase),),
                          events=[(0, "rewind", 1), (RESET, "rewind", 0)]))
    # the other polarity: an FSM built with POLARITY = -1 on a trim DAC of that sign, both
    # modes, with offsets beyond the range in the fine mode (FAIL at code 0 and 63)
    for fine in MODES:
        for off in (-15.0, -0.3, 0.3, 15.0):
            cases.append(Case(f"polarity-1 {mode_tag(fine)} o{off:+.2f}", "polarity_neg", off,
                              lsb, polarity=-1, fine=fine, events=started(0), done_base=1,
                              expect_fail=False))
    for off in (-30.0, 30.0):
        cases.append(Case(f"polarity-1 fail fine o{off:+.0f}", "polarity_neg", off, lsb,
                          polarity=-1, fine=1, events=started(0), done_base=1,
                          expect_fail=True, expect_code=63 if off > 0 else 0))
    for c in cases:
        if c.kind in ("overload", "convert"):
            c.record_end = RESET + WINDOW   # the record from cycle 0, before any reset
            c.events = c.events + [(OVERLOAD_END if c.kind == "overload" else c.record_end,
                                    "rdy", 0)]
    return cases



def batch_cycles(cases, refs):
    """Cycles a batch runs: 64 past every expected DONE (refs: each case's Ref, or None); a
    case with only a lower bound on DONE gets one more window and settle (a restart) beyond
    a search; 'never' cases two searches."""
    ends = [64]
    for c, ref in zip(cases, refs):
        last = max([e[0] for e in c.events] + [0])
        if c.kind == "never":
            ends.append(last + 2 * LATENCY_START + 64)
        elif c.kind in ("overload", "convert"):
            ends.append(last + 64)
        elif c.kind == "rdy_lost":
            ends.append(c.rdy_back + 2 + search_cycles(ref) + 64)
        elif c.done_base is not None:
            ends.append(c.done_base + search_cycles(ref) + 64)
        else:
            ends.append(max(last, c.not_before) + 1 + search_cycles(ref) + SETTLE + RESET
                        + WINDOW + 64)
    return max(ends)


def edges(changes, index):
    """Rising and falling edges of one FSM's output from a list of (cycle, vector) changes
    of that output (the vector an integer, bit `index` the FSM's): ([rises], [falls])."""
    rises, falls, level = [], [], 0
    for cycle, vec in changes:
        bit = (int(vec) >> index) & 1
        if bit != level:
            (rises if bit else falls).append(int(cycle))
            level = bit
    return rises, falls


def judge(case, seen, code, cal, fail, residue, ref):
    """One check per search case: returns a list of what failed (empty when it passed).

    seen: {'done': (rises, falls)} of DONE, with cycles from the batch's start; code, cal,
    fail: the pins at the batch's end; residue: offset plus trim at code (mV); ref: the
    reference search (Ref) on the case's final offset."""
    bad = []
    rises, falls = seen["done"]
    if case.kind == "never":
        if rises:
            bad.append(f"DONE rose at {rises} on a stuck bitstream")
        if cal != 1:
            bad.append(f"CAL = {cal} (the search should still run)")
        return bad
    if case.kind == "rdy_lost":
        first = case.done_base + search_cycles(ref)
        want_r = [first, case.rdy_back + 2 + search_cycles(ref)]
        want_f = [case.rdy_fall + DONE_FALL_LATENCY]
        if rises != want_r or falls != want_f:
            bad.append(f"DONE rose at {rises} and fell at {falls}, expected {want_r} and "
                       f"{want_f}")
    elif len(rises) != 1 or falls:
        bad.append(f"DONE rose at {rises} and fell at {falls}: once, for good, expected")
    elif case.done_base is not None and rises[0] != case.done_base + search_cycles(ref):
        bad.append(f"DONE at {rises[0]}, expected {case.done_base + search_cycles(ref)}")
    elif rises[0] <= case.not_before:
        bad.append(f"DONE at {rises[0]}, not after {case.not_before}")
    if cal != 0:
        bad.append(f"CAL = {cal} after DONE")
    if code != ref.code:
        bad.append(f"code {code}, reference {ref.code}")
    if fail != int(ref.fail):
        bad.append(f"FAIL = {fail}, reference {int(ref.fail)}")
    if case.expect_fail is not None and ref.fail != case.expect_fail:
        bad.append(f"the reference's FAIL = {int(ref.fail)}, the case is built for "
                   f"{int(case.expect_fail)}")
    if case.expect_code is not None and ref.code != case.expect_code:
        bad.append(f"the reference's code {ref.code}, the case is built for {case.expect_code}")
    if ref.fail:
        return bad                          # the residue is the offset beyond the range
    if not (math.isfinite(residue) and abs(residue) <= ROW_MV):
        bad.append(f"residue {residue:+.3f} mV beyond +-{ROW_MV} mV")
    if case.fine:
        lo, hi = fine_bounds_mv(case.lsb_mv)
        if not lo <= residue <= hi:
            bad.append(f"fine residue {residue:+.4f} mV outside {lo:+.4f}..{hi:+.4f} mV")
    return bad


def fine_bounds_mv(lsb_mv):
    """The fine mode's residue bounds (mV) for a code step of lsb_mv: FINE_T_MV - LSB and
    FINE_T_MV, each widened by FINE_ERR_MV."""
    if not (math.isfinite(lsb_mv) and lsb_mv > 0):
        raise ValueError(f"LSB must be positive, got {lsb_mv!r}")
    return FINE_T_MV - lsb_mv - FINE_ERR_MV, FINE_T_MV + FINE_ERR_MV


def judge_converting(case, rsti, ovl, cal, done, estimate_mv=None):
    """The checks of an 'overload' or 'convert' case. rsti, ovl: (rises, falls) of the FSM's
    RSTI and ovl, cycles from the batch's start; cal, done: their rises; estimate_mv: for
    'overload', the incremental estimate (mV) of the input over the end of the last record,
    whose input is the overload's end value."""
    bad = []
    r_up, r_down = rsti
    o_up, o_down = ovl
    if cal or done:
        bad.append(f"CAL rose at {cal}, DONE at {done}, with no start")
    if case.kind == "convert":
        if r_up or o_up:
            bad.append(f"RSTI rose at {r_up}, ovl at {o_up}, on a normal input")
        return bad
    if not r_up:
        return bad + ["no RSTI pulse during the overload"]
    if len(r_down) != len(r_up) or any(d - u != RESET for u, d in zip(r_up, r_down)):
        bad.append(f"RSTI pulses {list(zip(r_up, r_down))}: each {RESET} cycles expected")
    first, last = r_up[0], r_up[-1]
    # saturated from the overload's start on within 16 cycles, then N_OVL equal samples; BS
    # may hold the overload's value already over the round's first cycles and the rewind
    # (the stand-in plays the record, and 0 during the rewind): up to 8 cycles earlier
    lo, hi = case.over_from + N_OVL - 8, case.over_from + N_OVL + 16
    if not lo <= first <= hi:
        bad.append(f"first overload at {first}, expected {lo}..{hi}")
    # N_OVL equal samples after each pulse (the pulse's last sample may be one of them)
    gaps = np.diff(r_up)
    if gaps.size and gaps.min() < N_OVL + 1:
        bad.append(f"RSTI pulses {int(gaps.min())} cycles apart, under N_OVL + 1")
    if (case.over_to - first) // (N_OVL + RESET + 16) > len(r_up):
        bad.append(f"{len(r_up)} RSTI pulses over the overload of {case.over_to} cycles")
    if last > case.over_to + 2 * N_OVL:
        bad.append(f"an overload at {last}, {last - case.over_to} cycles after the input "
                   f"returned: the loop did not convert again")
    if o_up != [first] or o_down != [last + OVL_HOLD]:
        bad.append(f"ovl rose at {o_up} and fell at {o_down}, expected [{first}] and "
                   f"[{last + OVL_HOLD}]")
    want = input_record(case, case.over_to, 1)[0] * 1e3
    if estimate_mv is None or not math.isfinite(estimate_mv) \
            or abs(estimate_mv - want) > CONVERT_TOL_MV:
        bad.append(f"after the overload the record reads {estimate_mv} mV, not {want:+.1f} mV "
                   f"within {CONVERT_TOL_MV} mV")
    return bad
