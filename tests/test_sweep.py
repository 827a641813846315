# ============================================================================
# test_sweep.py  Figures and misses of the model sweep
# ============================================================================
import numpy as np
import pytest

from pudrin import measure, sweep


def states(step_deg=11.25, gains_db=None, error_deg=0.0):
    gains_db = np.full(32, 10.0) if gains_db is None else np.asarray(gains_db)
    phase = -np.arange(32) * step_deg + error_deg * (np.arange(32) % 2)
    return 10 ** (gains_db / 20) * np.exp(1j * np.radians(phase))


def test_figures_known_answer():
    gains = np.full(32, 10.0)
    gains[5], gains[9] = 11.0, 9.5
    values = sweep.figures(np.full(32, 0.1), states(gains_db=gains, error_deg=4.0))
    assert values["rms_phase_err_deg"] == pytest.approx(2.0)
    assert values["gain_spread_db"] == pytest.approx(0.75)
    assert values["s21_min_db"] == pytest.approx(9.5)
    assert values["s11_max_db"] == pytest.approx(-20.0)


def test_misses_name_each_row_either_side():
    good = {"rms_phase_err_deg": 2.9, "gain_spread_db": 0.9, "s21_min_db": 3.1, "s11_max_db": -11.0}
    assert sweep.misses(good) == []
    bad = {"rms_phase_err_deg": 3.1, "gain_spread_db": 1.1, "s21_min_db": 2.9, "s11_max_db": -9.0}
    assert sweep.misses(bad) == ["rms_phase_err_deg", "gain_spread_db", "s21_min_db", "s11_max_db"]


def test_misses_refuse_nan():
    values = {"rms_phase_err_deg": np.nan, "gain_spread_db": 0.9, "s21_min_db": 3.1, "s11_max_db": -11.0}
    with pytest.raises(measure.MeasureError):
        sweep.misses(values)


def test_figures_refuse_a_short_table():
    with pytest.raises(measure.MeasureError):
        sweep.figures(np.full(31, 0.1), states()[:31])


def test_session_needs_the_model_bench_folder(tmp_path):
    with pytest.raises(sweep.SimulationError, match="model bench"):
        sweep.session_of(tmp_path, "tt")


def test_agreement_read_from_the_model_bench(tmp_path):
    lines = ["gain_err_26ghz_db = 0.5", "phase_err_26ghz_deg = 3.2", "gain_err_27ghz_db = 0.2",
             "phase_err_27ghz_deg = 1.8", "gain_err_29ghz_db = 0.25", "phase_err_29ghz_deg = 2.4",
             "gain_err_30ghz_db = 0.7", "phase_err_30ghz_deg = 6.3", "gain_err_db = 0.07", "phase_err_deg = 0.79"]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    agreement = sweep.agreement_of(tmp_path)
    assert agreement[28] == (0.07, 0.79) and agreement[30] == (0.7, 6.3) and agreement[26] == (0.5, 3.2)


def test_agreement_missing_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text("gain_err_db = 0.07\nphase_err_deg = 0.79\n")
    with pytest.raises(sweep.SimulationError):
        sweep.agreement_of(tmp_path)
