# ============================================================================
# sizing.py  Pi reflective load sizing from equation (3.3)
# ============================================================================
"""Size L1, Cs and the C1 and C2 ranges of the Pi load.

Z_T follows equation (3.3) of "Design of 28 GHz Low-Power Phased-Array Receiver
Frontend in CMOS" (R. Garg, 2016), with L1 of Q 15, the DC block Cs in series
with L1, and either one varactor Q with a linear C shape or the unit's own C
and Q at every code, read from tables at each corner. The search keeps
w^2 L1 C2,max between 2 and 4, so the L1-C2 series resonance lies inside the
C2 range. Sizing by equation (4.2) instead puts it at C2,max, and the phase
then never covers 360 degrees.

    python -m pudrin.sizing --cmin 11.4e-15 --cmax 39.1e-15
    python -m pudrin.sizing --table tt=unit_tt.txt --table slow_cold=unit_sc.txt \
        --table fast_hot=unit_fh.txt --wires 10,6,5 --feed 2000
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import trim
from .piload import FREQ, Q_IND, pi_impedance, reflection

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
# Phase coverage
# ---------------------------------------------------------------------------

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
# Sizing on the unit's own C(V) and Q(V)
# ---------------------------------------------------------------------------

TAP_SPAN = 0.46
# the element's pick window: 1.5 dB keeps the spread within 0.75 dB
TRIM_WINDOW_DB = 1.5
# worst phase miss of a state that still counts as found
TRIM_TOLERANCE_DEG = 3.0


def read_unit_table(path):
    """Tap voltage (V), C (F) and Q of one varactor unit, from rows `tap_v c_ff q`."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SizingError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(rows[-1]) != 3:
            raise SizingError(f"{path}:{number}: {len(rows[-1])} numbers where 3 were expected")
    if len(rows) < 2:
        raise SizingError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1] * 1e-15, table[:, 2]


def code_table(tap, c, q, vdd, span=TAP_SPAN, codes=None):
    """C and Q of the unit at each code of a DAC whose tap k sits at k/128 of span x vdd."""
    tap, c, q = (np.asarray(array, float) for array in (tap, c, q))
    if tap.ndim != 1 or tap.shape != c.shape or tap.shape != q.shape or tap.size < 2:
        raise SizingError("tap, c and q must be one-dimensional and of one length")
    if not (np.all(np.isfinite(tap)) and np.all(np.isfinite(c)) and np.all(np.isfinite(q))):
        raise SizingError("the unit table holds non-finite values")
    if np.any(np.diff(tap) <= 0):
        raise SizingError("tap voltages must rise")
    if np.any(c <= 0) or np.any(q <= 0):
        raise SizingError("C and Q must be positive")
    codes = trim.CODES if codes is None else codes
    wanted = np.arange(codes) / codes * span * _positive("vdd", vdd)
    if wanted[0] < tap[0] - 1e-4 or wanted[-1] > tap[-1] + 1e-4:
        raise SizingError(f"the table spans {tap[0]:.3f} to {tap[-1]:.3f} V, the codes "
                          f"{wanted[0]:.3f} to {wanted[-1]:.3f} V")
    return np.interp(wanted, tap, c), np.interp(wanted, tap, q)


def table_floor(l1, n1, n2, unit_c, unit_q, cs, wires=(0.0, 0.0, 0.0), feeds=(np.inf, np.inf),
                freq=FREQ, q_ind=Q_IND, window_db=TRIM_WINDOW_DB, tolerance_deg=TRIM_TOLERANCE_DEG,
                network=None):
    """Trim floor in dB of a load with n1 and n2 units, or -inf where the pick misses.

    unit_c and unit_q are the unit's C and Q at every code; wires are the loads on p, q and l.
    Without network the floor is that of Gamma_T behind an ideal hybrid; with the element's
    four-port (rfin, thru, cpl, rfout) it is the floor of the composed S21, as the trim picks it.
    """
    unit_c = np.asarray(unit_c, float)
    unit_q = np.asarray(unit_q, float)
    z = pi_impedance(n1 * unit_c[:, None], n2 * unit_c[None, :], l1, cs, freq, q_ind,
                     unit_q[:, None], unit_q[None, :], *wires, *feeds)
    gamma = reflection(z)
    if network is not None:
        gamma = trim.compose(network, gamma, gamma)[0]
    return trim.common_floor(gamma, window_db, tolerance_deg)


def size_on_tables(tables, wires=(0.0, 0.0, 0.0), feeds=(np.inf, np.inf), n1_range=(18, 30),
                   n2_range=(20, 32), l1_range=(350e-12, 550e-12), cs_ratios=(4.0,),
                   resonance=RESONANCE, steps=5, keep=4, wire_scales=(0.5, 1.0, 2.0)):
    """Unit counts, L1 and Cs whose worst trim floor over the corners' tables is highest.

    tables maps a corner to the unit's (C, Q) at every code. Candidates are ranked by their trim
    floor at the corner of least tuning ratio, with the wire loads as estimated; the best few
    are scored at each corner and at each scale of the wire loads, by their worst floor.
    """
    if not tables:
        raise SizingError("no unit tables")
    if not (0 < resonance[0] < resonance[1]):
        raise SizingError("resonance must be an ascending pair of positive values")
    omega = 2 * np.pi * FREQ
    c_peak = max(float(np.max(c)) for c, _ in tables.values())
    ranking = min(tables, key=lambda corner: float(np.max(tables[corner][0]) / np.min(tables[corner][0])))
    candidates = []
    for n1 in np.unique(np.linspace(*n1_range, steps).round().astype(int)):
        for n2 in np.unique(np.linspace(*n2_range, steps).round().astype(int)):
            for l1 in np.linspace(*l1_range, steps):
                k = omega**2 * l1 * n2 * c_peak
                if not resonance[0] <= k <= resonance[1]:
                    continue
                for ratio in cs_ratios:
                    floor = table_floor(l1, n1, n2, *tables[ranking], ratio * n2 * c_peak, wires, feeds)
                    candidates.append((floor, int(n1), int(n2), float(l1), float(ratio), k))
    if not candidates:
        raise SizingError("no candidate keeps the L1-C2 resonance inside the C2 range")
    candidates.sort(key=lambda row: -row[0])

    best = None
    for _, n1, n2, l1, ratio, k in candidates[:keep]:
        cs = ratio * n2 * c_peak
        floors = {(corner, scale): table_floor(l1, n1, n2, c, q, cs, tuple(scale * w for w in wires), feeds)
                  for corner, (c, q) in tables.items() for scale in wire_scales}
        worst = min(floors.values())
        if best is None or worst > best["floor_db"]:
            best = dict(floor_db=worst, n1=n1, n2=n2, l1=l1, cs=cs, cs_ratio=ratio, resonance=k,
                        floors=floors)
    return best


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def corner_tables(pairs):
    """Per-code unit tables from CORNER=PATH pairs, each at its corner's supply."""
    from .kit import corners
    known = corners()
    tables = {}
    for pair in pairs:
        corner, _, path = pair.partition("=")
        if corner not in known or not path:
            raise SizingError(f"expected CORNER=PATH with a corner of {sorted(known)}, got {pair!r}")
        tables[corner] = code_table(*read_unit_table(path), known[corner]["vdd"])
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cmin", type=float, help="unit varactor Cmin (F)")
    parser.add_argument("--cmax", type=float, help="unit varactor Cmax (F)")
    parser.add_argument("--q-var", type=float, default=np.inf, help="varactor Q at 28 GHz")
    parser.add_argument("--cs-ratio", type=float, default=CS_RATIO, help="Cs over C2,max")
    parser.add_argument("--table", action="append", default=[], metavar="CORNER=PATH",
                        help="unit table of rows `tap_v c_ff q` at one corner; repeat for each corner")
    parser.add_argument("--wires", default="0,0,0", help="wire loads on p, q and l (fF)")
    parser.add_argument("--feed", type=float, default=np.inf, help="tap feed resistance (ohm)")
    parser.add_argument("--check", metavar="N1,N2,L1_PH,CS_FF", help="score one sizing instead of searching")
    parser.add_argument("--fourport", metavar="NPY", help="with --check, compose S21 with this four-port "
                        "(fourport.npy of an element run) in place of an ideal hybrid")
    args = parser.parse_args(argv)
    try:
        if args.table:
            wires = tuple(float(value) * 1e-15 for value in args.wires.split(","))
            if len(wires) != 3:
                raise SizingError("--wires takes three values")
            tables = corner_tables(args.table)
            feeds = (args.feed, args.feed)
            if args.check:
                n1, n2, l1, cs = (float(value) for value in args.check.split(","))
                network = np.load(args.fourport) if args.fourport else None
                for corner, (c, q) in tables.items():
                    for scale in (0.5, 1.0, 2.0):
                        floor = table_floor(l1 * 1e-12, n1, n2, c, q, cs * 1e-15,
                                            tuple(scale * w for w in wires), feeds, network=network)
                        print(f"floor_db {corner:9s} wires x{scale:<3} = {floor:.2f}")
                return 0
            best = size_on_tables(tables, wires, feeds)
            c_peak = max(float(np.max(c)) for c, _ in tables.values())
            print(f"n1         = {best['n1']}")
            print(f"n2         = {best['n2']}")
            print(f"l1_ph      = {best['l1'] * 1e12:.1f}")
            print(f"cs_ff      = {best['cs'] * 1e15:.1f}")
            print(f"c2_max_ff  = {best['n2'] * c_peak * 1e15:.1f}")
            print(f"w2_l1_c2   = {best['resonance']:.2f}")
            for (corner, scale), floor in best["floors"].items():
                print(f"floor_db {corner:9s} wires x{scale:<3} = {floor:.2f}")
            return 0
        if args.cmin is None or args.cmax is None:
            raise SizingError("give --cmin and --cmax, or --table")
        best = size_load(args.cmin, args.cmax, q_var=args.q_var, cs_ratio=args.cs_ratio)
    except (SizingError, OSError, ValueError) as failure:
        print(f"sizing failed: {failure}", file=sys.stderr)
        return 1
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
