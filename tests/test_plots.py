"""Tests of docs/plots.py's reading of run files: a plot is never drawn from a bad file."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "docs"))

import plots  # noqa: E402


def test_table_known(tmp_path):
    f = tmp_path / "sweep.txt"
    f.write_text("-6.0 91.5\n-10.0 88.25\n")
    d = plots.table(str(f), 2)
    assert d.shape == (2, 2) and d[1, 1] == 88.25


@pytest.mark.parametrize("text", ["", "-6.0\n", "-6.0 x\n", "-6.0 nan\n", "1 2 3\n"])
def test_table_refuses_garbled(tmp_path, text):
    f = tmp_path / "sweep.txt"
    f.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.table(str(f), 2)


def test_table_refuses_missing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.table(str(tmp_path / "none.txt"), 2)


def test_main_fails_on_an_empty_run_folder(tmp_path):
    assert plots.main(["plots.py", str(tmp_path)]) == 1
