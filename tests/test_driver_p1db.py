# ============================================================================
# test_driver_p1db.py  Driver compression sweeps and their fallbacks
# ============================================================================
import numpy as np
import pytest

from pudrin import driver_p1db, measure
from pudrin.ngspice import SimulationError
from test_p1db import GAIN_DB, linear_from, waveform

LEVELS = {"tone": driver_p1db.SWEEP_DBM, "tone_high": driver_p1db.HIGH_DBM, "tone_low": driver_p1db.LOW_DBM}


class FakeSession:
    """Writes the waveform of a known compression law in place of ngspice."""

    def __init__(self, folder, compression, spoil=None):
        self.folder, self.compression, self.spoil, self.runs = folder, compression, spoil, []

    def run(self, name, body, parents):
        self.runs.append((name, body, parents))
        if self.compression is None:
            return ""
        rows = waveform(self.compression, np.concatenate([driver_p1db.SMALL_DBM, LEVELS[name]]))
        if self.spoil:
            rows = self.spoil(rows)
        np.savetxt(self.path(f"{name}.txt"), rows)
        return ""

    def path(self, name):
        return self.folder / name


def run(session):
    printed = []
    figures = driver_p1db.run(session, report=printed.append)
    return figures, printed


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_compression_point(tmp_path):
    session = FakeSession(tmp_path, linear_from(-30.0, 0.3))
    figures, printed = run(session)
    # 1 dB at -30 + 1 / 0.3 dBm in, on the gain less 1 dB
    assert figures["ip1db_dbm"] == pytest.approx(-30 + 1 / 0.3, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(-30 + 1 / 0.3 + GAIN_DB - 1, abs=0.02)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert [name for name, *_ in session.runs] == ["tone"]
    value = next(line for line in printed if line.startswith("op1db_dbm = "))
    assert float(value.split("=")[1]) == pytest.approx(figures["op1db_dbm"], abs=1e-4)


def test_short_sweep_goes_higher(tmp_path):
    session = FakeSession(tmp_path, linear_from(-20.0, 0.3))
    figures, _ = run(session)
    assert [name for name, *_ in session.runs] == ["tone", "tone_high"]
    assert figures["ip1db_dbm"] == pytest.approx(-20 + 1 / 0.3, abs=0.02)


def test_early_compression_goes_lower(tmp_path):
    session = FakeSession(tmp_path, linear_from(-40.0, 0.5))
    figures, _ = run(session)
    assert [name for name, *_ in session.runs] == ["tone", "tone_low"]
    assert figures["ip1db_dbm"] == pytest.approx(-38.0, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(-38.0 + GAIN_DB - 1, abs=0.02)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def failing_main(monkeypatch, session, capsys):
    monkeypatch.setattr(driver_p1db.kit, "bench_session", lambda args, leaves: session)
    code = driver_p1db.main([])
    return code, capsys.readouterr().err


def test_no_compression_point_fails(tmp_path, monkeypatch, capsys):
    code, error = failing_main(monkeypatch, FakeSession(tmp_path, lambda pin: 0.0 * pin), capsys)
    assert code == 1
    assert "not compressed" in error


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    code, error = failing_main(monkeypatch, FakeSession(tmp_path, None), capsys)
    assert code == 1
    assert "wrote no" in error


def test_garbled_waveform_fails(tmp_path):
    def spoil(rows):
        rows[200:210, 2] = np.nan
        return rows

    with pytest.raises(measure.MeasureError):
        run(FakeSession(tmp_path, linear_from(-30.0, 0.3), spoil))


def test_short_rows_fail(tmp_path):
    with pytest.raises(SimulationError, match="6 numbers"):
        run(FakeSession(tmp_path, linear_from(-30.0, 0.3), lambda rows: rows[:, :6]))


def test_swapped_source_and_output_fail(tmp_path):
    def swap(rows):
        rows[:, [1, 2]] = rows[:, [2, 1]]
        return rows

    with pytest.raises(measure.MeasureError):
        run(FakeSession(tmp_path, linear_from(-30.0, 0.3), swap))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_feeds_the_references_from_the_enabled_bias(tmp_path):
    session = FakeSession(tmp_path, linear_from(-30.0, 0.3))
    run(session)
    _, body, parents = session.runs[0]
    lines = body.splitlines()
    assert "ven en_drv 0 dc {vdd}" in lines
    assert "xbias en r1 r2 it1 it2 iv vdd 0 bias" in lines
    assert "xdrv rfin rfout r1 r2 vdd 0 driver" in lines
    assert {"rsrc src rfin 50", "rload rfout 0 50"} <= set(lines)
    assert f"wrdata tone.txt {driver_p1db.PROBES}" in lines
    assert parents == ["cells/driver.spice", "cells/bias.spice"]


def test_levels_rise_and_overlap_the_first_sweep():
    small = driver_p1db.SMALL_DBM[-1]
    for levels in LEVELS.values():
        assert np.all(np.diff(levels) > 0) and levels[0] - small >= 2
    assert set(driver_p1db.SWEEP_DBM[-2:]) <= set(driver_p1db.HIGH_DBM)
    assert set(driver_p1db.SWEEP_DBM[:2]) <= set(driver_p1db.LOW_DBM)
