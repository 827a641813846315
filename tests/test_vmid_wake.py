# ============================================================================
# test_vmid_wake.py  Enable edge, settling time and the vmid wake-up bench
# ============================================================================
import numpy as np
import pytest

from pudrin import measure, vmid_wake
from pudrin.ngspice import SimulationError

VDD = 1.2
ENABLE = vmid_wake.ENABLE
STEP = 0.25e-9
TIME = np.arange(0.0, vmid_wake.STOP + STEP / 2, STEP)


def exponential(final, tau, start=ENABLE, time=TIME):
    return np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def enable_wave(time=TIME):
    return np.interp(time, [0, ENABLE, ENABLE + vmid_wake.EDGE, 1], [0, 0, VDD, VDD])


# ---------------------------------------------------------------------------
# Enable edge
# ---------------------------------------------------------------------------

def test_edge_at_half_supply():
    time = np.sort(np.concatenate([TIME, ENABLE + vmid_wake.EDGE * np.array([0.2, 0.4, 0.6, 0.8, 1.0])]))
    edge = vmid_wake.rising_edge(time, enable_wave(time), VDD)
    assert edge == pytest.approx(ENABLE + vmid_wake.EDGE / 2, abs=1e-12)


def test_falling_enable_fails():
    with pytest.raises(vmid_wake.WakeError, match="does not rise"):
        vmid_wake.rising_edge(TIME, VDD - enable_wave(), VDD)


def test_enable_that_stays_low_fails():
    with pytest.raises(vmid_wake.WakeError, match="does not rise"):
        vmid_wake.rising_edge(TIME, 0 * TIME, VDD)


# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [10e-9, 20e-9, 40e-9])
def test_exponential_settles_at_its_known_time(tau):
    wake, final = vmid_wake.settle_time(TIME, exponential(0.6, tau), ENABLE, 2e-3)
    assert wake == pytest.approx(tau * np.log(0.6 / 2e-3), rel=0.005)
    assert final == pytest.approx(0.6, abs=1e-9)


def test_approach_from_above_gives_the_same_time():
    rising = vmid_wake.settle_time(TIME, exponential(0.6, 20e-9), ENABLE, 2e-3)[0]
    falling = vmid_wake.settle_time(TIME, 1.2 - exponential(0.6, 20e-9), ENABLE, 2e-3)[0]
    assert falling == pytest.approx(rising, rel=1e-6)


def bumps(first, second):
    """Settled at 0.6 V from 30 ns, with a bump of first volts at 60 ns and second volts at 120 ns."""
    values = np.where(TIME > 30e-9, 0.6, 0.0)
    for at, height in ((60e-9, first), (120e-9, second)):
        values = values + height * (np.abs(TIME - at) < 2e-9)
    return values


@pytest.mark.parametrize("first, second", [(5e-3, 3e-3), (3e-3, 5e-3)])
def test_the_last_excursion_counts_in_both_orders(first, second):
    wake, _ = vmid_wake.settle_time(TIME, bumps(first, second), ENABLE, 2e-3)
    assert wake == pytest.approx(120e-9 + 2e-9 - ENABLE, abs=0.5e-9)


def test_record_still_moving_fails():
    with pytest.raises(vmid_wake.WakeError, match="still moving"):
        vmid_wake.settle_time(TIME, exponential(0.6, 400e-9), ENABLE, 2e-3)


def test_record_that_never_woke_fails():
    with pytest.raises(vmid_wake.WakeError, match="no wake-up"):
        vmid_wake.settle_time(TIME, 0.6 + 0 * TIME, ENABLE, 2e-3)


def test_garbled_record_fails():
    values = exponential(0.6, 20e-9)
    values[300] = np.nan
    with pytest.raises(measure.MeasureError):
        vmid_wake.settle_time(TIME, values, ENABLE, 2e-3)
    with pytest.raises(vmid_wake.WakeError, match="not ascending"):
        vmid_wake.settle_time(TIME[::-1], exponential(0.6, 20e-9)[::-1], ENABLE, 2e-3)
    with pytest.raises(vmid_wake.WakeError, match="differ in length"):
        vmid_wake.settle_time(TIME[:-1], exponential(0.6, 20e-9), ENABLE, 2e-3)


# ---------------------------------------------------------------------------
# Bias current as the source
# ---------------------------------------------------------------------------

def test_current_is_resampled_on_its_own_grid():
    rows = np.column_stack([TIME, exponential(200e-6, 30e-9)])
    grid, current = vmid_wake.current_waveform(rows)
    assert grid[0] == 0 and grid[-1] == pytest.approx(vmid_wake.STOP)
    assert current[-1] == pytest.approx(200e-6, rel=1e-6)
    k = np.searchsorted(grid, ENABLE + 30e-9)
    assert current[k] == pytest.approx(200e-6 * (1 - np.exp(-1)), rel=0.01)


def test_short_or_garbled_bias_run_fails():
    rows = np.column_stack([TIME, exponential(200e-6, 30e-9)])
    with pytest.raises(vmid_wake.WakeError, match="covers"):
        vmid_wake.current_waveform(rows[: len(rows) // 2])
    with pytest.raises(vmid_wake.WakeError, match="columns"):
        vmid_wake.current_waveform(rows[:, :1])


def test_pwl_keeps_every_pair():
    text = vmid_wake.pwl([0.0, 1e-9, 2e-9], [0.0, 1e-4, 2e-4])
    assert text == "pwl(0 0 1e-09 0.0001 2e-09 0.0002)"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class FakeSession:
    """Writes the bias run and the vmid run of known waveforms in place of ngspice."""

    def __init__(self, folder, tau=20e-9, write=("bias_iv", "vmid_wake")):
        self.folder, self.vdd, self.tau, self.write, self.runs = folder, VDD, tau, write, []

    def run(self, name, body, parents):
        self.runs.append((name, body, parents))
        if name not in self.write:
            return ""
        if name == "bias_iv":
            rows = np.column_stack([TIME, exponential(190e-6, 15e-9)])
        else:
            rows = np.column_stack([TIME, enable_wave(), exponential(0.6, self.tau, ENABLE + vmid_wake.EDGE / 2)])
        np.savetxt(self.path(f"{name}.txt"), rows)
        return ""

    def path(self, name):
        return self.folder / name


def test_bench_prints_the_known_wakeup(tmp_path):
    printed = []
    session = FakeSession(tmp_path)
    figures = vmid_wake.run(session, report=printed.append)
    assert figures["wakeup_ns"] == pytest.approx(20 * np.log(0.6 / 2e-3), rel=0.005)
    assert figures["iv_ua"] == pytest.approx(190, rel=1e-4)
    assert figures["iv_wakeup_ns"] == pytest.approx(15 * np.log(100), rel=0.01)
    line = next(line for line in printed if line.startswith("wakeup_ns = "))
    assert float(line.split("=")[1]) == pytest.approx(figures["wakeup_ns"], rel=1e-5)
    assert any("source" in line for line in printed)
    (bias_name, bias_body, bias_parents), (wake_name, wake_body, wake_parents) = session.runs
    assert "cells/bias.spice" in bias_parents and "xbias en" in bias_body
    assert "cells/pi_core.spice" in wake_parents and "xrtps rfin iso t1 t2 vm 0 rtps" in wake_body
    assert "iiv vdd vm pwl(" in wake_body and " 0.00019\n" in wake_body + "\n"


def test_missing_vmid_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        vmid_wake.run(FakeSession(tmp_path, write=("bias_iv",)))


def test_missing_bias_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vmid_wake.kit, "bench_session", lambda args, leaves: FakeSession(tmp_path, write=()))
    assert vmid_wake.main([]) == 1
    assert "wrote no" in capsys.readouterr().err
