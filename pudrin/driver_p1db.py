# ============================================================================
# driver_p1db.py  Output 1 dB compression of the driver alone
# ============================================================================
import sys

import numpy as np

from . import kit, measure, p1db
from .ngspice import BIAS, BIAS_LOADS, SimulationError, read_rows

LEAVES = ["drv_core"]
PARENTS = ["cells/driver.spice", "cells/bias.spice"]
# The driver gains 24 to 30 dB over the corners, so it compresses 20 to 30 dB lower in than the
# element. The small-signal level sits 10 dB under the sweep to keep it out of compression. Each
# second sweep overlaps the first by two levels, as in the element's bench.
SMALL_DBM = [-46.0]
SWEEP_DBM = np.arange(-36.0, -17.5, 2.0)
HIGH_DBM = np.arange(-20.0, -7.5, 2.0)
LOW_DBM = np.arange(-44.0, -33.5, 2.0)
# The npn13G2 model heats itself with a time constant near 5 ns, which is longer than a level's
# dwell. Devices that warm under drive draw more current and compress later, so the stepped tone
# reads OP1dB lower than a settled tone would. This error is on the safe side. --dwell-scale 4
# shows its size.
Q1 = "@q.xdrv.xcore.xq1.qnpn13g2[ib]"
Q2 = "@q.xdrv.xcore.xq2.qnpn13g2[ib]"
PROBES = f"v(src) v(rfout) v(xdrv.c1) v(xdrv.c2) {Q1} {Q2}"


def deck(name, levels, dwell_scale=1):
    """The bias with en high feeding the references, as in the element, and the driver between 50 ohm ports."""
    return "\n".join([
        "vdd vdd 0 dc {vdd}", "ven en_drv 0 dc {vdd}", "ren en_drv en 200",
        BIAS, *BIAS_LOADS, "xdrv rfin rfout r1 r2 vdd 0 driver",
        "xwr1 r1 0 cparasitic c=10f", "xwr2 r2 0 cparasitic c=10f",
        *p1db.tone(name, levels, PROBES, dwell_scale)])


def sweep(session, name, levels, dwell_scale=1):
    session.run(name, deck(name, levels, dwell_scale), PARENTS)
    rows = read_rows(session.path(f"{name}.txt"), 7)
    return p1db.state_figures(rows, levels, dwell_scale, small=len(SMALL_DBM))


def run(session, report=print, dwell_scale=1):
    """One sweep, and a second above or below it where the first holds no 1 dB compression point."""
    try:
        figures = sweep(session, "tone", np.concatenate([SMALL_DBM, SWEEP_DBM]), dwell_scale)
    except p1db.NotCompressed as failure:
        report(f"first sweep: {failure}; sweeping higher")
        figures = sweep(session, "tone_high", np.concatenate([SMALL_DBM, HIGH_DBM]), dwell_scale)
    except p1db.CompressedAtFirst as failure:
        report(f"first sweep: {failure}; sweeping lower")
        figures = sweep(session, "tone_low", np.concatenate([SMALL_DBM, LOW_DBM]), dwell_scale)

    report(f"gain {figures['gain_db']:.2f} dB, OP1dB {figures['op1db_dbm']:.2f} dBm at "
           f"{figures['ip1db_dbm']:.2f} dBm in")
    for name in ("op1db_dbm", "ip1db_dbm", "gain_db", "vce_peak_v", "ib_min_ua"):
        report(f"{name} = {figures[name]:.6g}")
    return figures


def main(argv=None):
    parser = kit.bench_parser("Output 1 dB compression of the driver alone")
    parser.add_argument("--dwell-scale", type=float, default=1, help="stretch the settling of every level")
    args = parser.parse_args(argv)
    if args.dwell_scale < 1:
        parser.error("the dwell scale must be at least 1")
    try:
        run(kit.bench_session(args, leaves=LEAVES), dwell_scale=args.dwell_scale)
    except (SimulationError, measure.MeasureError) as failure:
        print(f"driver_p1db failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
