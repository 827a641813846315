# ============================================================================
# test_hold.py  Supply pushing and the hold bench on known states
# ============================================================================
import threading

import numpy as np
import pytest

from pudrin import element, finaltest, hold, measure, trim
from pudrin.ngspice import Session, SimulationError

STATES = measure.STATES


def states(phase_deg, gain_db=6.0):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def ideal_phases():
    return -np.arange(STATES) * measure.STEP_DEG + 40.0


# ---------------------------------------------------------------------------
# Supply pushing
# ---------------------------------------------------------------------------

def test_pushing_known_shift():
    shift = np.linspace(-0.2, 0.3, STATES)
    base = states(ideal_phases())
    assert hold.pushing(base, states(ideal_phases() + shift)) == pytest.approx(0.3, abs=1e-9)
    assert hold.phase_shifts(base, states(ideal_phases() + shift)) == pytest.approx(shift, abs=1e-9)


def test_pushing_scales_to_ten_millivolts():
    base = states(ideal_phases())
    pushed = states(ideal_phases() + 0.4)
    assert hold.pushing(base, pushed, step_v=0.005) == pytest.approx(0.8, abs=1e-9)
    assert hold.pushing(base, pushed, step_v=0.020) == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        hold.pushing(base, pushed, step_v=0)


def test_pushing_sign_of_the_shift():
    # the phase falls with the supply: a negative shift, whose size is the figure
    base = states(ideal_phases())
    shifts = hold.phase_shifts(base, states(ideal_phases() - 0.7))
    assert np.all(shifts == pytest.approx(-0.7, abs=1e-9))
    assert hold.pushing(base, states(ideal_phases() - 0.7)) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("first", [0, 1])
def test_pushing_worst_state_in_both_orders(first):
    shift = np.zeros(STATES)
    shift[[0, -1][first]] = 0.9
    shift[[-1, 0][first]] = -0.6
    base = states(ideal_phases())
    assert hold.pushing(base, states(ideal_phases() + shift)) == pytest.approx(0.9, abs=1e-9)
    assert hold.pushing(base, states(ideal_phases() - shift)) == pytest.approx(0.9, abs=1e-9)


def test_pushing_wraps_across_half_a_turn():
    base = states(np.full(STATES, 179.5))
    pushed = states(np.full(STATES, -179.5))
    assert hold.pushing(base, pushed) == pytest.approx(1.0, abs=1e-9)
    assert hold.pushing(pushed, base) == pytest.approx(1.0, abs=1e-9)


def test_pushing_ignores_gain():
    base = states(ideal_phases(), gain_db=6.0)
    assert hold.pushing(base, states(ideal_phases(), gain_db=4.0)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pushed", [
    states(ideal_phases())[:-1],
    np.append(states(ideal_phases())[:-1], np.nan),
    np.append(states(ideal_phases())[:-1], 0),
    np.array([]),
    ["a"] * STATES,
    states(ideal_phases()).reshape(4, 8),
])
def test_garbled_states_fail(pushed):
    with pytest.raises(measure.MeasureError):
        hold.pushing(states(ideal_phases()), pushed)


def test_empty_states_fail():
    with pytest.raises(measure.MeasureError):
        hold.pushing([], [])


# ---------------------------------------------------------------------------
# The bench with stand-ins for the trim and the element
# ---------------------------------------------------------------------------

PAIRS = [(k, 127 - k) for k in range(STATES)]
ERROR_DEG = np.where(np.arange(STATES) % 2, 2.0, -2.0)
GAIN_DB = np.linspace(5.0, 6.2, STATES)
PUSH_DEG = np.linspace(0.1, -0.45, STATES)


@pytest.fixture
def session(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return Session(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.14)


def stand_in_trim(session, step, grid_parts):
    # the corner's process at the final-test condition, in its own folder
    assert session.folder.name == finaltest.FOLDER
    assert (session.vdd, session.temp) == (finaltest.VDD, finaltest.TEMP)
    composed = np.full((trim.CODES, trim.CODES), 0.5 + 0j)
    composed[tuple(np.array(PAIRS).T)] = states(ideal_phases(), 7.0)
    return element.Trim(taps=np.vstack([np.linspace(0.1, 0.6, 128)] * 2), vmid=0.6, select_mv=0.1, load=None,
                        network=None, composed=composed, pairs=list(PAIRS), floor=6.5, named=0.01, transposed=0.2)


def stand_in_element(calls, together):
    # both runs must be under way at once to pass the barrier
    barrier = threading.Barrier(2, timeout=10)

    def element_s(session, pairs):
        calls.append((session.folder.name, round(session.vdd, 6), threading.current_thread().name))
        if together:
            barrier.wait()
        assert pairs == PAIRS
        phase = ideal_phases() + ERROR_DEG
        if session.vdd > 1.145:
            phase = phase + PUSH_DEG
        return np.zeros(STATES), states(phase, GAIN_DB)
    return element_s


@pytest.mark.parametrize("together", [True, False])
def test_bench_figures_from_known_states(session, monkeypatch, together):
    calls = []
    monkeypatch.setattr(element, "trim_part", stand_in_trim)
    monkeypatch.setattr(element, "element_s", stand_in_element(calls, together))
    lines = []
    figures = hold.run(session, report=lines.append, step=lambda words: None, together=together)

    assert figures["rms_phase_err_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["gain_spread_db"] == pytest.approx(0.6, abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(5.0, abs=1e-9)
    assert figures["pushing_deg_per_10mv"] == pytest.approx(0.45, abs=1e-9)
    assert figures["trim_rms_phase_err_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_s21_min_db"] == pytest.approx(7.0, abs=1e-9)

    # the corner in its own folder and supply, and 10 mV up in a folder of its own
    assert sorted(call[:2] for call in calls) == [(hold.PUSHED, 1.15), (session.folder.name, 1.14)]
    assert (session.folder / hold.PUSHED / ".spiceinit").is_file()
    main = threading.main_thread().name
    assert all((call[2] != main) == together for call in calls)

    table = (session.folder / "trim_table.csv").read_text().splitlines()
    assert table[0] == "state,c1,c2,gain_db,phase_deg" and len(table) == STATES + 1
    assert table[STATES].startswith(f"{STATES - 1},{STATES - 1},{128 - STATES},6.2000,")
    assert "pushing_deg_per_10mv = 0.45" in lines
    assert sum(line.startswith("state ") for line in lines) == STATES


@pytest.mark.parametrize("together", [True, False])
def test_failed_pushed_run_fails_the_bench(session, monkeypatch, together):
    def element_s(run_session, pairs):
        if run_session.folder.name == hold.PUSHED:
            raise SimulationError("pushed.sp: Timestep too small")
        return np.zeros(STATES), states(ideal_phases())

    monkeypatch.setattr(element, "trim_part", stand_in_trim)
    monkeypatch.setattr(element, "element_s", element_s)
    with pytest.raises(SimulationError, match="Timestep"):
        hold.run(session, report=lambda line: None, step=lambda words: None, together=together)
    assert not (session.folder / "trim_table.csv").exists()


def test_bench_outside_signoff_without_a_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert hold.main([]) == 1
