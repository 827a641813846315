# ============================================================================
# test_p1db.py  Compression figures from stepped-tone waveforms
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from pudrin import measure, p1db
from pudrin.ngspice import SimulationError

GAIN_DB = 15.0
LEVELS = np.concatenate([p1db.SMALL_DBM, p1db.SWEEP_DBM])


def waveform(compression, levels=LEVELS, vce=(1.5, 1.7), base_ua=(10.0, 4.0), slope=(0.0, 0.0), dwell_scale=1):
    """Rows as the bench writes them, for a gain of GAIN_DB less compression(pin) at each level.

    Each collector and base column holds its value plus slope times (pin + 19 dBm).
    """
    first, dwell = p1db.FIRST * dwell_scale, p1db.DWELL * dwell_scale
    stop = first + dwell * len(levels)
    time = np.linspace(0, stop, int(round(stop * p1db.FREQ * 64)) + 1)
    level = np.minimum(np.maximum(np.floor((time - first) / dwell), 0), len(levels) - 1).astype(int)
    pin = np.asarray(levels)[level]
    source = p1db.source_volts(pin)
    out = np.sqrt(2 * 50 * 10 ** ((pin + GAIN_DB - compression(pin)) / 10) / 1e3)
    phase = 2 * np.pi * p1db.FREQ * time
    rise = pin + 19
    return np.column_stack([time, source * np.sin(phase), out * np.sin(phase - 1.0),
                            vce[0] + slope[0] * rise, vce[1] + slope[0] * rise,
                            (base_ua[0] + slope[1] * rise) * 1e-6, (base_ua[1] + slope[1] * rise) * 1e-6])


def linear_from(start, slope):
    return lambda pin: np.maximum(0.0, slope * (pin - start))


def test_known_compression_point():
    figures = p1db.state_figures(waveform(linear_from(-19.0, 0.3)), LEVELS)
    # 1 dB at -19 + 1 / 0.3 dBm in, on the 15 dB gain less 1 dB
    assert figures["ip1db_dbm"] == pytest.approx(-19 + 1 / 0.3, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(-19 + 1 / 0.3 + GAIN_DB - 1, abs=0.02)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["vce_peak_v"] == pytest.approx(1.7)
    assert figures["ib_min_ua"] == pytest.approx(4.0)


def test_swing_and_base_current_are_read_at_p1db():
    # Vce rises 0.05 V and the base current falls 1 uA for every dB of drive above -19 dBm
    figures = p1db.state_figures(waveform(linear_from(-19.0, 0.3), slope=(0.05, -1.0)), LEVELS)
    assert figures["vce_peak_v"] == pytest.approx(1.7 + 0.05 / 0.3, abs=0.002)
    assert figures["ib_min_ua"] == pytest.approx(4.0 - 1 / 0.3, abs=0.01)


@pytest.mark.parametrize("order", [(1.7, 1.5), (1.5, 1.7)])
def test_worst_swing_and_base_current_in_both_orders(order):
    figures = p1db.state_figures(waveform(linear_from(-19.0, 0.3), vce=order, base_ua=order[::-1]), LEVELS)
    assert figures["vce_peak_v"] == pytest.approx(1.7)
    assert figures["ib_min_ua"] == pytest.approx(1.5e0)


def test_short_sweep_asks_for_higher_levels():
    with pytest.raises(p1db.NotCompressed):
        p1db.state_figures(waveform(linear_from(-12.0, 0.3)), LEVELS)


def test_early_compression_asks_for_lower_levels():
    with pytest.raises(p1db.CompressedAtFirst):
        p1db.state_figures(waveform(linear_from(-29.0, 0.3)), LEVELS)


def test_swapped_source_and_output_fail():
    rows = waveform(linear_from(-19.0, 0.3))
    rows[:, [1, 2]] = rows[:, [2, 1]]
    with pytest.raises(measure.MeasureError):
        p1db.state_figures(rows, LEVELS)


def test_garbled_rows_fail():
    rows = waveform(linear_from(-19.0, 0.3))
    rows[100:110, 2] = np.nan
    with pytest.raises(measure.MeasureError):
        p1db.state_figures(rows, LEVELS)


# ---------------------------------------------------------------------------
# Nominal states of least and greatest gain
# ---------------------------------------------------------------------------

CASE = Path(__file__).parent / "cases" / "nominal_gains.csv"


def test_least_and_greatest_gain_are_picked_by_column_name():
    assert p1db.extreme_states(CASE) == [(84, 18), (88, 63)]


def test_pick_in_the_other_order(tmp_path):
    lines = CASE.read_text().splitlines()
    gains = [line.rsplit(",", 1) for line in lines[2:]]
    # the least gain moves to state 21 and the greatest to state 7
    swapped = [f"{head},{12.0 - float(gain):.2f}" for head, gain in gains]
    (tmp_path / "table.csv").write_text("\n".join(lines[:2] + swapped) + "\n")
    assert p1db.extreme_states(tmp_path / "table.csv") == [(88, 63), (84, 18)]


def test_judged_states_add_the_extremes_to_the_code_plane_corners():
    assert p1db.judged_states(CASE) == p1db.CORNER_STATES + [(84, 18), (88, 63)]


def test_missing_gain_column_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    (tmp_path / "table.csv").write_text(
        "\n".join([lines[0], "state,c1,c2,phase_deg"] + [line.rsplit(",", 1)[0] for line in lines[2:]]) + "\n")
    with pytest.raises(SimulationError, match="gain_db"):
        p1db.extreme_states(tmp_path / "table.csv")


def test_garbled_or_short_table_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    (tmp_path / "garbled.csv").write_text("\n".join(lines[:5] + ["5,95,6,-56.25,x"] + lines[7:]) + "\n")
    with pytest.raises(SimulationError, match="not a pair"):
        p1db.extreme_states(tmp_path / "garbled.csv")
    (tmp_path / "short.csv").write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(SimulationError, match="18 states"):
        p1db.extreme_states(tmp_path / "short.csv")
    with pytest.raises(SimulationError, match="cannot read"):
        p1db.extreme_states(tmp_path / "missing.csv")


def test_longer_dwell_reads_the_same_compression():
    rows = waveform(linear_from(-19.0, 0.3), dwell_scale=4)
    figures = p1db.state_figures(rows, LEVELS, dwell_scale=4)
    assert figures["ip1db_dbm"] == pytest.approx(-19 + 1 / 0.3, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(-19 + 1 / 0.3 + GAIN_DB - 1, abs=0.02)
    # read with the short dwell, every window falls in the first level
    with pytest.raises(p1db.NotCompressed):
        p1db.state_figures(rows, LEVELS)


def test_amplitude_steps_follow_the_dwell_scale():
    short = p1db.amplitude_pwl(LEVELS).split()
    long = p1db.amplitude_pwl(LEVELS, dwell_scale=4).split()
    assert float(long[2]) == pytest.approx(4 * float(short[2]))
    assert long[1::2] == short[1::2]


def test_run_sweeps_a_state_a_third_time_higher(monkeypatch):
    calls = []

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=None):
        calls.append((tag, list(states), [float(level[-1]) for level in levels]))
        results = []
        for state, level in zip(states, levels):
            if state == (48, 36) and level[-1] < 0:
                results.append(p1db.NotCompressed("short"))
            else:
                results.append({"op1db_dbm": 1.0 if state == (48, 36) else 2.0, "ip1db_dbm": -10.0,
                                "gain_db": 11.0, "vce_peak_v": 1.5, "ib_min_ua": 3.0})
        return results

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    worst = p1db.run(None, report=lambda line: None, states=[(0, 0), (48, 36)])
    assert [tag for tag, _, _ in calls] == ["", "_again", "_higher"]
    assert calls[1][1] == [(48, 36)] and calls[2][1] == [(48, 36)]
    assert calls[1][2][0] == p1db.HIGH_DBM[-1] and calls[2][2][0] == p1db.HIGHER_DBM[-1]
    assert worst["op1db_dbm"] == 1.0


def test_run_fails_when_the_third_sweep_misses_too(monkeypatch):
    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=None):
        return [p1db.NotCompressed("short") for _ in states]

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    with pytest.raises(p1db.NotCompressed):
        p1db.run(None, report=lambda line: None, states=[(0, 0)])
