# ============================================================================
# sizing.py  Pi reflective load sizing from equation (3.3)
# ============================================================================
"""Size L1, Cs and the C1 and C2 ranges of the Pi load.

Z_T follows equation (3.3) of "Design of 28 GHz Low-Power Phased-Array Receiver
Frontend in CMOS" (R. Garg, 2016), with L1 of Q 15, an optional varactor Q and
the DC block Cs in series with L1. The search keeps w^2 L1 C2,max between 2 and
4, so the L1-C2 series resonance lies inside the C2 range. Sizing by equation
(4.2) instead puts it at C2,max, and the phase then never covers 360 degrees.

    python -m pudrin.sizing --cmin 11.4e-15 --cmax 39.1e-15
"""
import argparse
import sys

import numpy as np

from . import trim

FREQ = 28e9
Z0 = 50.0
Q_IND = 15.0
CS_RATIO = 8.0
RESONANCE = (2.0, 4.0)
MAX_GAP_DEG = 2.0
POINTS = 48


class SizingError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be finite and positive, got {value}")
    return value


# ---------------------------------------------------------------------------
# Pi load, equation (3.3) with loss
# ---------------------------------------------------------------------------

def pi_impedance(c1, c2, l1, cs=np.inf, freq=FREQ, q_ind=Q_IND, q_var=np.inf):
    """Z_T of C1 at the port, then L1 and Cs in series to C2.

    Each varactor is a capacitance with a parallel loss w C / q_var.
    """
    _positive("l1", l1)
    if not float(cs) > 0:
        raise SizingError(f"cs must be positive, got {cs}")
    _positive("freq", freq)
    c1 = np.asarray(c1, float)
    c2 = np.asarray(c2, float)
    if np.any(~np.isfinite(c1)) or np.any(c1 <= 0) or np.any(~np.isfinite(c2)) or np.any(c2 <= 0):
        raise SizingError("c1 and c2 must be finite and positive")
    omega = 2 * np.pi * freq
    y1 = omega * c1 * (1 / q_var + 1j)
    z_series = omega * l1 * (1 / q_ind + 1j) - 1j / (omega * cs)
    z2 = 1 / (omega * c2 * (1 / q_var + 1j))
    return 1 / (y1 + 1 / (z_series + z2))


def reflection(impedance, z0=Z0):
    impedance = np.asarray(impedance, complex)
    return (impedance - z0) / (impedance + z0)


def phase_floor(gamma, max_gap_deg=MAX_GAP_DEG):
    """Highest |Gamma| floor whose points still cover 360 degrees of phase.

    Coverage means no circular gap between the phases of the points above the
    floor is wider than max_gap_deg. Returns 0 when even all points leave a gap.
    """
    gamma = np.ravel(np.asarray(gamma, complex))
    if gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise SizingError("gamma must hold at least two finite values")
    magnitude = np.abs(gamma)
    phase = np.degrees(np.angle(gamma))

    def covered(floor):
        kept = np.sort(phase[magnitude >= floor])
        if kept.size < 2:
            return False
        gaps = np.diff(np.append(kept, kept[0] + 360.0))
        return gaps.max() <= max_gap_deg

    levels = np.unique(magnitude)
    if not covered(levels[0]):
        return 0.0
    low, high = 0, levels.size - 1
    while low < high:
        middle = (low + high + 1) // 2
        if covered(levels[middle]):
            low = middle
        else:
            high = middle - 1
    return float(levels[low])


# ---------------------------------------------------------------------------
# Search over L1, C1,max and C2,max
# ---------------------------------------------------------------------------

def load_floor(l1, c1_max, c2_max, ratio, cs_ratio=CS_RATIO, freq=FREQ, q_ind=Q_IND,
               q_var=np.inf, points=POINTS, max_gap_deg=MAX_GAP_DEG):
    """Common |Gamma_T| floor of one sizing over its C1 x C2 plane."""
    c1 = np.linspace(c1_max / ratio, c1_max, points)
    c2 = np.linspace(c2_max / ratio, c2_max, points)
    z = pi_impedance(c1[:, None], c2[None, :], l1, cs_ratio * c2_max, freq, q_ind, q_var)
    return phase_floor(reflection(z), max_gap_deg)


def common_load_floor(l1, c1_max, c2_max, ratio, shape=None, cs_ratio=CS_RATIO, freq=FREQ, q_ind=Q_IND,
                      q_var=np.inf):
    """|Gamma_T| at which the trim finds all 32 states at one gain, over the 128 x 128 code plane.

    shape is C over C,max for each code (default: linear from 1/ratio to 1).
    """
    if shape is None:
        shape = np.linspace(1 / ratio, 1, trim.CODES)
    shape = np.asarray(shape, float)
    if shape.shape != (trim.CODES,) or np.any(shape <= 0) or not np.all(np.isfinite(shape)):
        raise SizingError(f"shape must hold {trim.CODES} finite positive values")
    c1, c2 = c1_max * shape, c2_max * shape
    z = pi_impedance(c1[:, None], c2[None, :], l1, cs_ratio * c2_max, freq, q_ind, q_var)
    floor_db = trim.common_floor(reflection(z))
    return 10 ** (floor_db / 20) if np.isfinite(floor_db) else 0.0


def size_load(cmin, cmax, freq=FREQ, q_ind=Q_IND, q_var=np.inf, cs_ratio=CS_RATIO,
              resonance=RESONANCE, l1_range=(150e-12, 500e-12), c1_range=(40e-15, 600e-15),
              steps=14, points=POINTS, keep=8, shape=None):
    """Best common floor for a varactor of the given Cmin and Cmax.

    cmin and cmax are the unit varactor's extremes, and only their ratio sets
    the tuning. C1 and C2 are scaled copies of the unit. A coarse plane with a
    loose gap ranks the candidates, and the best few are scored again on the
    full code plane by the floor at which the trim finds every state at one
    gain, which is lower than the floor of any one phase.
    """
    cmin = _positive("cmin", cmin)
    cmax = _positive("cmax", cmax)
    if cmax <= cmin:
        raise SizingError(f"cmax ({cmax}) must exceed cmin ({cmin})")
    if not (0 < resonance[0] < resonance[1]):
        raise SizingError("resonance must be an ascending pair of positive values")
    ratio = cmax / cmin
    omega = 2 * np.pi * _positive("freq", freq)

    candidates = []
    for l1 in np.linspace(*l1_range, steps):
        for k in np.linspace(*resonance, steps):
            c2_max = k / (omega**2 * l1)
            for c1_max in np.geomspace(*c1_range, steps):
                floor = load_floor(l1, c1_max, c2_max, ratio, cs_ratio, freq, q_ind, q_var,
                                   points, 3 * MAX_GAP_DEG)
                candidates.append((floor, l1, c1_max, c2_max, k))
    candidates.sort(key=lambda row: -row[0])

    best = None
    for _, l1, c1_max, c2_max, k in candidates[:keep]:
        floor = common_load_floor(l1, c1_max, c2_max, ratio, shape, cs_ratio, freq, q_ind, q_var)
        if best is None or floor > best["floor"]:
            best = dict(floor=floor, l1=l1, c1_max=c1_max, c2_max=c2_max, resonance=k)

    best.update(
        ratio=ratio,
        cs=cs_ratio * best["c2_max"],
        c1_min=best["c1_max"] / ratio,
        c2_min=best["c2_max"] / ratio,
        c1_scale=best["c1_max"] / cmax,
        c2_scale=best["c2_max"] / cmax,
        floor_db=20 * np.log10(best["floor"]) if best["floor"] > 0 else -np.inf,
    )
    return best


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cmin", type=float, required=True, help="unit varactor Cmin (F)")
    parser.add_argument("--cmax", type=float, required=True, help="unit varactor Cmax (F)")
    parser.add_argument("--q-var", type=float, default=np.inf, help="varactor Q at 28 GHz")
    parser.add_argument("--cs-ratio", type=float, default=CS_RATIO, help="Cs over C2,max")
    args = parser.parse_args(argv)
    best = size_load(args.cmin, args.cmax, q_var=args.q_var, cs_ratio=args.cs_ratio)
    print(f"ratio      = {best['ratio']:.3f}")
    print(f"l1_ph      = {best['l1'] * 1e12:.1f}")
    print(f"cs_ff      = {best['cs'] * 1e15:.1f}")
    print(f"c1_ff      = {best['c1_min'] * 1e15:.1f} .. {best['c1_max'] * 1e15:.1f}")
    print(f"c2_ff      = {best['c2_min'] * 1e15:.1f} .. {best['c2_max'] * 1e15:.1f}")
    print(f"w2_l1_c2   = {best['resonance']:.2f}")
    print(f"c1_scale   = {best['c1_scale']:.3f}")
    print(f"c2_scale   = {best['c2_scale']:.3f}")
    print(f"floor      = {best['floor']:.3f}")
    print(f"floor_db   = {best['floor_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
