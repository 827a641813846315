# ============================================================================
# p1db.py  Output 1 dB compression from a stepped transient tone
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import element, finaltest, kit, measure
from .ngspice import read_rows

FREQ = 28e9
# ngspice processes of one run at most, in the grid, the gains and the sweeps alike
JOBS = 4
SMALL_DBM = [-36.0]
# One sweep in steps of 2 dB from -21 to +1 dBm in covers the judged states at every corner in a
# single run each: they compress by 1 dB at -15 to 0 dBm in (states whose loads expand hold their
# gain far higher). Three shorter sweeps one after another, each only for the states that the one
# before left short, took twice the time at slow_cold. A state compressed by 1 dB already at its
# first level is swept again below, overlapping the first sweep by two levels, because a state that
# compresses right at the edge reads on either side of it from one run to the next. A state not
# compressed by 1 dB at +1 dBm in fails.
SWEEP_DBM = np.arange(-21.0, 1.5, 2.0)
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
# Near a notch of S21 a cancellation magnifies the integration error of the tone: at fast_hot the
# state (67, 78) reads 1.6 dB under its S21 with this step, and 0.2 dB with a quarter of it. Every
# state's small-signal level is held to the element's own S21 at the corner.
TONE_DB = 0.5
Q1 = "@q.xdut.xdrv.xcore.xq1.qnpn13g2[ib]"
Q2 = "@q.xdut.xdrv.xcore.xq2.qnpn13g2[ib]"
PROBES = f"v(src) v(rfout) v(xdut.xdrv.c1) v(xdut.xdrv.c2) {Q1} {Q2}"


def source_volts(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes pin_dbm available."""
    return 2 * np.sqrt(2 * 50 * 10 ** (np.asarray(pin_dbm) / 10) / 1e3)


# ---------------------------------------------------------------------------
# States that a part carries
# ---------------------------------------------------------------------------

def _derivative(values, coordinates, axis):
    """Central differences along one axis over uneven coordinates, one-sided at both ends."""
    values = np.moveaxis(values, axis, 0)
    x = np.asarray(coordinates, dtype=float).reshape((-1,) + (1,) * (values.ndim - 1))
    slope = np.empty_like(values)
    slope[1:-1] = (values[2:] - values[:-2]) / (x[2:] - x[:-2])
    slope[0] = (values[1] - values[0]) / (x[1] - x[0])
    slope[-1] = (values[-1] - values[-2]) / (x[-1] - x[-2])
    return np.moveaxis(slope, 0, axis)


def phase_slopes(s21, taps):
    """Magnitude of the gradient of the unwrapped phase of S21 over both tap voltages, in deg/V.

    s21[i, j] is the composed S21 with the C1 code i and the C2 code j; taps[0] and taps[1] are
    the tap voltages of every C1 and C2 code, rising with the code.
    """
    s21 = np.asarray(s21)
    taps = np.asarray(taps)
    if s21.ndim != 2 or s21.shape[0] != s21.shape[1] or len(s21) < 2:
        raise measure.MeasureError(f"an S21 grid of shape {s21.shape} is not a square of codes")
    if taps.shape != (2, len(s21)):
        raise measure.MeasureError(f"taps of shape {taps.shape} do not fit a grid of shape {s21.shape}")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0) or not np.all(np.isfinite(taps)):
        raise measure.MeasureError("the S21 grid or the taps hold a value that is not a finite number")
    if np.any(np.diff(taps, axis=1) <= 0):
        raise measure.MeasureError("the tap voltages do not rise with the code")
    phase = np.degrees(np.angle(s21))
    along_c1 = _derivative(np.unwrap(phase, period=360, axis=0), taps[0], axis=0)
    along_c2 = _derivative(np.unwrap(phase, period=360, axis=1), taps[1], axis=1)
    return np.hypot(along_c1, along_c2)


def _check_pairs(pairs, codes):
    if len(pairs) != measure.STATES:
        raise measure.MeasureError(f"a trim of {len(pairs)} states, not {measure.STATES}")
    if any(not 0 <= code < codes for pair in pairs for code in pair):
        raise measure.MeasureError(f"a trimmed code lies outside 0 to {codes - 1}")


def steepest_state(pairs, slopes):
    """Index of the trimmed state whose phase moves fastest with its tap voltages."""
    slopes = np.asarray(slopes, dtype=float)
    _check_pairs(pairs, len(slopes))
    at_pairs = np.array([slopes[c1, c2] for c1, c2 in pairs])
    if not np.all(np.isfinite(at_pairs)):
        raise measure.MeasureError("a phase slope is not a number")
    return int(np.argmax(at_pairs))


def judged_states(pairs, gains_db, slopes):
    """The trimmed states of least and greatest gain and the steepest one, as (state, reasons) in that order."""
    gains_db = np.asarray(gains_db, dtype=float)
    _check_pairs(pairs, len(slopes))
    if gains_db.shape != (measure.STATES,) or not np.all(np.isfinite(gains_db)):
        raise measure.MeasureError(f"the gains must be {measure.STATES} finite numbers")
    picks = [(int(np.argmin(gains_db)), "least gain"), (int(np.argmax(gains_db)), "greatest gain"),
             (steepest_state(pairs, slopes), "steepest phase")]
    judged = {}
    for state, reason in picks:
        judged.setdefault(state, []).append(reason)
    return list(judged.items())


def corner_gains(session, pairs, jobs):
    """|S21| in dB of the whole element at each pair, at the session's own corner, over `jobs` processes."""
    shares = [list(share) for share in np.array_split(np.arange(len(pairs)), jobs) if len(share)]
    parts = [session.at(session.folder / f"gain{part}") for part in range(len(shares))]
    with ThreadPoolExecutor(len(shares)) as pool:
        s21 = pool.map(lambda part, share: element.element_s(part, [pairs[k] for k in share])[1], parts, shares)
        return np.concatenate([measure.db20(values) for values in s21])


def trimmed_states(session, report=print, jobs=JOBS):
    """Trim the part at final test, then pick and report the states to judge at the session's corner.

    Returns the states' code pairs and their small-signal gains in dB at the corner.
    """
    part = finaltest.trim_at_final_test(session, lambda step: report(f"final test: {step}"), grid_parts=jobs)
    slopes = phase_slopes(part.composed, part.taps)
    # Gains come from the whole element's small-signal S21 at this corner, not from the composition
    # at final test: the 32 operating points take about half a minute over four processes.
    gains = corner_gains(session, part.pairs, jobs)
    judged = judged_states(part.pairs, gains, slopes)
    for state, reasons in judged:
        c1, c2 = part.pairs[state]
        report(f"judged state {state} (c1 {c1}, c2 {c2}) for its {' and '.join(reasons)}: "
               f"{gains[state]:.2f} dB at this corner, phase slope {slopes[c1, c2]:.0f} deg/V at final test")
    return [part.pairs[state] for state, _ in judged], [float(gains[state]) for state, _ in judged]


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


class ToneError(measure.MeasureError):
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


def sweep(session, states, levels, tag="", dwell_scale=1, jobs=JOBS):
    """Each state as a run of its own, jobs at once; the figures or failure of each."""
    names = [f"tone_{c1}_{c2}{tag}" for c1, c2 in states]
    decks = [(name, deck(c1, c2, name, level, dwell_scale), ["benches/element_top.spice"])
             for name, (c1, c2), level in zip(names, states, levels)]
    for first in range(0, len(decks), jobs):
        session.run_together(decks[first:first + jobs])
    results = []
    for name, level in zip(names, levels):
        try:
            results.append(state_figures(read_rows(session.path(f"{name}.txt"), 7), level, dwell_scale))
        except (NotCompressed, CompressedAtFirst) as failure:
            results.append(failure)
    return results


def run(session, report=print, states=None, dwell_scale=1, jobs=JOBS, small_signal_db=None):
    """The part's own states over one sweep, and again below it where the sweep began too high.

    The states are those of the part's trim at final test unless given. The tone's small-signal
    gain of each state must read its small-signal S21, where that is known.
    """
    if states is None:
        states, small_signal_db = trimmed_states(session, report, jobs)
    first = np.concatenate([SMALL_DBM, SWEEP_DBM])
    results = sweep(session, states, [first] * len(states), dwell_scale=dwell_scale, jobs=jobs)
    again = [k for k, result in enumerate(results) if isinstance(result, CompressedAtFirst)]
    if again:
        levels = [np.concatenate([SMALL_DBM, LOW_DBM])] * len(again)
        for k, result in zip(again, sweep(session, [states[k] for k in again], levels, tag="_again",
                                          dwell_scale=dwell_scale, jobs=jobs)):
            results[k] = result

    # every state is reported before a failure is raised, so that the others' figures are kept
    worst = {"op1db_dbm": np.inf, "vce_peak_v": -np.inf, "ib_min_ua": np.inf}
    failed = []
    for k, ((c1, c2), figures) in enumerate(zip(states, results)):
        if isinstance(figures, Exception):
            failed.append(type(figures)(f"state c1 {c1} c2 {c2} {figures}"))
            report(f"state c1 {c1} c2 {c2}: {figures}")
            continue
        report(f"state c1 {c1} c2 {c2}: gain {figures['gain_db']:.2f} dB, OP1dB {figures['op1db_dbm']:.2f} dBm "
               f"at {figures['ip1db_dbm']:.2f} dBm in, peak Vce {figures['vce_peak_v']:.3f} V, "
               f"least Ib {figures['ib_min_ua']:.1f} uA")
        if small_signal_db is not None and abs(figures["gain_db"] - small_signal_db[k]) > TONE_DB:
            failed.append(ToneError(f"state c1 {c1} c2 {c2}: the tone reads {figures['gain_db']:.2f} dB of "
                                    f"small-signal gain against {small_signal_db[k]:.2f} dB of S21"))
        worst["op1db_dbm"] = min(worst["op1db_dbm"], figures["op1db_dbm"])
        worst["vce_peak_v"] = max(worst["vce_peak_v"], figures["vce_peak_v"])
        worst["ib_min_ua"] = min(worst["ib_min_ua"], figures["ib_min_ua"])
    if failed:
        raise failed[0]
    for name, value in worst.items():
        report(f"{name} = {value:.6g}")
    return worst


def main(argv=None):
    parser = kit.bench_parser("Output 1 dB compression of the element")
    parser.add_argument("--dwell-scale", type=float, default=1, help="stretch the settling of every level")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, 1 to {JOBS}")
    args = parser.parse_args(argv)
    if args.dwell_scale < 1:
        parser.error("the dwell scale must be at least 1")
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"the jobs must be 1 to {JOBS}")
    return kit.run_bench("p1db", run, args, dwell_scale=args.dwell_scale, jobs=args.jobs)


if __name__ == "__main__":
    sys.exit(main())
