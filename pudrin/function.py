# ============================================================================
# function.py  Whole element with its logic: wake-up, switching, states
# ============================================================================
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import CubicSpline

from . import element, finaltest, measure, scan, trim
from .ngspice import ROOT, Session, SimulationError, read_rows

FREQ = element.FREQ
STATES = [0, 4, 8, 12, 16, 20, 24, 28]
BITS = element.BITS

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# A wake run loads two entries, changes the state twice while disabled and enables at the first.
# A step run is enabled from the start, and its first update steps from the codes that reset
# leaves. Every state is read once, after its wake-up or its step. Each step run carries two
# states, so that no run reads many more windows than another and the longest run sets the
# bench's time.
WAKE_RUNS = [(0, 16), (16, 0)]
STEP_RUNS = [(4, 20), (8, 24), (12, 28)]
ENABLE_AFTER = 100e-9
STEP_ENABLE = 10e-9
# Tone windows after enable at 50 ns, the stretch row's 50 ns, then every 20 ns from 100 to 200 ns,
# where the element wakes (110 to 170 ns with the tracking bias). After a step they come at 20, 40,
# 60, 80 and 120 ns: no step came within 1 dB and 3 degrees by 10 ns, and on its final-test trim
# the slow_cold part's step from state 8 to 24 (C1 up by about 50 codes) came within 3 degrees
# only at 80 ns. A settling time reads as the first window from which every later one is within
# tolerance, so a state that settles between two windows reads as the later one. The windows are
# the bench's cost (about 9 s of one core each), and CI runs it at three corners beside the other
# benches. A wake-up or step that is not within tolerance at its last window fails the bench.
WAKE_SERIES = np.concatenate([[50], np.arange(100, 201, 20)]) * 1e-9
SWITCH_SERIES = np.array([20, 40, 60, 80, 120]) * 1e-9
WAKE_DWELL = 200e-9
STEP_DWELL = 130e-9
# a run stops just after its last read, without the ring-down
STOP_AFTER = 10e-12
# the transient runs and the states' small-signal sweep, all at once
PROCESSES = 6


# ---------------------------------------------------------------------------
# Tone windows
# ---------------------------------------------------------------------------

# the loads ring down with a time constant near 0.1 ns, so a window settles for 0.4 ns before the read
WINDOW = 0.7e-9
READ = 0.25e-9
RAMP = 50e-12
TONE_DBM = -25.0
EDGE = 100e-12
# Trapezoidal steps of length h carry a tone of frequency f as one of f tan(pi f h) / (pi f h),
# so a read is compared with the small-signal S21 at that frequency. The steps over the read and
# the 0.2 ns before it, about two time constants of the loads, set it.
HISTORY = 0.2e-9
# gear damps a 28 GHz tone unless it takes about 80 points a period. Compared at the frequency that
# their steps carry, trapezoidal steps of 14 points a period read the settled element within 0.1
# degree of steps of 100 points a period, so the tolerances are loosened to cut the time points
# of a window by four. XSPICE holds trtol at 1 in these decks in any case. At slow_cold the steps
# stalled in a quiet gap after a DAC step (timestep too small at the input MIM), and at fast_hot
# the operating point of a wake run, disabled at the start, failed under KLU with the drawn vmid.
# 1 Gohm from every node to ground, which loads nothing (1 nA at a volt), lets both through; at
# 1 Tohm the slow_cold run read the settled windows within 0.03 dB and 0.4 degrees of a run at
# reltol 1e-4.
OPTIONS = "method=trap reltol=3e-4 trtol=1 abstol=1e-9 chgtol=1e-12 rshunt=1e9 klu"
TOL_DB = 1.0
TOL_DEG = 3.0
GRID_PARTS = 4


def wake_plan(first, other, table):
    """Scan stimulus, enable, window series and stop time of the run that wakes the element at `first`.

    A series is (kind, state, strobe, window starts), its kind "wake" after enable and "switch"
    after an update strobe while enabled.
    """
    entries = [(state, *table[state]) for state in (first, other)]
    waves, events = scan.stimulus(entries, 0, [other, first], dwell=WAKE_DWELL)
    enable = events["update1"] + ENABLE_AFTER
    series = [("wake", first, enable, enable + WAKE_SERIES)]
    return waves, events, enable, series, series[-1][3][-1] + WINDOW + STOP_AFTER


def step_plan(states, table):
    """Scan stimulus, enable, window series and stop time of a run stepped through `states`."""
    entries = [(state, *table[state]) for state in states]
    waves, events = scan.stimulus(entries, 0, list(states), dwell=STEP_DWELL)
    if STEP_ENABLE >= events["frame0"]:
        raise SimulationError("a step run must be enabled before the scan")
    strobes = [events[f"update{k}"] for k in range(len(states))]
    series = [("switch", state, strobe, strobe + SWITCH_SERIES) for state, strobe in zip(states, strobes)]
    for (_, state, _, starts), following in zip(series, strobes[1:]):
        if starts[-1] + WINDOW > following:
            raise SimulationError(f"the windows after state {state} run into the next update")
    return waves, events, STEP_ENABLE, series, series[-1][3][-1] + WINDOW + STOP_AFTER


def gate_pwl(windows):
    points = ["0 0"]
    for start, length in sorted(windows):
        points += [f"{start:.12g} 0", f"{start + RAMP:.12g} 1", f"{start + length - RAMP:.12g} 1",
                   f"{start + length:.12g} 0"]
    return " ".join(points)


def measure_amplitude():
    return 2 * np.sqrt(2 * 50 * 10 ** (TONE_DBM / 10) / 1e3)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def clock_source(vdd):
    """100 MHz clock as a sine through the clock driver's 100 ohm: real edges and no breakpoints."""
    return f"vclk clk_src 0 sin({vdd / 2} {vdd / 2} {1 / scan.PERIOD:.6g} {scan.PERIOD / 4:.6g} 0 -90)"


def logic_lines(vvp, vdd):
    inputs = list(scan.INPUTS)
    codes = [f"c{dac}_{bit}" for dac in (1, 2) for bit in range(BITS - 1, -1, -1)]
    outputs = ["scan_out"] + codes
    lines = [f"r{name} {name}_src {name} 100" for name in inputs]
    lines += [f"a_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] in_bridge",
              f".model in_bridge adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p",
              f"a_ctrl [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] ctrl",
              f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
              # scan_out stays digital: nothing analog reads it here, and its edges would only cost time steps
              f"a_out [{' '.join('d_' + name for name in codes)}] [{' '.join(name + '_drv' for name in codes)}] out_bridge",
              f".model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=100p t_fall=100p"]
    # code bits drive the DACs through 200 ohm, as the logic's output drivers would
    lines += [f"rd{dac}_{bit} c{dac}_{bit}_drv d{dac}_{bit} 200" for dac in (1, 2) for bit in range(BITS)]
    return lines


def build_logic(session):
    vvp = session.path("pudrin_ctrl.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/pudrin_ctrl.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return vvp.name


def transient_deck(session, plan, name, vvp):
    waves, events, enable, series, stop = plan
    windows = sorted((start, WINDOW) for *_, starts in series for start in starts)
    if any(start + length > following for (start, length), (following, _) in zip(windows, windows[1:])):
        raise SimulationError("two tone windows overlap")
    vdd = session.vdd
    sources = [line for line in scan.spice_sources(waves).splitlines() if not line.startswith("vclk ")]
    return "\n".join(
        sources + [clock_source(vdd)] + logic_lines(vvp, vdd) + [
            "vdd vdd 0 {vdd}",
            f"ven en_drv 0 pwl(0 0 {enable:.12g} 0 {enable + EDGE:.12g} {vdd})", "ren en_drv en 200",
            f"vgate gate 0 pwl({gate_pwl(windows)})",
            f"bsrc src 0 v = v(gate) * {measure_amplitude():.6g} * sin(2 * 3.141592653589793 * {FREQ} * time)",
            "rsrc src rfin 50", "rterm rfout 0 50",
            element.top_instance(),
            ".save v(src) v(rfout)",
            f".options {OPTIONS}",
            f".tran {1 / FREQ / 20:.4g} {stop:.12g} 0 5n",
            ".control", "run", "set wr_singlescale", f"wrdata {name}.txt v(src) v(rfout)",
            "rusage trantime accept rejected", ".endc"])


# ---------------------------------------------------------------------------
# Reads
# ---------------------------------------------------------------------------

def step_frequency(time, start, stop, freq=FREQ):
    """Frequency that trapezoidal steps over [start, stop] carry for a tone of freq, as a time-weighted mean."""
    time = np.asarray(time, dtype=float)
    points = time[(time >= start) & (time <= stop)]
    if points.size < 2:
        raise measure.MeasureError(f"no time steps between {start:g} and {stop:g} s")
    steps = np.diff(points)
    if np.any(steps <= 0):
        raise measure.MeasureError("time does not ascend")
    angle = np.pi * freq * steps
    if np.any(angle >= np.pi / 2):
        raise measure.MeasureError("a time step spans half a period of the tone")
    return float(freq * np.sum(steps * np.tan(angle) / angle) / np.sum(steps))


def window_read(rows, start, length=WINDOW, read=READ):
    """S21 over the read at the end of a tone window, and the frequency that its time steps carry."""
    time = rows[:, 0]
    stop = start + length - RAMP
    begin = stop - read
    source = measure.tone_phasor(time, rows[:, 1], FREQ, begin, stop)
    out = measure.tone_phasor(time, rows[:, 2], FREQ, begin, stop)
    return 2 * out / source, step_frequency(time, begin - HISTORY, stop)


class SmallSignal:
    """S21 of each state over the band, at any frequency inside it, by splines of gain and phase."""

    def __init__(self, frequencies, s21):
        frequencies = np.asarray(frequencies, dtype=float)
        s21 = np.asarray(s21, dtype=complex)
        if s21.ndim != 2 or s21.shape[1] != frequencies.size or frequencies.size < 4:
            raise SimulationError(f"small-signal S21 of shape {s21.shape} over {frequencies.size} frequencies")
        if not (np.all(np.isfinite(s21)) and np.all(s21 != 0)):
            raise SimulationError("the small-signal S21 holds zero or non-finite values")
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError("the small-signal frequencies do not ascend")
        self.band = frequencies[[0, -1]]
        self.gain = CubicSpline(frequencies, measure.db20(s21), axis=1)
        self.phase = CubicSpline(frequencies, np.unwrap(np.angle(s21), axis=1), axis=1)

    def __call__(self, index, freq):
        if not self.band[0] <= freq <= self.band[1]:
            raise SimulationError(f"{freq / 1e9:.4g} GHz lies outside the small-signal band")
        return 10 ** (self.gain(freq)[index] / 20) * np.exp(1j * self.phase(freq)[index])


def compare(ratio):
    """Each ratio of a read to its small-signal S21 within TOL_DB and TOL_DEG, with the errors."""
    ratio = np.asarray(ratio, dtype=complex)
    error_db = measure.db20(ratio)
    error_deg = measure.wrap_deg(np.degrees(np.angle(ratio)))
    return (np.abs(error_db) <= TOL_DB) & (np.abs(error_deg) <= TOL_DEG), error_db, error_deg


def settling_times(series):
    """Time of each series' first window from which every later one is within tolerance of
    small-signal, or None for a series whose last window is not.

    Each series is (state, times after its strobe, ratios of its reads to small-signal).
    """
    times = []
    for _, after, ratios in series:
        ok, _, _ = compare(ratios)
        times.append(measure.settle_time(after, ratios, 1.0, TOL_DB, TOL_DEG) if ok[-1] else None)
    return times


def worst(label, series, times):
    """The longest settling time in ns; a series that never settled, or none at all, fails."""
    if not series:
        raise SimulationError(f"no {label} was read")
    for (state, after, _), time in zip(series, times):
        if time is None:
            raise SimulationError(f"the {label} to state {state} is not within {TOL_DB:g} dB and {TOL_DEG:g} "
                                  f"degrees of small-signal at its last window, {after[-1] * 1e9:.0f} ns")
    return max(times) * 1e9


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def progress(step):
    print(f"function: {step}", flush=True)


def check_runs(wake_runs=WAKE_RUNS, step_runs=STEP_RUNS):
    states = sorted([first for first, _ in wake_runs] + [state for run in step_runs for state in run])
    if states != sorted(STATES) or len(wake_runs) + len(step_runs) + 1 > PROCESSES:
        raise SimulationError(f"the runs must read each of the states {STATES} once, in at most {PROCESSES - 1} "
                              "processes beside the small-signal sweep")


def simulate(session, table, wake_runs=WAKE_RUNS, step_runs=STEP_RUNS):
    """The runs and the states' small-signal sweep, at most PROCESSES ngspice processes at once.

    Returns the runs' plans with their records, and the small-signal S21 of STATES.
    """
    check_runs(wake_runs, step_runs)
    vvp = build_logic(session)
    plans = [wake_plan(first, other, table) for first, other in wake_runs]
    plans += [step_plan(states, table) for states in step_runs]
    names = [f"wake{index}" for index in range(len(wake_runs))] + [f"step{index}" for index in range(len(step_runs))]
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        done = [pool.submit(session.run, name, transient_deck(session, plan, name, vvp))
                for name, plan in zip(names, plans)]
        sweep = pool.submit(element.element_sweep, session, [table[state] for state in STATES], len(STATES))
        texts = [job.result() for job in done]
        _, band = sweep.result()
    for name, text in zip(names, texts):
        if re.search(r"(?im)^.*d_cosim.*error", text):
            raise SimulationError(f"{name}: d_cosim reported an error")
    records = [read_rows(session.path(f"{name}.txt"), 3) for name in names]
    return list(zip(plans, records)), SmallSignal(element.band(), band[:, :, 1, 0])


def evaluate(runs, small):
    """Reads of every series against small-signal: the states' last reads and each series' ratios."""
    last, wakes, switches = {}, [], []
    for (_, _, _, series, _), rows in runs:
        for kind, state, strobe, starts in series:
            reads = [window_read(rows, start) for start in starts]
            ratios = np.array([s21 / small(STATES.index(state), freq) for s21, freq in reads])
            last[state] = (reads[-1], ratios[-1])
            (wakes if kind == "wake" else switches).append((state, starts - strobe, ratios))
    return last, wakes, switches


def report_series(report, label, series, times):
    for (state, after, ratios), time in zip(series, times):
        settled = f"{time * 1e9:.0f} ns" if time is not None else f"not settled by {after[-1] * 1e9:.0f} ns"
        report(f"{label} to state {state}: {settled}")
        report("  window ns, dB and deg from small-signal: " + ", ".join(
            f"{at * 1e9:.0f} {measure.db20(ratio):+.2f} {np.degrees(np.angle(ratio)):+.1f}"
            for at, ratio in zip(after, ratios)))


def run(session, report=print, step=progress):
    part = finaltest.trim_at_final_test(session, step, GRID_PARTS)
    table = {state: part.pairs[state] for state in STATES}
    step(f"trimmed at {finaltest.TEMP:g} C and {finaltest.VDD:g} V, floor {part.floor:.2f} dB")
    runs, small = simulate(session, table)
    step("runs and small-signal sweep done")
    last, wakes, switches = evaluate(runs, small)

    ok, error_db, error_deg = compare([last[state][1] for state in STATES])
    for state, good, delta_db, delta_deg in zip(STATES, ok, error_db, error_deg):
        (s21, freq), _ = last[state]
        c1, c2 = table[state]
        report(f"state {state:2d} codes {c1:3d} {c2:3d}: |S21| {measure.db20(s21):6.2f} dB at {freq / 1e9:.3f} GHz, "
               f"against small-signal {delta_db:+.2f} dB {delta_deg:+.2f} deg {'ok' if good else 'MISSED'}")
    report(f"states_ok = {int(ok.sum())}")

    wake, switch = settling_times(wakes), settling_times(switches)
    report_series(report, "wake-up", wakes, wake)
    report_series(report, "step", switches, switch)
    values = {"states_ok": int(ok.sum()), "wakeup_ns": worst("wake-up", wakes, wake),
              "switch_ns": worst("step", switches, switch)}
    for name in ("wakeup_ns", "switch_ns"):
        report(f"{name} = {values[name]:.6g}")
    return values


def main():
    try:
        run(Session.from_signoff())
    except (SimulationError, measure.MeasureError, trim.GridError) as failure:
        print(f"function failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
