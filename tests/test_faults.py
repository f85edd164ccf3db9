"""Planted faults: each patch says it is a deliberate test bug and applies to a copy."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_is_a_planted_fault():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_says_so_first(patch):
    first = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first


PARTS = ("ip", "layout", "rtl")  # the folders that planted faults patch


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_applies_to_a_copy_and_changes_it(patch, tmp_path):
    copy = tmp_path / "copy"
    for part in PARTS:
        shutil.copytree(ROOT / part, copy / part)

    def sources():
        return {p.relative_to(copy).as_posix(): p.read_text() for part in PARTS
                for p in sorted((copy / part).iterdir()) if p.suffix in (".sp", ".py", ".sv")}

    before = sources()
    run = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert sources() != before
    # the product itself is untouched
    for name, text in before.items():
        assert (ROOT / name).read_text() == text
