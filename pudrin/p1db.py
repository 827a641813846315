# ============================================================================
# p1db.py  Output 1 dB compression from a stepped transient tone
# ============================================================================
import sys

import numpy as np

from . import measure
from .ngspice import Session, SimulationError, read_rows

FREQ = 28e9
STATES = [(0, 0), (127, 127), (32, 96), (96, 32)]
SMALL_DBM = [-30.0]
# the first state sweeps wide; the others sweep around its compression point
WIDE_DBM = np.arange(-24.0, -7.5, 1.5)
NEAR_DBM = np.arange(-3.0, 7.5, 1.5)
# the loads ring down in about 0.1 ns, longer near resonance: the small-signal level settles for
# 0.8 ns, and each later step of 1.5 dB for 0.2 ns before its read
FIRST = 1.0e-9
DWELL = 0.4e-9
READ = 0.2e-9
EDGE = 50e-12
STEP = 1 / FREQ / 16
Q1 = "@q.xdut.xdrv.xcore.xq1.qnpn13g2[ib]"
Q2 = "@q.xdut.xdrv.xcore.xq2.qnpn13g2[ib]"
PROBES = f"v(src) v(rfout) v(xdut.xdrv.c1) v(xdut.xdrv.c2) {Q1} {Q2}"


def source_volts(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes pin_dbm available."""
    return 2 * np.sqrt(2 * 50 * 10 ** (np.asarray(pin_dbm) / 10) / 1e3)


def windows(levels):
    """Start and stop of the read window of every level."""
    ends = FIRST + DWELL * np.arange(1, len(levels) + 1)
    return ends - READ, ends


def amplitude_pwl(levels):
    points = [(0.0, source_volts(levels[0]))]
    for k, level in enumerate(levels[1:], start=1):
        change = FIRST + DWELL * k
        points += [(change, points[-1][1]), (change + EDGE, source_volts(level))]
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def deck(c1, c2, name, levels):
    stop = FIRST + DWELL * len(levels)
    return "\n".join([
        f".param c1code={c1} c2code={c2}",
        "vdd vdd 0 {vdd}", "ven en_drv 0 dc {vdd}", "ren en_drv en 200",
        f"vamp amp 0 pwl({amplitude_pwl(levels)})",
        f"bsrc src 0 v = v(amp) * sin(2 * 3.141592653589793 * {FREQ} * time)",
        "rsrc src rfin 50", "rload rfout 0 50",
        f".save {PROBES}",
        # gear damps the tone at the steps that it takes here; trapezoidal holds the amplitude
        ".options method=trap",
        f".tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        ".control", "run", "set wr_singlescale", f"wrdata {name}.txt {PROBES}", ".endc"])


def state_figures(rows, levels):
    """Gain at every level, P1dB, and the swing and base current over the first compressed level."""
    time = rows[:, 0]
    starts, stops = windows(levels)
    gain, pin = [], []
    for start, stop in zip(starts, stops):
        source = measure.tone_phasor(time, rows[:, 1], FREQ, start, stop)
        out = measure.tone_phasor(time, rows[:, 2], FREQ, start, stop)
        pin.append(10 * np.log10(abs(source) ** 2 / 8 / 50 * 1e3))
        gain.append(10 * np.log10(abs(out) ** 2 / 2 / 50 * 1e3) - pin[-1])
    op1db, ip1db, small = measure.p1db_from_sweep(np.array(pin), np.array(gain), small_points=len(SMALL_DBM))
    level = int(np.searchsorted(pin, ip1db))
    inside = (time >= starts[level]) & (time <= stops[level])
    # the base current averaged over whole cycles, since the instantaneous one is mostly capacitive
    base = [measure.window_mean(time, rows[:, column], FREQ, starts[level], stops[level]) for column in (5, 6)]
    return {"op1db_dbm": op1db, "ip1db_dbm": ip1db, "gain_db": small,
            "vce_peak_v": float(rows[inside, 3:5].max()), "ib_min_ua": float(min(base) * 1e6)}


def sweep_round(session, states, levels):
    """One state of each half at once, as separate runs, with the levels given for each.

    A state that a near sweep leaves short of 1 dB of compression is swept again over the wide levels.
    """
    names = [f"tone_{c1}_{c2}" for c1, c2 in states]
    session.run_together([(name, deck(c1, c2, name, level), ["benches/element_top.spice"])
                          for name, (c1, c2), level in zip(names, states, levels)])
    figures = []
    for name, (c1, c2), level in zip(names, states, levels):
        try:
            figures.append(state_figures(read_rows(session.path(f"{name}.txt"), 7), level))
        except measure.MeasureError as failure:
            wide = np.concatenate([SMALL_DBM, WIDE_DBM])
            if "not compressed" not in str(failure) or np.array_equal(level, wide):
                raise
            session.run(f"{name}_wide", deck(c1, c2, f"{name}_wide", wide), parents=["benches/element_top.spice"])
            figures.append(state_figures(read_rows(session.path(f"{name}_wide.txt"), 7), wide))
    return figures


def run(session, report=print):
    """Two halves of the states at once: each sweeps its first state wide and its second near that one."""
    halves = [STATES[0::2], STATES[1::2]]
    wide = np.concatenate([SMALL_DBM, WIDE_DBM])
    first = sweep_round(session, [half[0] for half in halves], [wide, wide])
    near = [np.concatenate([SMALL_DBM, np.round(figures["ip1db_dbm"] * 2) / 2 + NEAR_DBM]) for figures in first]
    second = sweep_round(session, [half[1] for half in halves], near)

    worst = {"op1db_dbm": np.inf, "vce_peak_v": -np.inf, "ib_min_ua": np.inf}
    for (c1, c2), figures in zip([half[0] for half in halves] + [half[1] for half in halves], first + second):
        report(f"state c1 {c1} c2 {c2}: gain {figures['gain_db']:.2f} dB, OP1dB {figures['op1db_dbm']:.2f} dBm "
               f"at {figures['ip1db_dbm']:.2f} dBm in, peak Vce {figures['vce_peak_v']:.3f} V, "
               f"least Ib {figures['ib_min_ua']:.1f} uA")
        worst["op1db_dbm"] = min(worst["op1db_dbm"], figures["op1db_dbm"])
        worst["vce_peak_v"] = max(worst["vce_peak_v"], figures["vce_peak_v"])
        worst["ib_min_ua"] = min(worst["ib_min_ua"], figures["ib_min_ua"])
    for name, value in worst.items():
        report(f"{name} = {value:.6g}")
    return worst


def main():
    try:
        run(Session.from_signoff())
    except (SimulationError, measure.MeasureError) as failure:
        print(f"p1db failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
