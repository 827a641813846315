# ============================================================================
# test_function.py  Runs, tone windows and figures of the function bench
# ============================================================================
import re
from types import SimpleNamespace

import numpy as np
import pytest

from pudrin import function, measure, scan
from pudrin.ngspice import ROOT

FREQ = function.FREQ
TABLE = {state: (state + 3, 100 - state) for state in function.STATES}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_wake_run_reads_at_50_ns_then_every_20_ns_from_100_to_200_ns_after_enable():
    _, events, enable, series, stop = function.wake_plan(0, 16, TABLE)
    [(kind, state, strobe, starts)] = series
    assert (kind, state, strobe) == ("wake", 0, enable)
    # changed twice while disabled, enabled 100 ns after the second change
    assert events["update0"] < events["update1"] < enable
    assert enable == pytest.approx(events["update1"] + 100e-9)
    assert np.allclose(starts - enable, [t * 1e-9 for t in (50, 100, 120, 140, 160, 180, 200)])
    assert stop == pytest.approx(starts[-1] + function.WINDOW + function.STOP_AFTER)


def test_step_run_is_enabled_before_the_scan_and_reads_after_every_update():
    _, events, enable, series, stop = function.step_plan((4, 20, 12), TABLE)
    assert enable < events["frame0"]
    assert [(kind, state) for kind, state, _, _ in series] == [("switch", 4), ("switch", 20), ("switch", 12)]
    for k, (_, _, strobe, starts) in enumerate(series):
        assert strobe == events[f"update{k}"]
        assert np.allclose(starts - strobe, [t * 1e-9 for t in (20, 40, 60, 80, 120)])
    for (_, _, _, starts), following in zip(series, series[1:]):
        assert starts[-1] + function.WINDOW <= following[2]
    assert stop == pytest.approx(series[-1][3][-1] + function.WINDOW + function.STOP_AFTER)


def test_windows_that_run_into_the_next_update_fail(monkeypatch):
    monkeypatch.setattr(function, "SWITCH_SERIES", np.append(function.SWITCH_SERIES, function.STEP_DWELL))
    with pytest.raises(function.SimulationError, match="next update"):
        function.step_plan((4, 20), TABLE)


def test_runs_read_every_state_once():
    function.check_runs()
    with pytest.raises(function.SimulationError):
        function.check_runs([(0, 16), (16, 0)], [(4, 20, 12), (8, 24, 24)])
    with pytest.raises(function.SimulationError):
        function.check_runs([(0, 16)], [(4, 20, 12), (8, 24, 28)])
    with pytest.raises(function.SimulationError):
        function.check_runs([(0, 16), (16, 0)], [(4,), (20,), (12,), (8, 24, 28)])
    # five runs and the sweep fill the processes
    function.check_runs([(0, 16), (16, 0)], [(4, 20), (12,), (8, 24, 28)])


def test_deck_gates_every_window_and_stops_after_the_last():
    plan = function.step_plan((4, 20, 12), TABLE)
    deck = function.transient_deck(SimpleNamespace(vdd=1.2), plan, "step0", "x.vvp")
    gate = re.search(r"vgate gate 0 pwl\((.*)\)", deck)[1].split()
    assert len(gate) == 2 * (1 + 4 * 3 * len(function.SWITCH_SERIES))
    assert re.search(rf"\.tran \S+ {plan[4]:.12g} 0 5n", deck)
    assert f".options {function.OPTIONS}" in deck


def test_overlapping_windows_fail():
    waves, events = scan.stimulus([(0, 65, 35)], 0, [0])
    series = [("switch", 0, 1e-6, np.array([1e-6, 1e-6 + 0.5e-9]))]
    with pytest.raises(function.SimulationError, match="overlap"):
        function.transient_deck(None, (waves, events, 0.0, series, 2e-6), "x", "x.vvp")


# ---------------------------------------------------------------------------
# Reads
# ---------------------------------------------------------------------------

def test_uniform_steps_carry_the_bilinear_frequency():
    step = 1 / FREQ / 14
    time = np.arange(0, 1e-9, step)
    expected = FREQ * np.tan(np.pi * FREQ * step) / (np.pi * FREQ * step)
    assert function.step_frequency(time, 0, 1e-9) == pytest.approx(expected, rel=1e-12)
    assert expected / FREQ - 1 == pytest.approx(0.0170, abs=2e-4)


def test_step_frequency_weights_each_step_by_its_length():
    fine, coarse = 1 / FREQ / 100, 1 / FREQ / 14
    time = np.concatenate([np.arange(0, 0.3e-9, fine), 0.3e-9 + np.arange(0, 0.1e-9, coarse)])
    steps = np.diff(time)
    angle = np.pi * FREQ * steps
    expected = FREQ * np.sum(steps * np.tan(angle) / angle) / np.sum(steps)
    assert function.step_frequency(time, 0, 1e-9) == pytest.approx(expected, rel=1e-12)
    assert function.step_frequency(time, 0, 0.29e-9) < expected < function.step_frequency(time, 0.31e-9, 1e-9)


def test_step_frequency_refuses_coarse_or_missing_steps():
    with pytest.raises(measure.MeasureError, match="half a period"):
        function.step_frequency(np.arange(0, 1e-9, 1 / FREQ / 1.5), 0, 1e-9)
    with pytest.raises(measure.MeasureError, match="no time steps"):
        function.step_frequency(np.arange(0, 1e-9, 1e-12), 2e-9, 3e-9)


def tone_record(gain, phase_deg, points_per_period=40, start=0.5e-9, stop=2e-9):
    time = np.arange(0, stop, 1 / FREQ / points_per_period)
    gate = (time >= start).astype(float)
    source = gate * np.sin(2 * np.pi * FREQ * time)
    out = 0.5 * gain * gate * np.sin(2 * np.pi * FREQ * time + np.radians(phase_deg))
    return np.column_stack([time, source, out])


def test_window_read_of_a_known_tone():
    rows = tone_record(1.5, -30)
    s21, freq = function.window_read(rows, 1.0e-9)
    assert abs(s21) == pytest.approx(1.5, rel=1e-6)
    assert np.degrees(np.angle(s21)) == pytest.approx(-30, abs=1e-4)
    step = 1 / FREQ / 40
    assert freq == pytest.approx(FREQ * np.tan(np.pi * FREQ * step) / (np.pi * FREQ * step), rel=1e-9)


def test_window_read_takes_the_end_of_the_window():
    rows = tone_record(1.5, -30)
    late = rows[:, 0] > 1.0e-9 + function.WINDOW - function.RAMP
    rows[late, 2] *= 10
    s21, _ = function.window_read(rows, 1.0e-9)
    assert abs(s21) == pytest.approx(1.5, rel=1e-6)
    rows[(rows[:, 0] > 1.3e-9) & ~late, 2] *= 2
    assert abs(function.window_read(rows, 1.0e-9)[0]) == pytest.approx(3.0, rel=1e-6)


def test_window_read_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        function.window_read(tone_record(1.5, -30), 1.9e-9)


DELAY = 150e-12


def delayed(frequencies, gains_db=(10.0, 4.0)):
    return np.array([10 ** (gain / 20) * np.exp(-2j * np.pi * frequencies * DELAY) for gain in gains_db])


def test_small_signal_between_the_band_points():
    band = np.arange(24e9, 32.01e9, 0.25e9)
    small = function.SmallSignal(band, delayed(band))
    for index, gain in enumerate((10.0, 4.0)):
        value = small(index, 28.37e9)
        assert measure.db20(value) == pytest.approx(gain, abs=1e-9)
        assert np.angle(value / delayed(np.array([28.37e9]))[index, 0]) == pytest.approx(0, abs=1e-6)


def test_small_signal_refuses_garbled_sweeps_and_frequencies_outside():
    band = np.arange(24e9, 32.01e9, 0.25e9)
    with pytest.raises(function.SimulationError, match="outside"):
        function.SmallSignal(band, delayed(band))(0, 33e9)
    with pytest.raises(function.SimulationError, match="shape"):
        function.SmallSignal(band[:-1], delayed(band))
    broken = delayed(band)
    broken[1, 5] = np.nan
    with pytest.raises(function.SimulationError, match="non-finite"):
        function.SmallSignal(band, broken)
    with pytest.raises(function.SimulationError, match="ascend"):
        function.SmallSignal(band[::-1], delayed(band))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# a series read every 10 ns, for the settling reads
TIMES = np.arange(10, 201, 10) * 1e-9


def settling(tau, times=TIMES):
    """Ratios to final of a series whose phase error of -60 degrees decays with tau."""
    return np.exp(-1j * np.radians(60) * np.exp(-times / tau))


def test_compare_limits_in_both_directions():
    ratios = [10 ** (0.9 / 20), 10 ** (-1.1 / 20), np.exp(2.9j * np.pi / 180), np.exp(-3.1j * np.pi / 180)]
    ok, error_db, error_deg = function.compare(ratios)
    assert list(ok) == [True, False, True, False]
    assert error_db[1] == pytest.approx(-1.1)
    assert error_deg[3] == pytest.approx(-3.1)


def test_settling_time_of_a_known_decay():
    # -60 exp(-t/tau) degrees falls within 3 where t > tau ln 20: 30, 60, 20 and 50 ns
    times = TIMES
    series = [(state, times, settling(tau)) for state, tau in ((0, 10e-9), (16, 20e-9), (4, 6.5e-9), (8, 16e-9))]
    assert function.settling_times(series) == pytest.approx([30e-9, 60e-9, 20e-9, 50e-9])


def test_a_late_excursion_moves_the_settling_time():
    ratios = settling(10e-9)
    ratios[12] *= 10 ** (1.2 / 20)
    assert function.settling_times([(0, TIMES, ratios)]) == pytest.approx([140e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_series_in_either_order(order):
    times = TIMES
    series = [(0, times, settling(10e-9)), (16, times, settling(20e-9))][::order]
    assert function.worst("wake-up", series, function.settling_times(series)) == pytest.approx(60)


def test_a_series_that_never_settles_fails():
    times = TIMES
    series = [(0, times, settling(10e-9)), (4, times, settling(300e-9))]
    settled = function.settling_times(series)
    assert settled[0] == pytest.approx(30e-9) and settled[1] is None
    with pytest.raises(function.SimulationError, match="state 4 .* last window, 200 ns"):
        function.worst("step", series, settled)


def test_no_series_fails():
    with pytest.raises(function.SimulationError, match="no step"):
        function.worst("step", [], [])


# ---------------------------------------------------------------------------
# Logic in the deck
# ---------------------------------------------------------------------------

def rtl_bits(direction, form):
    """Bits of the RTL ports of one direction, in declaration order and buses MSB first."""
    text = (ROOT / "rtl/pudrin_ctrl.sv").read_text()
    bits = []
    for msb, name in re.findall(rf"^\s*{direction}\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", text, re.M):
        bits += [form.format(name=name, bit=bit) for bit in range(int(msb), -1, -1)] if msb else [name]
    return bits


def test_cosim_vectors_follow_the_rtl_ports():
    ctrl = next(line for line in function.logic_lines("x.vvp", 1.2) if line.startswith("a_ctrl"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", ctrl)
    assert "read" in rtl_bits("input", "{name}{bit}")
    assert inputs.split() == ["d_" + name for name in rtl_bits("input", "{name}{bit}")]
    assert outputs.split() == ["d_" + name for name in rtl_bits("output", "{name}_{bit}")]


def test_every_input_is_driven_through_100_ohm():
    lines = function.logic_lines("x.vvp", 1.2)
    for name in scan.INPUTS:
        assert f"r{name} {name}_src {name} 100" in lines
