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
# The states compress at -16 to -13 dBm in over the corners, so one sweep in steps of 2 dB serves
# them all. A state that it leaves short of 1 dB of compression, or compressed by 1 dB already at
# its first level, is swept again above or below.
SWEEP_DBM = np.arange(-19.0, -10.5, 2.0)
HIGH_DBM = np.arange(-13.0, -2.5, 2.0)
LOW_DBM = np.arange(-27.0, -18.5, 2.0)
# the loads ring down in about 0.1 ns, longer near resonance: the small-signal level settles for
# 1.2 ns, and each later step of 2 dB for 0.2 ns before its read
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


class NotCompressed(measure.MeasureError):
    pass


class CompressedAtFirst(measure.MeasureError):
    pass


def state_figures(rows, levels):
    """Gain at every level, P1dB, and the peak Vce and least base current at P1dB.

    The swing and the base current are read over every level's window and interpolated to the
    input power of 1 dB compression.
    """
    time = rows[:, 0]
    starts, stops = windows(levels)
    gain, pin, swing, base = [], [], [], []
    for start, stop in zip(starts, stops):
        source = measure.tone_phasor(time, rows[:, 1], FREQ, start, stop)
        out = measure.tone_phasor(time, rows[:, 2], FREQ, start, stop)
        pin.append(10 * np.log10(abs(source) ** 2 / 8 / 50 * 1e3))
        gain.append(10 * np.log10(abs(out) ** 2 / 2 / 50 * 1e3) - pin[-1])
        inside = (time >= start) & (time <= stop)
        swing.append(rows[inside, 3:5].max())
        # averaged over whole cycles, since the instantaneous base current is mostly capacitive
        base.append(min(measure.window_mean(time, rows[:, column], FREQ, start, stop) for column in (5, 6)))
    pin, gain = np.array(pin), np.array(gain)
    small = len(SMALL_DBM)
    if np.mean(gain[:small]) - gain[-1] < 1.0:
        raise NotCompressed(f"not compressed by 1 dB at {pin[-1]:.1f} dBm in")
    if np.mean(gain[:small]) - gain[small] >= 1.0:
        raise CompressedAtFirst(f"compressed by 1 dB already at {pin[small]:.1f} dBm in")
    op1db, ip1db, small_gain = measure.p1db_from_sweep(pin, gain, small_points=small)
    return {"op1db_dbm": op1db, "ip1db_dbm": ip1db, "gain_db": small_gain,
            "vce_peak_v": float(np.interp(ip1db, pin, swing)), "ib_min_ua": float(np.interp(ip1db, pin, base) * 1e6)}


def sweep(session, states, levels, tag=""):
    """Each state as a run of its own, all at once; returns the figures or the failure of each."""
    names = [f"tone_{c1}_{c2}{tag}" for c1, c2 in states]
    session.run_together([(name, deck(c1, c2, name, level), ["benches/element_top.spice"])
                          for name, (c1, c2), level in zip(names, states, levels)])
    results = []
    for name, level in zip(names, levels):
        try:
            results.append(state_figures(read_rows(session.path(f"{name}.txt"), 7), level))
        except (NotCompressed, CompressedAtFirst) as failure:
            results.append(failure)
    return results


def run(session, report=print):
    """Every state at once over one sweep, and again above or below it where the sweep missed."""
    first = np.concatenate([SMALL_DBM, SWEEP_DBM])
    results = sweep(session, STATES, [first] * len(STATES))
    again = [k for k, result in enumerate(results) if isinstance(result, Exception)]
    if again:
        levels = [np.concatenate([SMALL_DBM, HIGH_DBM if isinstance(results[k], NotCompressed) else LOW_DBM])
                  for k in again]
        for k, result in zip(again, sweep(session, [STATES[k] for k in again], levels, tag="_again")):
            if isinstance(result, Exception):
                raise result
            results[k] = result

    worst = {"op1db_dbm": np.inf, "vce_peak_v": -np.inf, "ib_min_ua": np.inf}
    for (c1, c2), figures in zip(STATES, results):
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
