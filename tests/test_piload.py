# ============================================================================
# test_piload.py  Pi reflective load equation, by hand and with loads
# ============================================================================
import numpy as np
import pytest

from pudrin import piload

OMEGA = 2 * np.pi * piload.FREQ


# ---------------------------------------------------------------------------
# Lossless case worked by hand
# ---------------------------------------------------------------------------
# L1 400 pH, C1 100 fF, C2 50 fF at 28 GHz:
#   w^2 L1 C2 = 0.61902, (C1 + C2) - w^2 L1 C1 C2 = 88.098 fF
#   X_T = -(1 - 0.61902) / (w 88.098 fF) = -24.581 ohm
#   angle(Gamma_T) = 180 - 2 atan(X_T / 50) = 232.36 deg = -127.64 deg

def test_lossless_impedance_by_hand():
    z = piload.pi_impedance(100e-15, 50e-15, 400e-12, q_ind=np.inf)
    assert z.real == pytest.approx(0.0, abs=1e-9)
    assert z.imag == pytest.approx(-24.581, abs=0.01)


def test_lossless_reflection_by_hand():
    gamma = piload.reflection(piload.pi_impedance(100e-15, 50e-15, 400e-12, q_ind=np.inf))
    assert abs(gamma) == pytest.approx(1.0, abs=1e-12)
    assert np.degrees(np.angle(gamma)) == pytest.approx(-127.64, abs=0.02)


def test_large_cs_leaves_equation_unchanged():
    plain = piload.pi_impedance(100e-15, 50e-15, 400e-12)
    blocked = piload.pi_impedance(100e-15, 50e-15, 400e-12, cs=1e-6)
    assert blocked == pytest.approx(plain, rel=1e-6)


def test_inductor_loss_lowers_gamma():
    gamma = piload.reflection(piload.pi_impedance(100e-15, 50e-15, 400e-12))
    assert 0.5 < abs(gamma) < 0.99


def test_lossless_load_is_on_unit_circle():
    gamma = piload.pi_reflection(100e-15, 80e-15, 300e-12, q_var=np.inf, q_ind=np.inf)
    assert abs(gamma) == pytest.approx(1.0, abs=1e-12)
    # hand check: Y = jwC1 + jwC2 / (1 - w^2 L1 C2)
    y = 1j * OMEGA * 100e-15 + 1j * OMEGA * 80e-15 / (1 - OMEGA**2 * 300e-12 * 80e-15)
    assert gamma == pytest.approx((1 - 50 * y) / (1 + 50 * y), abs=1e-12)


# ---------------------------------------------------------------------------
# Wire loads and feeds
# ---------------------------------------------------------------------------

def admittance(z):
    return 1 / np.asarray(z, complex)


def test_port_wire_load_adds_to_c1():
    plain = piload.pi_impedance(110e-15, 50e-15, 400e-12, q_ind=np.inf)
    wired = piload.pi_impedance(100e-15, 50e-15, 400e-12, q_ind=np.inf, c_p=10e-15)
    assert wired == pytest.approx(plain, rel=1e-12)


def test_c2_wire_load_adds_to_c2():
    plain = piload.pi_impedance(100e-15, 56e-15, 400e-12, q_ind=np.inf)
    wired = piload.pi_impedance(100e-15, 50e-15, 400e-12, q_ind=np.inf, c_q=6e-15)
    assert wired == pytest.approx(plain, rel=1e-12)


def test_middle_wire_load_by_hand():
    # Lossless, Cs open to DC only: Z_branch = 1 / (jwCl + 1 / (1/(jwC2) + 1/(jwCs)))
    c1, c2, cs, cl, l1 = 100e-15, 50e-15, 400e-15, 5e-15, 400e-12
    series = c2 * cs / (c2 + cs) + cl
    y = 1j * OMEGA * c1 + 1 / (1j * OMEGA * l1 + 1 / (1j * OMEGA * series))
    z = piload.pi_impedance(c1, c2, l1, cs, q_ind=np.inf, c_l=cl)
    assert z == pytest.approx(1 / y, rel=1e-12)


def test_feed_adds_its_conductance_at_the_port():
    plain = piload.pi_impedance(100e-15, 50e-15, 400e-12)
    fed = piload.pi_impedance(100e-15, 50e-15, 400e-12, r_p=2000.0)
    assert (admittance(fed) - admittance(plain)) == pytest.approx(1 / 2000.0, rel=1e-9)


def test_c2_feed_and_q_act_on_c2_alone():
    # A feed across C2 with R = Q / (w C2) is the same loss as a C2 of that Q.
    by_feed = piload.pi_impedance(100e-15, 50e-15, 400e-12, q_var=np.inf, r_q=5 / (OMEGA * 50e-15))
    by_q = piload.pi_impedance(100e-15, 50e-15, 400e-12, q_var=np.inf, q_c2=5.0)
    assert by_feed == pytest.approx(by_q, rel=1e-12)
    both = piload.pi_impedance(100e-15, 50e-15, 400e-12, q_var=5.0)
    assert both == pytest.approx(piload.pi_impedance(100e-15, 50e-15, 400e-12, q_var=5.0, q_c2=5.0), rel=1e-12)
    assert abs(both - by_q) > 1.0


@pytest.mark.parametrize("keyword", [dict(c_p=-1e-15), dict(r_q=0.0), dict(q_var=0.0), dict(q_c2=-3.0)])
def test_bad_loads_raise(keyword):
    with pytest.raises(piload.LoadError):
        piload.pi_impedance(100e-15, 50e-15, 400e-12, **keyword)


def test_negative_inductance_raises():
    with pytest.raises(piload.LoadError):
        piload.pi_impedance(100e-15, 50e-15, -400e-12)
