# ============================================================================
# test_function.py  Tone windows of the function bench
# ============================================================================
import re

import numpy as np
import pytest

from pudrin import function, scan
from pudrin.ngspice import ROOT

ENTRIES = [(0, 65, 35), (16, 32, 57)]


def test_wake_windows_every_10_ns_then_final():
    read = []
    for part in range(function.WAKE_PARTS):
        _, events, enable, windows = function.wake_plan(ENTRIES, 0, 16, part)
        after = np.array([start for start, _ in windows]) - enable
        assert after[-1] == pytest.approx(490e-9)
        read += list(after[:-1])
        assert all(length == function.WAKE_WINDOW for _, length in windows)
        # enabled only after the second change of state
        assert enable == pytest.approx(events["update1"] + 100e-9)
        assert windows[-1][0] + windows[-1][1] <= events["stop"]
    assert np.allclose(sorted(read), np.arange(10, 201, 10) * 1e-9)


def test_wake_plan_refuses_a_part_that_does_not_exist():
    with pytest.raises(function.SimulationError):
        function.wake_plan(ENTRIES, 0, 16, function.WAKE_PARTS)


def test_join_parts_normalises_each_run_by_its_own_final():
    first = (np.array([10e-9, 30e-9, 490e-9]), np.array([2.0, 4.0, 4.0]))
    second = (np.array([20e-9, 40e-9, 490e-9]), np.array([1j, 2j, 2j]))
    times, ratios = function.join_parts([first, second])
    assert np.allclose(times, [10e-9, 20e-9, 30e-9, 40e-9, 490e-9])
    assert np.allclose(ratios, [0.5, 0.5, 1.0, 1.0, 1.0])


def test_join_parts_refuses_mismatched_or_repeated_windows():
    first = (np.array([10e-9, 490e-9]), np.array([1.0, 1.0]))
    with pytest.raises(function.SimulationError):
        function.join_parts([first, (np.array([20e-9, 480e-9]), np.array([1.0, 1.0]))])
    with pytest.raises(function.SimulationError):
        function.join_parts([first, (np.array([10e-9, 490e-9]), np.array([1.0, 1.0]))])


def test_step_windows_close_each_dwell():
    states = [0, 16]
    _, events, enable, windows = function.step_plan(ENTRIES, states)
    assert enable < events["frame0"]
    for k, (start, length) in enumerate(windows):
        assert length == function.WINDOW
        assert start > events[f"update{k}"] + 150e-9
        assert start + length == pytest.approx(events[f"update{k}"] + function.DWELL - 10e-9)


def test_window_s21_reads_a_known_tone():
    freq = function.FREQ
    time = np.arange(0, 2e-9, 1 / freq / 64)
    start = 0.5e-9
    source = np.sin(2 * np.pi * freq * time)
    out = 0.5 * 1.5 * np.sin(2 * np.pi * freq * time - np.radians(30))
    s21 = function.window_s21(np.column_stack([time, source, out]), start, function.WAKE_WINDOW, function.WAKE_READ)
    assert abs(s21) == pytest.approx(1.5, rel=1e-6)
    assert np.degrees(np.angle(s21)) == pytest.approx(-30, abs=1e-4)


def test_overlapping_windows_fail():
    waves, events = scan.stimulus(ENTRIES, 0, [0, 16])
    plan = (waves, events, 0.0, [(1e-6, 0.7e-9), (1e-6 + 0.5e-9, 0.7e-9)])
    with pytest.raises(function.SimulationError, match="overlap"):
        function.transient_deck(None, plan, "x", "x.vvp", 1e-4)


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
