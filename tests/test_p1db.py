# ============================================================================
# test_p1db.py  Compression figures from stepped-tone waveforms
# ============================================================================
import numpy as np
import pytest

from pudrin import measure, p1db

GAIN_DB = 15.0
LEVELS = np.concatenate([p1db.SMALL_DBM, p1db.SWEEP_DBM])


def waveform(compression, levels=LEVELS, vce=(1.5, 1.7), base_ua=(10.0, 4.0), slope=(0.0, 0.0)):
    """Rows as the bench writes them, for a gain of GAIN_DB less compression(pin) at each level.

    Each collector and base column holds its value plus slope times (pin + 19 dBm).
    """
    stop = p1db.FIRST + p1db.DWELL * len(levels)
    time = np.linspace(0, stop, int(round(stop * p1db.FREQ * 64)) + 1)
    level = np.minimum(np.maximum(np.floor((time - p1db.FIRST) / p1db.DWELL), 0), len(levels) - 1).astype(int)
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
        p1db.state_figures(waveform(linear_from(-25.0, 0.3)), LEVELS)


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
