# ============================================================================
# test_p1db.py  Compression figures from stepped-tone waveforms
# ============================================================================
import numpy as np
import pytest

from pudrin import element, measure, p1db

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


def test_a_sweep_short_of_compression_fails():
    # 0.9 dB of compression at +1 dBm in, the top level
    assert LEVELS[-1] == pytest.approx(1.0)
    with pytest.raises(p1db.NotCompressed):
        p1db.state_figures(waveform(linear_from(-2.0, 0.3)), LEVELS)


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
# States that a part carries
# ---------------------------------------------------------------------------

CODES = 128
TAPS = np.array([np.linspace(0.0, 0.5, CODES), np.geomspace(0.02, 0.6, CODES)])


def quadratic_grid(c1_deg=3000.0, c2_deg=-400.0, taps=TAPS):
    """S21 whose phase is c1_deg v1^2 + c2_deg v2 degrees, with v1 and v2 the tap voltages."""
    v1, v2 = np.meshgrid(taps[0], taps[1], indexing="ij")
    return 0.3 * np.exp(1j * np.radians(c1_deg * v1**2 + c2_deg * v2))


def test_phase_slope_has_the_known_gradient():
    # the phase turns about 750 degrees along C1, so it must be unwrapped; central differences are
    # exact for a square on even steps, and the C2 taps step unevenly
    slopes = p1db.phase_slopes(quadratic_grid(), TAPS)
    v1 = TAPS[0][:, None]
    expected = np.hypot(6000.0 * v1, 400.0)
    assert slopes[1:-1] == pytest.approx(np.broadcast_to(expected, slopes.shape)[1:-1], rel=1e-6)
    # one-sided at the last C1 code: the mean slope over its last step
    step = TAPS[0][-1] - TAPS[0][-2]
    assert slopes[-1, 0] == pytest.approx(np.hypot(3000.0 * (2 * TAPS[0][-1] - step), 400.0), rel=1e-6)


def test_phase_slope_reads_each_axis_against_its_own_taps():
    only_c2 = p1db.phase_slopes(quadratic_grid(c1_deg=0.0, c2_deg=-400.0), TAPS)
    assert only_c2 == pytest.approx(np.full((CODES, CODES), 400.0), rel=1e-6)
    # a slope of 400 deg/V along C1 alone must not read as 400 deg/V over C2's taps
    v1, _ = np.meshgrid(TAPS[0], TAPS[1], indexing="ij")
    along_c1 = p1db.phase_slopes(np.exp(1j * np.radians(400.0 * v1)), TAPS)
    assert along_c1 == pytest.approx(np.full((CODES, CODES), 400.0), rel=1e-6)
    swapped = p1db.phase_slopes(np.exp(1j * np.radians(400.0 * v1)), TAPS[::-1])
    assert not swapped == pytest.approx(along_c1, rel=0.2)


def trimmed_pairs():
    return [(4 * k, 127 - 3 * k) for k in range(32)]


@pytest.mark.parametrize("reverse", [False, True])
def test_steepest_state_in_either_order(reverse):
    pairs = trimmed_pairs()
    slopes = p1db.phase_slopes(quadratic_grid(), TAPS)
    # the steepest pair has the highest C1 tap
    expected = max(range(32), key=lambda k: pairs[k][0])
    if reverse:
        pairs = pairs[::-1]
        expected = 31 - expected
    assert p1db.steepest_state(pairs, slopes) == expected
    assert pairs[expected] == (124, 34)


def test_judged_states_are_least_and_greatest_gain_and_steepest():
    pairs = trimmed_pairs()
    slopes = p1db.phase_slopes(quadratic_grid(), TAPS)
    gains = np.full(32, 5.0)
    gains[7], gains[21] = 4.2, 6.1
    assert p1db.judged_states(pairs, gains, slopes) == [
        (7, ["least gain"]), (21, ["greatest gain"]), (31, ["steepest phase"])]
    gains[31] = 3.9
    assert p1db.judged_states(pairs, gains, slopes) == [(31, ["least gain", "steepest phase"]), (21, ["greatest gain"])]


@pytest.mark.parametrize("fault", ["nan", "zero", "shape", "taps_shape", "taps_transposed", "taps_order", "one_axis"])
def test_garbled_grid_or_taps_fail(fault):
    grid, taps = quadratic_grid(), TAPS.copy()
    if fault == "nan":
        grid[40, 60] = np.nan
    elif fault == "zero":
        grid[40, 60] = 0
    elif fault == "shape":
        grid = grid[:100]
    elif fault == "taps_shape":
        taps = taps[:, :100]
    elif fault == "taps_transposed":
        taps = taps.T
    elif fault == "taps_order":
        taps[1, 50:52] = taps[1, 51:49:-1]
    else:
        grid = grid.ravel()
    with pytest.raises(measure.MeasureError):
        p1db.phase_slopes(grid, taps)


def test_a_short_or_outside_trim_fails():
    slopes = p1db.phase_slopes(quadratic_grid(), TAPS)
    gains = np.linspace(4, 6, 32)
    with pytest.raises(measure.MeasureError):
        p1db.judged_states(trimmed_pairs()[:31], gains[:31], slopes)
    with pytest.raises(measure.MeasureError):
        p1db.judged_states(trimmed_pairs()[:31] + [(128, 0)], gains, slopes)
    gains[3] = np.nan
    with pytest.raises(measure.MeasureError):
        p1db.judged_states(trimmed_pairs(), gains, slopes)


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


def test_run_sweeps_a_state_compressed_at_its_first_level_again_below(monkeypatch):
    calls = []

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=p1db.JOBS):
        calls.append((tag, list(states), [float(level[1]) for level in levels]))
        results = []
        for state in states:
            if state == (48, 36) and tag == "":
                results.append(p1db.CompressedAtFirst("early"))
            else:
                results.append({"op1db_dbm": -9.0 if state == (48, 36) else 2.0, "ip1db_dbm": -20.0,
                                "gain_db": 11.0, "vce_peak_v": 1.5, "ib_min_ua": 3.0})
        return results

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    worst = p1db.run(None, report=lambda line: None, states=[(0, 0), (48, 36)])
    assert [tag for tag, _, _ in calls] == ["", "_again"]
    assert calls[0][2] == [p1db.SWEEP_DBM[0]] * 2
    assert calls[1][1] == [(48, 36)] and calls[1][2] == [p1db.LOW_DBM[0]]
    assert worst["op1db_dbm"] == -9.0


def test_a_state_short_at_the_top_level_fails_without_another_sweep(monkeypatch):
    calls = []

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=p1db.JOBS):
        calls.append(tag)
        return [p1db.NotCompressed("short") if state == (0, 0) else
                {"op1db_dbm": 2.0, "ip1db_dbm": -10.0, "gain_db": 11.0, "vce_peak_v": 1.5, "ib_min_ua": 3.0}
                for state in states]

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    with pytest.raises(p1db.NotCompressed):
        p1db.run(None, report=lambda line: None, states=[(0, 0), (5, 66)])
    assert calls == [""]


def test_the_sweeps_overlap_by_two_levels_and_reach_plus_1_dbm():
    assert np.diff(p1db.SWEEP_DBM) == pytest.approx(2.0) and np.diff(p1db.LOW_DBM) == pytest.approx(2.0)
    assert p1db.SWEEP_DBM[-1] == pytest.approx(1.0)
    assert list(p1db.LOW_DBM[-2:]) == pytest.approx(list(p1db.SWEEP_DBM[:2]))


def test_run_judges_the_part_trimmed_at_final_test(monkeypatch):
    pairs = trimmed_pairs()
    part = element.Trim(TAPS, 0.3, 0.1, None, None, quadratic_grid(), pairs, -9.0, 0.01, 0.1)
    asked, swept, lines = {}, [], []

    def fake_trim(session, step, grid_parts):
        asked["grid_parts"] = grid_parts
        return part

    gains = np.full(32, 5.0)
    gains[2], gains[9] = 6.5, 4.0

    def fake_gains(session, pairs, jobs):
        asked["gain_jobs"] = jobs
        return gains

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=p1db.JOBS):
        swept.append((list(states), jobs))
        return [{"op1db_dbm": -1.0, "ip1db_dbm": -12.0, "gain_db": gains[pairs.index(state)] + 0.3,
                 "vce_peak_v": 1.6, "ib_min_ua": 3.0} for state in states]

    monkeypatch.setattr(p1db.finaltest, "trim_at_final_test", fake_trim)
    monkeypatch.setattr(p1db, "corner_gains", fake_gains)
    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    p1db.run(None, report=lines.append, jobs=3)
    assert swept == [([pairs[9], pairs[2], pairs[31]], 3)]
    assert asked == {"grid_parts": 3, "gain_jobs": 3}
    judged = [line for line in lines if line.startswith("judged")]
    assert [line.split(":")[0] for line in judged] == [
        "judged state 9 (c1 36, c2 100) for its least gain", "judged state 2 (c1 8, c2 121) for its greatest gain",
        "judged state 31 (c1 124, c2 34) for its steepest phase"]


def test_every_state_is_reported_before_a_failure(monkeypatch):
    lines = []

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=p1db.JOBS):
        return [p1db.NotCompressed("not compressed") if state == (67, 78) else
                {"op1db_dbm": 2.0, "ip1db_dbm": -10.0, "gain_db": 11.0, "vce_peak_v": 1.5, "ib_min_ua": 3.0}
                for state in states]

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    with pytest.raises(p1db.NotCompressed, match="state c1 67 c2 78"):
        p1db.run(None, report=lines.append, states=[(67, 78), (5, 66)])
    assert lines[0] == "state c1 67 c2 78: not compressed"
    assert lines[1].startswith("state c1 5 c2 66: gain 11.00 dB, OP1dB 2.00 dBm")
    assert not any("=" in line for line in lines)


def test_a_state_compressed_early_then_short_fails(monkeypatch):
    calls = []

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=p1db.JOBS):
        calls.append(tag)
        failure = p1db.CompressedAtFirst if tag == "" else p1db.NotCompressed
        return [failure("missed") for _ in states]

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    with pytest.raises(p1db.NotCompressed):
        p1db.run(None, report=lambda line: None, states=[(0, 0)])
    assert calls == ["", "_again"]


@pytest.mark.parametrize("offset", [0.6, -0.6])
def test_a_tone_off_its_small_signal_s21_fails(monkeypatch, offset):
    lines = []

    def fake_sweep(session, states, levels, tag="", dwell_scale=1, jobs=p1db.JOBS):
        return [{"op1db_dbm": 2.0, "ip1db_dbm": -10.0, "gain_db": gain, "vce_peak_v": 1.5, "ib_min_ua": 3.0}
                for gain in (11.0, 8.0 + offset)]

    monkeypatch.setattr(p1db, "sweep", fake_sweep)
    with pytest.raises(p1db.ToneError, match="state c1 5 c2 66"):
        p1db.run(None, report=lines.append, states=[(67, 78), (5, 66)], small_signal_db=[11.4, 8.0])
    assert len(lines) == 2
