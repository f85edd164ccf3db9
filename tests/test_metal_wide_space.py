"""layout/metal_wide_space.py (rules M2.e-M5.e) on small drawn cases with known answers."""

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "metal_wide_space.py"
sys.path.insert(0, str(ROOT / "layout"))
import metal_wide_space as mws  # noqa: E402

M5, M4, M1 = (67, 0), (50, 0), (8, 0)


def gds(tmp_path, boxes, name="case", sub=None):
    """A cell NAME with boxes (layer, x1, y1, x2, y2) in um; SUB: boxes in a subcell placed at
    (100, 50) turned by 90 degrees."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for layer, *b in boxes:
        top.shapes(ly.layer(*layer)).insert(db.DBox(*b))
    if sub:
        child = ly.create_cell("child")
        for layer, *b in sub:
            child.shapes(ly.layer(*layer)).insert(db.DBox(*b))
        top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 90, False, 100, 50)))
    path = tmp_path / f"{name}.gds"
    ly.write(str(path))
    return path


def plate_and_strip(gap, strip_w=0.4, run=3.17, layer=M5):
    """A 3.17 um plate and, below it, a strip of width strip_w, GAP apart over RUN."""
    return [(layer, 0, 0, 3.17, 3.17), (layer, 0, -gap - strip_w, run, -gap)]


def count(path, cell="case"):
    return mws.check(str(path), cell)[1]


@pytest.mark.parametrize("gap, expected", [(0.215, 1), (0.235, 1), (0.24, 0), (0.245, 0), (0.43, 0)])
def test_space_beside_a_wide_plate(tmp_path, gap, expected):
    assert count(gds(tmp_path, plate_and_strip(gap))) == expected


def test_narrow_lines_only_need_the_plain_space(tmp_path):
    # two 0.3 um lines 0.22 um apart over 5 um: M5.b (0.21) holds, M5.e does not apply
    assert count(gds(tmp_path, [(M5, 0, 0, 5, 0.3), (M5, 0, 0.52, 5, 0.82)])) == 0
    # a line of 0.4 um (wider than 0.39) beside a 0.3 um one: it applies
    assert count(gds(tmp_path, [(M5, 0, 0, 5, 0.4), (M5, 0, 0.62, 5, 0.92)])) == 1


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.2, 1)])
def test_parallel_run(tmp_path, run, expected):
    # a narrow strip under the plate's corner: the run is the strip's length beside the plate
    assert count(gds(tmp_path, [(M5, 0, 0, 3.17, 3.17), (M5, 3.17 - run, -0.515, 3.17, -0.215)])) == expected


def test_two_wide_lines_count_once(tmp_path):
    assert count(gds(tmp_path, [(M5, 0, 0, 3, 3), (M5, 0, 3.22, 3, 6.22)])) == 1


def test_layers_and_hierarchy(tmp_path):
    path = gds(tmp_path, plate_and_strip(0.215, layer=M4) + plate_and_strip(0.215, layer=M1),
               sub=plate_and_strip(0.22))
    lines, total = mws.check(str(path), "case")
    assert total == 2
    assert "case M4.e: 1 at" in "\n".join(lines) and "case M5.e: 1 at" in "\n".join(lines)
    assert "case M2.e: 0" in lines and "case M3.e: 0" in lines
    # the subcell's pair, turned by 90 degrees about (100, 50): the strip lies right of the plate,
    # so the pair's middle is at x = 100 + 0.22 / 2, y = 50 + 3.17 / 2
    m5 = [line for line in lines if line.startswith("case M5.e")][0]
    assert "(100.110, 51.585)" in m5


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_exit_codes(tmp_path):
    good = gds(tmp_path, plate_and_strip(0.245), name="good")
    bad = gds(tmp_path, plate_and_strip(0.215), name="bad")
    assert run(good).returncode == 0
    out = run(good, bad)
    assert out.returncode == 1 and "1 violation(s)" in out.stdout and "bad M5.e: 1 at" in out.stdout
    out = run(bad, good)  # the order of the inputs does not hide a violation
    assert out.returncode == 1 and "1 violation(s)" in out.stdout


def test_unreadable_inputs_fail(tmp_path):
    good = gds(tmp_path, plate_and_strip(0.245), name="good")
    assert run().returncode == 2
    assert run(tmp_path / "missing.gds").returncode == 2
    assert run(f"{good}:nocell").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    assert run(garbled).returncode == 2
    with pytest.raises(ValueError):
        mws.check(str(tmp_path / "missing.gds"), "good")


def test_planted_shield_off_centre_is_found(tmp_path):
    # tests/faults/trim_shield_off_centre.patch on a copy of layout/: the trim block's shields
    # 0.215 um below the plates of each row above them, 16 rows of 8 plates
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    (copy / "build" / "layout").mkdir(parents=True)
    (copy / "docs").mkdir()
    patch = ROOT / "tests" / "faults" / "trim_shield_off_centre.patch"
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    drawn = subprocess.run(["klayout", "-zz", "-r", "layout/int1.py"], cwd=copy, capture_output=True, text=True,
                           env=dict(os.environ, KLAYOUT_PATH=kit))
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    out = run(copy / "build" / "layout" / "int1_sc.gds", copy / "build" / "layout" / "int1.gds")
    assert out.returncode == 1
    assert "int1_sc M5.e: 128 at" in out.stdout and "int1 M5.e: 128 at" in out.stdout
    assert "256 violation(s)" in out.stdout
