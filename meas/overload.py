"""Overload figures of a whole-modulator run (design review R19): the recovery after an
overload, the longest run of equal bits, and the largest forward bias of a switch junction."""

import math

import numpy as np

from .errors import MeasError


def recovery_cycles(v1, v2, first_after, v1max, v2max, hold):
    """Cycles after an overload until the loop is back, and stays back, in its normal range.

    v1[k], v2[k] are the held differential outputs of cycle k (V); cycles first_after and on
    follow the overload. The loop is back from cycle k0, the first cycle from which every
    cycle to the record's end has |v1| <= v1max and |v2| <= v2max; the figure is
    k0 - first_after (0: never out of range after the overload). The record must hold at least
    `hold` cycles from k0 on, else the loop is not shown staying back and MeasError is raised;
    so is a record whose last cycle is out of range."""
    v1 = np.asarray(v1, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    if v1.ndim != 1 or v1.shape != v2.shape:
        raise MeasError("v1 and v2 must be records of equal length")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))):
        raise MeasError("v1 or v2 holds a value that is not finite")
    if not (v1max > 0 and v2max > 0):
        raise MeasError("the normal ranges must be positive")
    if int(hold) != hold or hold < 1:
        raise MeasError("hold must be a positive whole number of cycles")
    if int(first_after) != first_after or not 0 <= first_after < v1.size:
        raise MeasError(f"first cycle after the overload {first_after} lies outside the "
                        f"record of {v1.size} cycles")
    first_after = int(first_after)
    out = (np.abs(v1[first_after:]) > v1max) | (np.abs(v2[first_after:]) > v2max)
    bad = np.nonzero(out)[0]
    k0 = first_after if bad.size == 0 else first_after + int(bad[-1]) + 1
    if v1.size - k0 < hold:
        raise MeasError(f"the loop is back from cycle {k0} only, {v1.size - k0} cycles before "
                        f"the record's end: fewer than the {int(hold)} that show it stays back")
    return k0 - first_after


def longest_run(bits):
    """Length of the longest run of equal bits (0 and 1 only)."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise MeasError("empty bitstream")
    if not np.all((b == 0) | (b == 1)):
        raise MeasError("a bitstream holds only 0 and 1")
    edges = np.nonzero(np.diff(b) != 0)[0]
    bounds = np.concatenate(([-1], edges, [b.size - 1]))
    return int(np.max(np.diff(bounds)))


def junction_forward(table, nmos, pmos, well, t_from):
    """Largest forward bias of a switch junction from time t_from on.

    table: dict of arrays, 't' and one per node. An NMOS switch node's junction (bulk AVSS,
    0 V) is forward-biased by -V(node); a PMOS switch node's (n-well on `well`, the name of
    the well's node in the table) by V(node) - V(well). Returns (value, node, kind), value in
    V, the largest over the nodes and times (negative when every junction stays reverse-biased
    by at least that much), kind 'nmos' or 'pmos'."""
    if not nmos and not pmos:
        raise MeasError("no nodes to read")
    for name in ["t", well, *nmos, *pmos]:
        if name not in table:
            raise MeasError(f"node {name} is not in the table")
    t = np.asarray(table["t"], dtype=float)
    sel = t >= t_from
    if np.count_nonzero(sel) < 2:
        raise MeasError(f"fewer than two points from {t_from:.4g} s on")
    best = (-math.inf, None, None)
    for name in nmos:
        v = -np.asarray(table[name], dtype=float)[sel]
        if v.max() > best[0]:
            best = (float(v.max()), name, "nmos")
    wv = np.asarray(table[well], dtype=float)[sel]
    for name in pmos:
        v = np.asarray(table[name], dtype=float)[sel] - wv
        if v.max() > best[0]:
            best = (float(v.max()), name, "pmos")
    return best


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line names the columns: the scale, then the vectors; they must be `names` in
    that order after the scale. Returns a dict with 't' and one array per name. Raises
    MeasError on a missing file, other names, a row of the wrong width, a non-numeric or
    non-finite entry, fewer than two rows, or time that is not increasing."""
    if not names:
        raise MeasError("no vector names given")
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    if not lines:
        raise MeasError(f"{path}: empty")
    head = lines[0].split()
    if [h.lower() for h in head[1:]] != [n.lower() for n in names]:
        raise MeasError(f"{path}: columns {head[1:]} are not {list(names)}")
    rows = []
    for no, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(names) + 1:
            raise MeasError(f"{path}:{no}: {len(parts)} columns, expected {len(names) + 1}")
        try:
            row = [float(p) for p in parts]
        except ValueError as exc:
            raise MeasError(f"{path}:{no}: not a number: {line[:60]}") from exc
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{no}: not finite: {line[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasError(f"{path}: time is not increasing")
    out = {"t": data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, k + 1]
    return out
