# ============================================================================
# trim.py  Grid checks, S21 composition and code-pair pick
# ============================================================================
import numpy as np
from scipy.optimize import least_squares

from .measure import STATES, STEP_DEG, db20, wrap_deg
from .piload import FREQ, Z0, pi_reflection

CODES = 128


class GridError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Grid checks
# ---------------------------------------------------------------------------

def _fit_residual(gamma, freq, starts):
    """Least rms error of a lossy (3.3) fit with one C1 a row and one C2 a column."""
    rows, cols = gamma.shape
    omega = 2 * np.pi * freq

    def model(x):
        c1, c2 = np.exp(x[:rows]), np.exp(x[rows:rows + cols])
        l1, q_var = np.exp(x[-2]), np.exp(x[-1])
        return pi_reflection(c1[:, None], c2[None, :], l1, freq, q_var)

    def error(x):
        delta = (model(x) - gamma).ravel()
        return np.concatenate([delta.real, delta.imag])

    best = np.inf
    admittance = (1 - gamma) / (1 + gamma) / Z0
    step = (admittance.imag - admittance.imag[:1, :]).mean(axis=1) / omega
    for c_floor in starts["c1"]:
        c1 = c_floor + step - step.min()
        for c2_span in starts["c2"]:
            for l1 in starts["l1"]:
                c2 = np.geomspace(*c2_span, cols)
                for order in (c2, c2[::-1]):
                    x0 = np.concatenate([np.log(c1), np.log(order), [np.log(l1), np.log(20.0)]])
                    low = np.concatenate([np.full(rows + cols, np.log(1e-15)), [np.log(20e-12), np.log(2.0)]])
                    high = np.concatenate([np.full(rows + cols, np.log(20e-12)), [np.log(5e-9), np.log(1e3)]])
                    fit = least_squares(error, np.clip(x0, low + 1e-9, high - 1e-9), bounds=(low, high),
                                        method="trf", max_nfev=100)
                    best = min(best, float(np.sqrt(np.mean(fit.fun**2))))
    return best


FIT_STARTS = {"c1": [40e-15, 150e-15], "c2": [(25e-15, 100e-15), (100e-15, 400e-15)],
              "l1": [200e-12, 550e-12]}


def orientation_fit(gamma, freq=FREQ, every=8):
    """rms fit error of (3.3) with C1 on the rows, and with the grid transposed."""
    sample = np.asarray(gamma)[::every, ::every]
    return _fit_residual(sample, freq, FIT_STARTS), _fit_residual(sample.T, freq, FIT_STARTS)


def check_grid(gamma, freq=FREQ, margin=0.5):
    """Refuse a grid that is not 128 x 128, not finite, repeats a row or column, or fits (3.3) better transposed.

    gamma[i, j] is the load reflection with the C1 code i and the C2 code j.
    """
    gamma = np.asarray(gamma)
    if gamma.shape != (CODES, CODES):
        raise GridError(f"the grid is {gamma.shape}, not {CODES} x {CODES}")
    if not np.all(np.isfinite(gamma)):
        raise GridError("the grid holds non-finite values")
    for axis, name in ((0, "row"), (1, "column")):
        if len(np.unique(gamma, axis=axis)) != CODES:
            raise GridError(f"the grid repeats a {name}")
    named, transposed = orientation_fit(gamma, freq)
    if not named < margin * transposed:
        raise GridError(f"C1 and C2 look swapped: (3.3) fits with rms error {named:.3g} as named "
                        f"and {transposed:.3g} transposed")
    return named, transposed


# ---------------------------------------------------------------------------
# Composition of the element's S21
# ---------------------------------------------------------------------------

def terminate(s, gamma_a, gamma_b):
    """Two-port (ports 0 and 3) left when ports 1 and 2 of the four-port s end in gamma_a and gamma_b.

    s has shape (4, 4); gamma_a and gamma_b are arrays of one shape. Returns S11, S21, S12, S22 of that shape.
    """
    s = np.asarray(s, complex)
    if s.shape != (4, 4):
        raise GridError(f"the network must be a four-port, got {s.shape}")
    ga, gb = np.broadcast_arrays(np.asarray(gamma_a, complex), np.asarray(gamma_b, complex))
    outer = [0, 3]
    # M = I - S_ii G, with G = diag(ga, gb)
    m11, m12 = 1 - s[1, 1] * ga, -s[1, 2] * gb
    m21, m22 = -s[2, 1] * ga, 1 - s[2, 2] * gb
    det = m11 * m22 - m12 * m21
    result = {}
    for out in outer:
        for inp in outer:
            # x = M^-1 S_ie[:, inp]
            b1, b2 = s[1, inp], s[2, inp]
            x1 = (m22 * b1 - m12 * b2) / det
            x2 = (m11 * b2 - m21 * b1) / det
            result[out, inp] = s[out, inp] + s[out, 1] * ga * x1 + s[out, 2] * gb * x2
    return result[0, 0], result[3, 0], result[0, 3], result[3, 3]


def terminate_pair(s, load):
    """Two-port (ports 0 and 3) left when ports 1 and 2 of the four-port s end in the two-port load.

    load has shape (..., 2, 2): the S-matrix of both loads together, coupling included. Returns
    S11, S21, S12, S22, each of shape (...).
    """
    s = np.asarray(s, complex)
    load = np.asarray(load, complex)
    if s.shape != (4, 4):
        raise GridError(f"the network must be a four-port, got {s.shape}")
    if load.shape[-2:] != (2, 2):
        raise GridError(f"the load must be a two-port, got {load.shape[-2:]}")
    outer, inner = [0, 3], [1, 2]
    s_ee, s_ei = s[np.ix_(outer, outer)], s[np.ix_(outer, inner)]
    s_ie, s_ii = s[np.ix_(inner, outer)], s[np.ix_(inner, inner)]
    # S = S_ee + S_ei L (I - S_ii L)^-1 S_ie
    inverse = np.linalg.solve(np.eye(2) - s_ii @ load, np.broadcast_to(s_ie, load.shape))
    result = s_ee + s_ei @ load @ inverse
    return result[..., 0, 0], result[..., 1, 0], result[..., 0, 1], result[..., 1, 1]


def compose(network, gamma_a, gamma_b):
    """Element S21 and S11 for every pair, from the four-port (rfin, thru, cpl, rfout) and both loads' grids."""
    s11, s21, _, _ = terminate(network, gamma_a, gamma_b)
    return s21, s11


# ---------------------------------------------------------------------------
# Code-pair pick
# ---------------------------------------------------------------------------

def _best_for_floor(phase, gain, floor, window, offsets):
    """For pairs with floor <= gain <= floor + window, the state picks and the worst phase miss."""
    chosen = np.flatnonzero((gain >= floor - 1e-9) & (gain <= floor + window + 1e-9))
    if chosen.size < STATES:
        return np.inf, None, None
    targets = -np.arange(STATES) * STEP_DEG
    best = (np.inf, None, None)
    for offset in offsets:
        miss = np.abs(wrap_deg(phase[chosen][None, :] - (targets[:, None] + offset)))
        # prefer the middle of the gain window when phases tie within 0.1 deg
        cost = miss + 0.02 * np.abs(gain[chosen] - floor - window / 2)[None, :]
        pick = np.argmin(cost, axis=1)
        worst = miss[np.arange(STATES), pick].max()
        if worst < best[0]:
            best = (worst, chosen[pick], offset)
    return best


def pick_pairs(s21, window_db=1.0, tolerance_deg=1.5, step_db=0.05, strict=False):
    """The 32 code pairs (C1, C2) and the gain floor they sit on.

    s21[i, j] is the composed element transmission with the C1 code i and the C2 code j. Pairs are taken
    from a window of window_db above a floor, so that the states share one gain, and each state takes the
    pair nearest its phase. The floor is raised as far as every state stays within tolerance_deg. Where no
    floor gets every state that close, the floor with the least worst miss is taken. The targets repeat
    every step, so the common offset is searched over one step only.
    """
    s21 = np.asarray(s21, complex)
    if s21.ndim != 2 or not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise GridError("S21 must be a finite, non-zero two-dimensional grid")
    phase, gain = np.degrees(np.angle(s21)).ravel(), db20(s21).ravel()
    offsets = np.arange(0.0, STEP_DEG, 0.25)
    fallback = (np.inf, None, None)

    def scan(top, bottom, step):
        nonlocal fallback
        for floor in np.arange(top, bottom - step / 2, -step):
            worst, pick, _ = _best_for_floor(phase, gain, floor, window_db, offsets)
            if worst <= tolerance_deg:
                return floor, pick
            if worst < fallback[0]:
                fallback = (worst, pick, floor)
        return None

    # coarse steps first, then fine ones over the last coarse step
    coarse = scan(gain.max() - window_db, gain.min(), 10 * step_db)
    if coarse is not None:
        fine = scan(coarse[0] + 10 * step_db, coarse[0], step_db)
        floor, pick = fine if fine is not None else coarse
        return np.column_stack(np.unravel_index(pick, s21.shape)), float(floor)
    if fallback[1] is None or strict:
        raise GridError(f"no gain floor brings every state within {tolerance_deg} deg")
    return np.column_stack(np.unravel_index(fallback[1], s21.shape)), float(fallback[2])


def common_floor(gamma, window_db=1.0, tolerance_deg=1.5):
    """Gain floor that the pick reaches on a load grid behind an ideal hybrid, or -inf where it misses."""
    try:
        return pick_pairs(gamma, window_db, tolerance_deg, strict=True)[1]
    except GridError:
        return -np.inf
