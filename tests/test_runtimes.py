# ============================================================================
# test_runtimes.py  Run times from run folders
# ============================================================================
import os

import pytest

from pudrin import runtimes


def folder(root, bench, corner, start, end):
    path = root / bench / corner
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("*")
    (path / "run.log").write_text("done")
    os.utime(path / "cells.spice", (start, start))
    os.utime(path / "run.log", (end, end))


def test_known_minutes_either_order(tmp_path):
    folder(tmp_path, "element", "tt", 1000.0, 1000.0 + 600)
    folder(tmp_path, "p1db", "tt", 5000.0, 5000.0 + 90)
    times = runtimes.run_times(tmp_path)
    assert times["element", "tt"] == pytest.approx(10.0)
    assert times["p1db", "tt"] == pytest.approx(1.5)


def test_missing_start_fails(tmp_path):
    (tmp_path / "idd" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="cells.spice"):
        runtimes.run_times(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run folders"):
        runtimes.run_times(tmp_path)
