# ============================================================================
# test_datasheet.py  Curves that the datasheet plots read from run folders
# ============================================================================
import os
import subprocess

import numpy as np
import pytest

from pudrin import datasheet, element, measure, p1db

GAIN_DB = 12.0
LEVELS = np.concatenate([p1db.SMALL_DBM, p1db.SWEEP_DBM])


# ---------------------------------------------------------------------------
# Stepped tones
# ---------------------------------------------------------------------------

def knee(start, slope):
    """Compression of slope dB a dB above start dBm in."""
    return lambda pin: np.maximum(0.0, slope * (np.asarray(pin) - start))


def tone_rows(levels, compression, gain_db=GAIN_DB):
    """A stepped-tone record as p1db writes it: time, source, output, two Vce and two base currents."""
    stop = p1db.FIRST + p1db.DWELL * len(levels)
    time = np.linspace(0, stop, int(round(stop * p1db.FREQ * 32)) + 1)
    level = np.clip(np.floor((time - p1db.FIRST) / p1db.DWELL), 0, len(levels) - 1).astype(int)
    pin = np.asarray(levels)[level]
    out = np.sqrt(2 * 50 * 10 ** ((pin + gain_db - compression(pin)) / 10) / 1e3)
    phase = 2 * np.pi * p1db.FREQ * time
    ones = np.ones_like(time)
    return np.column_stack([time, p1db.source_volts(pin) * np.sin(phase), out * np.sin(phase - 0.7),
                            1.5 * ones, 1.6 * ones, 5e-6 * ones, 6e-6 * ones])


def write_tone(path, rows):
    np.savetxt(path, rows, fmt="%.10e")
    return path


def state_line(c1, c2, op1db, ip1db=-16.0):
    return (f"state c1 {c1} c2 {c2}: gain {GAIN_DB:.2f} dB, OP1dB {op1db:.2f} dBm at {ip1db:.2f} dBm in, "
            f"peak Vce 1.600 V, least Ib 5.0 uA")


def p1db_folder(folder, states):
    """A p1db run folder: command.log and one record for each (c1, c2, compression, printed OP1dB, again)."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for c1, c2, compression, printed, again in states:
        write_tone(folder / f"tone_{c1}_{c2}.txt", tone_rows(LEVELS, compression))
        if again is not None:
            write_tone(folder / f"tone_{c1}_{c2}_again.txt", tone_rows(again, compression))
        lines.append(state_line(c1, c2, printed))
    (folder / "command.log").write_text("\n".join(lines + ["op1db_dbm = 0"]) + "\n")
    return folder


def test_tone_curve_reads_every_level(tmp_path):
    # 1 dB at -20 + 1 / 0.25 = -16 dBm in, so 1 dB under 12 dB of gain: -5 dBm out
    path = write_tone(tmp_path / "tone.txt", tone_rows(LEVELS, knee(-20.0, 0.25)))
    pin, gain = datasheet.tone_curve(path)
    assert pin == pytest.approx(LEVELS, abs=1e-6)
    assert gain == pytest.approx(GAIN_DB - knee(-20.0, 0.25)(LEVELS), abs=1e-6)
    op1db, ip1db, small = measure.p1db_from_sweep(pin, gain, small_points=1)
    assert (op1db, ip1db, small) == pytest.approx((-5.0, -16.0, GAIN_DB), abs=1e-4)


def test_compression_of_a_known_knee(tmp_path):
    folder = p1db_folder(tmp_path / "p1db", [(0, 0, knee(-20.0, 0.25), -5.0, None),
                                             (96, 32, knee(-22.0, 0.5), -9.0, None)])
    curves = datasheet.compression(folder)
    assert [(curve["c1"], curve["c2"]) for curve in curves] == [(0, 0), (96, 32)]
    assert curves[0]["op1db_dbm"] == pytest.approx(-5.0, abs=1e-4)
    assert curves[0]["ip1db_dbm"] == pytest.approx(-16.0, abs=1e-4)
    # 1 dB at -22 + 1 / 0.5 = -20 dBm in
    assert curves[1]["ip1db_dbm"] == pytest.approx(-20.0, abs=1e-4)
    assert curves[1]["op1db_dbm"] == pytest.approx(-9.0, abs=1e-4)
    assert curves[1]["small_gain_db"] == pytest.approx(GAIN_DB, abs=1e-6)
    assert curves[0]["pout_dbm"] == pytest.approx(curves[0]["pin_dbm"] + curves[0]["gain_db"])


def test_second_sweep_gives_the_figure_and_joins_the_curve(tmp_path):
    # compressed by 1 dB already at -27 + 1 / 0.5 = -25 dBm in, below the first sweep
    low = np.concatenate([p1db.SMALL_DBM, p1db.LOW_DBM])
    folder = p1db_folder(tmp_path / "p1db", [(41, 13, knee(-27.0, 0.5), -14.0, low)])
    curve, = datasheet.compression(folder)
    assert curve["ip1db_dbm"] == pytest.approx(-25.0, abs=1e-4)
    assert curve["op1db_dbm"] == pytest.approx(-14.0, abs=1e-4)
    # the small-signal level once, then both sweeps in order of input power
    assert curve["pin_dbm"] == pytest.approx(np.sort(np.concatenate([LEVELS, p1db.LOW_DBM])), abs=1e-6)


def test_figure_that_differs_from_the_bench_fails(tmp_path):
    folder = p1db_folder(tmp_path / "p1db", [(0, 0, knee(-20.0, 0.25), -5.02, None)])
    with pytest.raises(datasheet.DatasheetError, match="OP1dB reads -5.000 dBm"):
        datasheet.compression(folder)


def test_swapped_source_and_output_fail(tmp_path):
    folder = p1db_folder(tmp_path / "p1db", [(0, 0, knee(-20.0, 0.25), -5.0, None)])
    rows = np.loadtxt(folder / "tone_0_0.txt")
    write_tone(folder / "tone_0_0.txt", rows[:, [0, 2, 1, 3, 4, 5, 6]])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression(folder)


@pytest.mark.parametrize("garble", ["no_tone", "no_log", "no_state", "text_line", "columns", "cut_short"])
def test_missing_or_garbled_p1db_input_fails(tmp_path, garble):
    folder = p1db_folder(tmp_path / "p1db", [(0, 0, knee(-20.0, 0.25), -5.0, None)])
    tone = folder / "tone_0_0.txt"
    if garble == "no_tone":
        tone.unlink()
    elif garble == "no_log":
        (folder / "command.log").unlink()
    elif garble == "no_state":
        (folder / "command.log").write_text("op1db_dbm = -5\n")
    elif garble == "text_line":
        tone.write_text(tone.read_text() + "Error: timestep too small\n")
    elif garble == "columns":
        write_tone(tone, np.loadtxt(tone)[:, :5])
    else:
        rows = np.loadtxt(tone)
        write_tone(tone, rows[rows[:, 0] <= p1db.FIRST + 3.5 * p1db.DWELL])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression(folder)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="p1db/slow_cold is missing"):
        datasheet.bench_folder(tmp_path, "p1db", "slow_cold")


# ---------------------------------------------------------------------------
# States over the band
# ---------------------------------------------------------------------------

def band_s(frequencies):
    """States 11.25 deg apart with a delay, unequal gains and four unequal parameters."""
    states = np.arange(measure.STATES)[:, None]
    ghz = frequencies[None, :] / 1e9
    s21 = (3.0 + 0.01 * states) * np.exp(-1j * np.radians(states * measure.STEP_DEG + 40 * (ghz - 28)))
    s = np.zeros(s21.shape + (2, 2), complex)
    s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1] = 0.1 + 0.001 * states, 0.002j, s21, -0.2 + 0j * ghz
    return s


def element_folder(folder, frequencies, s):
    folder.mkdir(parents=True, exist_ok=True)
    element.write_touchstone(folder, frequencies, s)
    at = int(np.argmin(np.abs(frequencies - element.FREQ)))
    element.write_trim_table(folder / "trim_table.csv", [(state, state) for state in range(measure.STATES)],
                             s[:, at, 1, 0])
    return folder


def test_band_reads_back_the_states(tmp_path):
    frequencies = element.band()
    folder = element_folder(tmp_path / "tt", frequencies, band_s(frequencies))
    read, s = datasheet.state_band(folder)
    assert read == pytest.approx(frequencies)
    assert s == pytest.approx(band_s(frequencies), abs=1e-9)


def test_single_point_files_fail(tmp_path):
    frequencies = np.array([element.FREQ])
    folder = element_folder(tmp_path / "tt", frequencies, band_s(frequencies))
    with pytest.raises(datasheet.DatasheetError, match="hold 1 frequency"):
        datasheet.state_band(folder)


@pytest.mark.parametrize("garble", ["missing", "other_sweep", "table_off", "not_touchstone"])
def test_garbled_band_fails(tmp_path, garble):
    frequencies = element.band()
    folder = element_folder(tmp_path / "tt", frequencies, band_s(frequencies))
    state = folder / "pudrin_state07.s2p"
    if garble == "missing":
        state.unlink()
    elif garble == "other_sweep":
        shifted = frequencies + element.BAND_STEP
        element.write_touchstone(tmp_path, shifted, band_s(shifted))
        state.write_text((tmp_path / "pudrin_state07.s2p").read_text())
    elif garble == "table_off":
        lines = (folder / "trim_table.csv").read_text().splitlines()
        words = lines[8].split(",")
        words[3] = f"{float(words[3]) + 0.01:.4f}"
        lines[8] = ",".join(words)
        (folder / "trim_table.csv").write_text("\n".join(lines) + "\n")
    else:
        state.write_text("# Hz S RI R 50.0\n28e9 one two\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.state_band(folder)


def test_relative_phase_runs_from_0_to_one_step_short_of_a_turn():
    frequencies = element.band()
    s21 = band_s(frequencies)[..., 1, 0]
    at = int(np.argmin(np.abs(frequencies - element.FREQ)))
    phase = datasheet.relative_phase(s21, at)
    assert phase[:, at] == pytest.approx(-np.arange(measure.STATES) * measure.STEP_DEG, abs=1e-9)
    assert np.ptp(phase, axis=1) == pytest.approx(np.zeros(measure.STATES), abs=1e-9)


def test_relative_phase_stays_continuous_across_the_wrap():
    # state 16 sits at -180 deg and turns by 10 deg a GHz, so it crosses the wrap at 28 GHz
    frequencies = element.band()
    s21 = band_s(frequencies)[..., 1, 0]
    s21[16] *= np.exp(1j * np.radians(10.0 * (frequencies - element.FREQ) / 1e9))
    at = int(np.argmin(np.abs(frequencies - element.FREQ)))
    phase = datasheet.relative_phase(s21, at)
    assert phase[16, -1] - phase[16, 0] == pytest.approx(80.0, abs=1e-9)
    assert phase[16, at] == pytest.approx(-180.0, abs=1e-9)
    assert phase[15, -1] == pytest.approx(-15 * measure.STEP_DEG, abs=1e-9)


# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

CELLS = "* The cells of bench element\n{pi}\n.subckt pi_core\n.ends\n{drv}\n* dac7\n* bias\n* vmid\n"


def test_view_from_the_cells_of_the_run(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.format(pi="* pi_core, extracted by the project",
                                                       drv="* drv_core, extracted by Magic"))
    assert datasheet.view(tmp_path) == "Extracted core (pi_core, drv_core), with dac7, bias, vmid on their schematics"
    (tmp_path / "cells.spice").write_text(CELLS.format(pi="* pi_core", drv="* drv_core"))
    assert datasheet.view(tmp_path).startswith("Schematic core")
    (tmp_path / "cells.spice").write_text(CELLS.format(pi="* pi_core, extracted by the project", drv="* drv_core"))
    assert datasheet.view(tmp_path).startswith("Core partly extracted (pi_core)")
    (tmp_path / "cells.spice").write_text(CELLS.format(pi="* pi_core", drv=""))
    with pytest.raises(datasheet.DatasheetError, match="no drv_core"):
        datasheet.view(tmp_path)


def git(folder, *words):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                   check=True, capture_output=True)


def test_run_commit_only_where_the_run_can_be_of_no_other(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "cell.spice").write_text("* cell\n")
    git(tmp_path, "add", "cell.spice")
    git(tmp_path, "commit", "-q", "-m", "cell")
    run = tmp_path / "build" / "signoff" / "pudrin"
    run.mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.run_commit(run)
    (run / "report.json").write_text("{}\n")
    assert len(datasheet.run_commit(run)) >= 7
    (tmp_path / "cell.spice").write_text("* cell changed\n")
    with pytest.raises(datasheet.DatasheetError, match="changed files"):
        datasheet.run_commit(run)
    (tmp_path / "cell.spice").write_text("* cell\n")
    os.utime(run / "report.json", (1e9, 1e9))
    with pytest.raises(datasheet.DatasheetError, match="newer than"):
        datasheet.run_commit(run)
