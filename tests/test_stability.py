# ============================================================================
# test_stability.py  mu from a written S-parameter file
# ============================================================================
import numpy as np
import pytest

from pudrin import measure, stability
from pudrin.ngspice import SimulationError

FREQS = [0.1e9, 28e9, 100e9]


def write(path, states):
    rows = []
    for s in states:
        for f, (s11, s21, s12, s22) in zip(FREQS, s):
            rows.append([f] + [part for value in (s11, s21, s12, s22) for part in (value.real, value.imag)])
    np.savetxt(path, rows)


def test_mu_min_and_its_frequency(tmp_path):
    quiet = (0.1 + 0j, 3 + 0j, 0.01 + 0j, 0.1 + 0j)
    risky = (0.2 + 0j, 3 + 0j, 0.05j, 0.8 + 0j)
    states = [[quiet] * 3, [quiet] * 3, [quiet, quiet, risky], [quiet] * 3]
    write(tmp_path / "s.txt", states)
    mu, at = stability.mu_from_file(tmp_path / "s.txt")
    expected = measure.mu(np.array([[[0.2, 0.05j], [3, 0.8]]]))[0]
    assert mu == pytest.approx(expected)
    assert at == pytest.approx(100e9)


def test_input_and_output_are_not_swapped(tmp_path):
    # mu uses S11 in the numerator, so a swap of S11 and S22 moves it
    one = (0.1 + 0j, 2 + 0j, 0.1 + 0j, 0.7 + 0j)
    write(tmp_path / "s.txt", [[one] * 3] * 4)
    mu, _ = stability.mu_from_file(tmp_path / "s.txt")
    assert mu == pytest.approx((1 - 0.01) / (abs(0.7 - (0.07 - 0.2) * 0.1) + 0.2))


def test_short_sweep_fails(tmp_path):
    one = (0.1 + 0j, 2 + 0j, 0.1 + 0j, 0.1 + 0j)
    write(tmp_path / "s.txt", [[one] * 3] * 3)
    with pytest.raises(SimulationError, match="states"):
        stability.mu_from_file(tmp_path / "s.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "s.txt").write_text("1e8 0.1 0 2 0 0.1 0 0.1 nan?\n")
    with pytest.raises(SimulationError):
        stability.mu_from_file(tmp_path / "s.txt")
    with pytest.raises(SimulationError, match="wrote no"):
        stability.mu_from_file(tmp_path / "missing.txt")
