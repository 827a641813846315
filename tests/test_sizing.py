# ============================================================================
# test_sizing.py  Pi load equation, phase floor and sizing search
# ============================================================================
import numpy as np
import pytest

from pudrin import sizing


# ---------------------------------------------------------------------------
# Lossless case worked by hand
# ---------------------------------------------------------------------------
# L1 400 pH, C1 100 fF, C2 50 fF at 28 GHz:
#   w^2 L1 C2 = 0.61902, (C1 + C2) - w^2 L1 C1 C2 = 88.098 fF
#   X_T = -(1 - 0.61902) / (w 88.098 fF) = -24.581 ohm
#   angle(Gamma_T) = 180 - 2 atan(X_T / 50) = 232.36 deg = -127.64 deg

def test_lossless_impedance_by_hand():
    z = sizing.pi_impedance(100e-15, 50e-15, 400e-12, q_ind=np.inf)
    assert z.real == pytest.approx(0.0, abs=1e-9)
    assert z.imag == pytest.approx(-24.581, abs=0.01)


def test_lossless_reflection_by_hand():
    gamma = sizing.reflection(sizing.pi_impedance(100e-15, 50e-15, 400e-12, q_ind=np.inf))
    assert abs(gamma) == pytest.approx(1.0, abs=1e-12)
    assert np.degrees(np.angle(gamma)) == pytest.approx(-127.64, abs=0.02)


def test_large_cs_leaves_equation_unchanged():
    plain = sizing.pi_impedance(100e-15, 50e-15, 400e-12)
    blocked = sizing.pi_impedance(100e-15, 50e-15, 400e-12, cs=1e-6)
    assert blocked == pytest.approx(plain, rel=1e-6)


def test_inductor_loss_lowers_gamma():
    gamma = sizing.reflection(sizing.pi_impedance(100e-15, 50e-15, 400e-12))
    assert 0.5 < abs(gamma) < 0.99


# ---------------------------------------------------------------------------
# Phase floor
# ---------------------------------------------------------------------------

def test_floor_of_known_ring():
    phase = np.radians(np.arange(0, 360, 1.0))
    magnitude = np.where((phase > 1.0) & (phase < 1.5), 0.4, 0.8)
    assert sizing.phase_floor(magnitude * np.exp(1j * phase)) == pytest.approx(0.4)
    assert sizing.phase_floor(magnitude * np.exp(1j * phase), max_gap_deg=40) == pytest.approx(0.8)


def test_floor_is_zero_for_half_circle():
    phase = np.radians(np.arange(0, 180, 1.0))
    assert sizing.phase_floor(np.exp(1j * phase)) == 0.0


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def test_resonance_at_c2_max_never_covers():
    # Equation (4.2) sizing: w^2 L1 C2,max = 1 leaves the phase inside 180 degrees.
    omega = 2 * np.pi * sizing.FREQ
    c2_max = 150e-15
    l1 = 1 / (omega**2 * c2_max)
    floor = sizing.load_floor(l1, 200e-15, c2_max, 3.3, q_ind=np.inf, points=200)
    assert floor == 0.0


def test_search_keeps_resonance_inside_c2_range():
    best = sizing.size_load(12e-15, 40e-15, q_var=40, steps=6, keep=6)
    assert 2.0 <= best["resonance"] <= 4.0
    assert best["c2_min"] * best["l1"] * (2 * np.pi * sizing.FREQ) ** 2 < 1.0
    assert best["ratio"] == pytest.approx(40 / 12)
    assert 0.3 < best["floor"] < 1.0


def test_wider_ratio_raises_floor():
    narrow = sizing.size_load(15e-15, 40e-15, q_var=40, steps=6, keep=6)
    wide = sizing.size_load(10e-15, 40e-15, q_var=40, steps=6, keep=6)
    assert wide["floor"] > narrow["floor"]


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cmin, cmax", [(40e-15, 12e-15), (12e-15, 12e-15), (-12e-15, 40e-15),
                                        (np.nan, 40e-15), (12e-15, np.inf)])
def test_bad_varactor_range_raises(cmin, cmax):
    with pytest.raises(sizing.SizingError):
        sizing.size_load(cmin, cmax, steps=2)


def test_negative_inductance_raises():
    with pytest.raises(sizing.SizingError):
        sizing.pi_impedance(100e-15, 50e-15, -400e-12)


def test_empty_gamma_raises():
    with pytest.raises(sizing.SizingError):
        sizing.phase_floor([])
