#!/usr/bin/env python3
"""Rules M2.e-M5.e of the kit's design rules, on drawn GDS: the space between Metal(n) lines of
which at least one is wider than 0.39 um, over a parallel run of more than 1.0 um, is at least
0.24 um (n = 2..5).

The kit's KLayout deck, as `signoff run` runs it, reports none of these: its check is a
two-layer separation between the metal and the metal's part wider than 0.39 um, shielded, and
the wide line's own edge, present on both layers, shields every pair. This script runs the
same derivation unshielded, and counts each pair of facing edges once. It stands in for these
four rules only (signoff/pending, drc-mn-e).

    python layout/metal_wide_space.py build/layout/int1.gds[:CELL] ...

CELL defaults to the file's name without .gds. Prints one line a cell and layer, then a count.
Exit 0: no violation; 1: violations; 2: an input that can't be read (a missing file or cell).
"""
import os
import sys

import klayout.db as db

LAYERS = {'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0)}   # Metal2..Metal5, drawing
SPACE = 0.24        # Mn.e
WIDE = 0.39         # "at least one line wider than"
RUN = 1.0           # "parallel run more than"


def violations(layout, cell, layer):
    """Edge pairs (each once) closer than SPACE, with one side on a line wider than WIDE and a
    projection longer than RUN."""
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    metal.merge()
    half = round(WIDE / 2 / dbu)
    wide = metal.sized(-half).sized(half)      # the parts wider than WIDE
    pairs = metal.separation_check(wide, round(SPACE / dbu), False, db.Metrics.Euclidian, None,
                                   round(RUN / dbu) + 1, None, False)   # shielded = False
    seen = {}
    for ep in pairs.each():
        edges = []
        for e in (ep.first, ep.second):
            p1, p2 = sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])
            edges.append((p1, p2))
        seen.setdefault(tuple(sorted(edges)), ep)   # a wide line beside a wide line comes twice
    return sorted(seen.values(), key=lambda ep: (ep.bbox().center().x, ep.bbox().center().y))


def check(path, cellname):
    """Returns (lines, count); raises ValueError for an input that can't be read."""
    if not os.path.isfile(path):
        raise ValueError(f'{path}: no such file')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise ValueError(f'{path}: not readable as GDS: {err}') from None
    cell = layout.cell(cellname)
    if cell is None:
        raise ValueError(f'{path}: no cell {cellname}')
    lines, total = [], 0
    for name, layer in LAYERS.items():
        found = violations(layout, cell, layer)
        total += len(found)
        at = ', '.join(f'({ep.bbox().center().x * layout.dbu:.3f}, {ep.bbox().center().y * layout.dbu:.3f})'
                       for ep in found[:3])
        more = f' and {len(found) - 3} more' if len(found) > 3 else ''
        lines.append(f'{cellname} {name}.e: {len(found)}' + (f' at {at}{more}' if found else ''))
    return lines, total


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0])
        print('usage: metal_wide_space.py GDS[:CELL] ...')
        return 2
    total = 0
    for arg in argv:
        path, _, cellname = arg.partition(':')
        cellname = cellname or os.path.splitext(os.path.basename(path))[0]
        try:
            lines, n = check(path, cellname)
        except ValueError as err:
            print(f'metal_wide_space: {err}')
            return 2
        print('\n'.join(lines))
        total += n
    print(f'metal_wide_space: {total} violation(s) of M2.e-M5.e in {len(argv)} cell(s)')
    return 1 if total else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
