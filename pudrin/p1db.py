# ============================================================================
# p1db.py  Output 1 dB compression from a stepped transient tone
# ============================================================================
import csv
import sys

import numpy as np

from . import kit, measure
from .ngspice import ROOT, SimulationError, read_rows

FREQ = 28e9
CORNER_STATES = [(0, 0), (127, 127), (32, 96), (96, 32)]
NOMINAL = ROOT / "pudrin" / "nominal_table.csv"
SMALL_DBM = [-36.0]
# The states compress at -22 to -12 dBm in over the corners and the load generations, so one
# sweep in steps of 2 dB serves them all. A state that it leaves short of 1 dB of compression, or
# compressed by 1 dB already at its first level, is swept again above or below. Each second sweep
# overlaps the first by two levels, because a state that compresses by 1 dB right at the edge
# reads on either side of it from one run to the next. The states whose loads expand hold their
# gain until about -3 dBm in at tt, so a state still short of 1 dB after the upper sweep is swept
# once more, to +1 dBm; the heavily driven levels cost time, so only that state takes them.
SWEEP_DBM = np.arange(-23.0, -10.5, 2.0)
HIGH_DBM = np.arange(-13.0, -2.5, 2.0)
HIGHER_DBM = np.arange(-5.0, 1.5, 2.0)
LOW_DBM = np.arange(-31.0, -18.5, 2.0)
# the loads ring down in about 0.1 ns, longer near resonance: the small-signal level settles for
# 1.2 ns, and each later step of 2 dB for 0.19 ns before its read. A dwell scale stretches both
# settling times and keeps the read window.
FIRST = 1.0e-9
DWELL = 0.4e-9
# A compressed tone carries strong harmonics, which pull a fit of the fundamental alone by up to
# 0.15 dB as the window slides along the tone. The read spans whole periods and fits the harmonics.
READ = 6 / FREQ
HARMONICS = 3
EDGE = 50e-12
STEP = 1 / FREQ / 16
Q1 = "@q.xdut.xdrv.xcore.xq1.qnpn13g2[ib]"
Q2 = "@q.xdut.xdrv.xcore.xq2.qnpn13g2[ib]"
PROBES = f"v(src) v(rfout) v(xdut.xdrv.c1) v(xdut.xdrv.c2) {Q1} {Q2}"


def source_volts(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes pin_dbm available."""
    return 2 * np.sqrt(2 * 50 * 10 ** (np.asarray(pin_dbm) / 10) / 1e3)


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------

def extreme_states(path=NOMINAL):
    """Code pairs of the nominal states of least and greatest small-signal gain, by column name."""
    try:
        lines = [line for line in open(path, newline="") if line.strip() and not line.lstrip().startswith("#")]
    except OSError as failure:
        raise SimulationError(f"cannot read {path}: {failure}") from None
    table = csv.DictReader(lines)
    missing = {"state", "c1", "c2", "gain_db"} - set(table.fieldnames or [])
    if missing:
        raise SimulationError(f"{path} has no column {', '.join(sorted(missing))}")
    try:
        rows = [(int(row["c1"]), int(row["c2"]), float(row["gain_db"])) for row in table]
    except (TypeError, ValueError):
        raise SimulationError(f"{path}: a row is not a pair of codes and a gain") from None
    if len(rows) != measure.STATES:
        raise SimulationError(f"{path} holds {len(rows)} states")
    gains = np.array([gain for _, _, gain in rows])
    if not np.all(np.isfinite(gains)):
        raise SimulationError(f"{path} holds a gain that is not a number")
    if any(not 0 <= code < 128 for c1, c2, _ in rows for code in (c1, c2)):
        raise SimulationError(f"{path} holds a code outside 0 to 127")
    return [rows[int(np.argmin(gains))][:2], rows[int(np.argmax(gains))][:2]]


def judged_states(path=NOMINAL):
    """The corners of the code plane, then the nominal states of least and greatest gain."""
    states = list(CORNER_STATES)
    for pair in extreme_states(path):
        if pair not in states:
            states.append(pair)
    return states


# ---------------------------------------------------------------------------
# Stepped tone
# ---------------------------------------------------------------------------

def windows(levels, dwell_scale=1):
    """Start and stop of the read window of every level."""
    ends = FIRST * dwell_scale + DWELL * dwell_scale * np.arange(1, len(levels) + 1)
    return ends - READ, ends


def amplitude_pwl(levels, dwell_scale=1):
    points = [(0.0, source_volts(levels[0]))]
    for k, level in enumerate(levels[1:], start=1):
        change = (FIRST + DWELL * k) * dwell_scale
        points += [(change, points[-1][1]), (change + EDGE, source_volts(level))]
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def tone(name, levels, probes, dwell_scale=1):
    """Deck lines of the stepped tone from 50 ohm into rfin, 50 ohm on rfout, and the run writing name.txt."""
    stop = (FIRST + DWELL * len(levels)) * dwell_scale
    return [
        f"vamp amp 0 pwl({amplitude_pwl(levels, dwell_scale)})",
        f"bsrc src 0 v = v(amp) * sin(2 * 3.141592653589793 * {FREQ} * time)",
        "rsrc src rfin 50", "rload rfout 0 50",
        f".save {probes}",
        # gear damps the tone at the steps that it takes here; trapezoidal holds the amplitude
        ".options method=trap",
        f".tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        ".control", "run", "set wr_singlescale", f"wrdata {name}.txt {probes}", ".endc"]


def deck(c1, c2, name, levels, dwell_scale=1):
    return "\n".join([
        f".param c1code={c1} c2code={c2}",
        # KLU solves the element's matrix about 10 % faster than the default solver
        ".options klu",
        "vdd vdd 0 {vdd}", "ven en_drv 0 dc {vdd}", "ren en_drv en 200",
        *tone(name, levels, PROBES, dwell_scale)])


class NotCompressed(measure.MeasureError):
    pass


class CompressedAtFirst(measure.MeasureError):
    pass


def curve(rows, levels, dwell_scale=1):
    """Available input power (dBm), gain (dB), peak Vce and least base current in every level's read window."""
    time = rows[:, 0]
    starts, stops = windows(levels, dwell_scale)
    gain, pin, swing, base = [], [], [], []
    for start, stop in zip(starts, stops):
        source = measure.tone_phasor(time, rows[:, 1], FREQ, start, stop, HARMONICS)
        out = measure.tone_phasor(time, rows[:, 2], FREQ, start, stop, HARMONICS)
        pin.append(10 * np.log10(abs(source) ** 2 / 8 / 50 * 1e3))
        gain.append(10 * np.log10(abs(out) ** 2 / 2 / 50 * 1e3) - pin[-1])
        inside = (time >= start) & (time <= stop)
        swing.append(rows[inside, 3:5].max())
        # averaged over whole cycles, since the instantaneous base current is mostly capacitive
        base.append(min(measure.window_mean(time, rows[:, column], FREQ, start, stop) for column in (5, 6)))
    return np.array(pin), np.array(gain), np.array(swing), np.array(base)


def state_figures(rows, levels, dwell_scale=1, small=len(SMALL_DBM)):
    """Gain at every level, P1dB, and the peak Vce and least base current at P1dB.

    The first `small` levels give the small-signal gain. The swing and the base current are read
    over every level's window and interpolated to the input power of 1 dB compression.
    """
    pin, gain, swing, base = curve(rows, levels, dwell_scale)
    if np.mean(gain[:small]) - gain[-1] < 1.0:
        raise NotCompressed(f"not compressed by 1 dB at {pin[-1]:.1f} dBm in")
    if np.mean(gain[:small]) - gain[small] >= 1.0:
        raise CompressedAtFirst(f"compressed by 1 dB already at {pin[small]:.1f} dBm in")
    op1db, ip1db, small_gain = measure.p1db_from_sweep(pin, gain, small_points=small)
    return {"op1db_dbm": op1db, "ip1db_dbm": ip1db, "gain_db": small_gain,
            "vce_peak_v": float(np.interp(ip1db, pin, swing)), "ib_min_ua": float(np.interp(ip1db, pin, base) * 1e6)}


def sweep(session, states, levels, tag="", dwell_scale=1, jobs=None):
    """Each state as a run of its own, jobs at once (all by default); the figures or failure of each."""
    names = [f"tone_{c1}_{c2}{tag}" for c1, c2 in states]
    decks = [(name, deck(c1, c2, name, level, dwell_scale), ["benches/element_top.spice"])
             for name, (c1, c2), level in zip(names, states, levels)]
    batch = jobs or len(decks)
    for first in range(0, len(decks), batch):
        session.run_together(decks[first:first + batch])
    results = []
    for name, level in zip(names, levels):
        try:
            results.append(state_figures(read_rows(session.path(f"{name}.txt"), 7), level, dwell_scale))
        except (NotCompressed, CompressedAtFirst) as failure:
            results.append(failure)
    return results


def run(session, report=print, states=None, dwell_scale=1, jobs=None):
    """Every state at once over one sweep, and again above or below it where the sweep missed.

    A state still short of 1 dB of compression after the upper sweep is swept a third time, higher.
    """
    states = judged_states() if states is None else states
    first = np.concatenate([SMALL_DBM, SWEEP_DBM])
    results = sweep(session, states, [first] * len(states), dwell_scale=dwell_scale, jobs=jobs)
    again = [k for k, result in enumerate(results) if isinstance(result, Exception)]
    if again:
        levels = [np.concatenate([SMALL_DBM, HIGH_DBM if isinstance(results[k], NotCompressed) else LOW_DBM])
                  for k in again]
        higher = []
        for k, result in zip(again, sweep(session, [states[k] for k in again], levels, tag="_again",
                                          dwell_scale=dwell_scale, jobs=jobs)):
            if isinstance(result, NotCompressed) and isinstance(results[k], NotCompressed):
                higher.append(k)
            elif isinstance(result, Exception):
                raise result
            results[k] = result
        if higher:
            levels = [np.concatenate([SMALL_DBM, HIGHER_DBM])] * len(higher)
            for k, result in zip(higher, sweep(session, [states[k] for k in higher], levels, tag="_higher",
                                               dwell_scale=dwell_scale, jobs=jobs)):
                if isinstance(result, Exception):
                    raise result
                results[k] = result

    worst = {"op1db_dbm": np.inf, "vce_peak_v": -np.inf, "ib_min_ua": np.inf}
    for (c1, c2), figures in zip(states, results):
        report(f"state c1 {c1} c2 {c2}: gain {figures['gain_db']:.2f} dB, OP1dB {figures['op1db_dbm']:.2f} dBm "
               f"at {figures['ip1db_dbm']:.2f} dBm in, peak Vce {figures['vce_peak_v']:.3f} V, "
               f"least Ib {figures['ib_min_ua']:.1f} uA")
        worst["op1db_dbm"] = min(worst["op1db_dbm"], figures["op1db_dbm"])
        worst["vce_peak_v"] = max(worst["vce_peak_v"], figures["vce_peak_v"])
        worst["ib_min_ua"] = min(worst["ib_min_ua"], figures["ib_min_ua"])
    for name, value in worst.items():
        report(f"{name} = {value:.6g}")
    return worst


def main(argv=None):
    parser = kit.bench_parser("Output 1 dB compression of the element")
    parser.add_argument("--dwell-scale", type=float, default=1, help="stretch the settling of every level")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: every state)")
    args = parser.parse_args(argv)
    if args.dwell_scale < 1 or (args.jobs is not None and args.jobs < 1):
        parser.error("the dwell scale and the jobs must be at least 1")
    try:
        run(kit.bench_session(args), dwell_scale=args.dwell_scale, jobs=args.jobs)
    except (SimulationError, measure.MeasureError) as failure:
        print(f"p1db failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
