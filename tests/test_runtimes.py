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


def test_command_bench_without_cells(tmp_path):
    path = tmp_path / "logic" / "tt"
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("python3 -m pudrin.logic")
    (path / "command.log").write_text("failures = 0")
    os.utime(path / "command.log.cmd", (100.0, 100.0))
    os.utime(path / "command.log", (220.0, 220.0))
    assert runtimes.run_times(tmp_path)["logic", "tt"] == pytest.approx(2.0)


def test_missing_start_fails(tmp_path):
    (tmp_path / "idd" / "tt").mkdir(parents=True)
    (tmp_path / "idd" / "tt" / "run.log").write_text("done")
    with pytest.raises(FileNotFoundError, match="cells.spice"):
        runtimes.run_times(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run folders"):
        runtimes.run_times(tmp_path)
