# ============================================================================
# piload.py  Pi reflective load, Z_T and Gamma_T
# ============================================================================
"""Z_T follows equation (3.3) of "Design of 28 GHz Low-Power Phased-Array Receiver
Frontend in CMOS" (R. Garg, 2016), section 3.1, with L1 of finite Q, the DC
block Cs in series with L1, lossy varactors, wire loads and bias feeds.
"""
import numpy as np

FREQ = 28e9
Z0 = 50.0
Q_IND = 15.0


class LoadError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise LoadError(f"{name} must be finite and positive, got {value}")
    return value


def pi_impedance(c1, c2, l1, cs=np.inf, freq=FREQ, q_ind=Q_IND, q_var=np.inf, q_c2=None,
                 c_p=0.0, c_q=0.0, c_l=0.0, r_p=np.inf, r_q=np.inf):
    """Z_T of C1 at the port, then L1 and Cs in series to C2.

    Each varactor is a capacitance with a parallel loss w C / Q: q_var for C1, and for C2
    too unless q_c2 is given. c_p, c_q and c_l are lossless wire loads on the port, the C2
    node and the node between L1 and Cs; r_p and r_q are the bias feeds, returned to RF ground.
    """
    _positive("l1", l1)
    if not float(cs) > 0:
        raise LoadError(f"cs must be positive, got {cs}")
    _positive("freq", freq)
    c1 = np.asarray(c1, float)
    c2 = np.asarray(c2, float)
    if np.any(~np.isfinite(c1)) or np.any(c1 <= 0) or np.any(~np.isfinite(c2)) or np.any(c2 <= 0):
        raise LoadError("c1 and c2 must be finite and positive")
    q1 = np.asarray(q_var, float)
    q2 = q1 if q_c2 is None else np.asarray(q_c2, float)
    if np.any(~(q1 > 0)) or np.any(~(q2 > 0)):
        raise LoadError("varactor Q must be positive")
    if min(c_p, c_q, c_l) < 0 or not min(r_p, r_q) > 0:
        raise LoadError("wire loads must not be negative and feeds must be positive")
    omega = 2 * np.pi * freq
    y1 = omega * c1 * (1 / q1 + 1j) + 1j * omega * c_p + 1 / r_p
    y2 = omega * c2 * (1 / q2 + 1j) + 1j * omega * c_q + 1 / r_q
    z_branch = 1 / (1j * omega * c_l + 1 / (1 / y2 - 1j / (omega * cs)))
    z_series = omega * l1 * (1 / q_ind + 1j) + z_branch
    return 1 / (y1 + 1 / z_series)


def reflection(impedance, z0=Z0):
    impedance = np.asarray(impedance, complex)
    return (impedance - z0) / (impedance + z0)


def pi_reflection(c1, c2, l1, freq=FREQ, q_var=np.inf, q_ind=Q_IND, z0=Z0):
    """Gamma_T of the load without Cs, wire loads or feeds, as the trim's grid fit uses it."""
    return reflection(pi_impedance(c1, c2, l1, freq=freq, q_ind=q_ind, q_var=q_var), z0)
