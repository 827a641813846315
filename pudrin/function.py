# ============================================================================
# function.py  Whole element with its logic: scan, wake-up, stepped states
# ============================================================================
import re
import subprocess
import sys

import numpy as np

from . import element, measure, scan
from .ngspice import PARENTS, ROOT, Session, SimulationError, read_rows

FREQ = element.FREQ
STATES = [0, 4, 8, 12, 16, 20, 24, 28]
# Wake-up runs load two entries, change the state twice while disabled, then enable at the first.
# A wake-up can be split into runs over parts of its windows, each with the final window. One run
# each serves: split in two, the runs took fewer points each but, with more processes sharing the
# cores of CI, no less time. Step runs are enabled from the start and step through half the
# states each.
WAKE_RUNS = [(0, 16), (16, 0)]
WAKE_PARTS = 1
STEP_RUNS = [STATES[:4], STATES[4:]]
DWELL = 200e-9
ENABLE_AFTER = 100e-9
# en of a step run rises once the supply is up, well before the scan
STEP_ENABLE = 10e-9
# the loads ring down with a time constant near 0.1 ns, so a window settles for 0.4 ns before the read
WINDOW = 0.7e-9
READ = 0.25e-9
# A wake-up window is compared only with the final wake-up window, of the same form, so its ring-up
# cancels: it settles for 0.15 ns and reads three periods.
WAKE_WINDOW = 0.35e-9
WAKE_READ = 3 / FREQ
# gear damps a 28 GHz tone unless it takes about 80 points a period; trapezoidal
# integration holds the amplitude within 0.05 dB at about 55
METHOD = "trap"
# KLU solves the element's matrix about 10 % faster than the default solver, with the same figures.
# A tone window is limited by the truncation error. The step runs keep reltol 1e-4, since at 3e-4
# the stepped states moved by up to 3.2 degrees against small-signal. Wake-up is a ratio to a window
# of the same run, so its runs take 3e-4 and 30 % fewer points.
STEP_RELTOL = 1e-4
WAKE_RELTOL = 3e-4
RAMP = 50e-12
TONE_DBM = -25.0
# wake-up windows every 10 ns up to 200 ns after enable, and the final one well after
WAKE_WINDOWS = np.append(np.arange(10, 201, 10), 490) * 1e-9
TOL_DB = 1.0
TOL_DEG = 3.0
EDGE = 100e-12
BITS = element.BITS


def wake_plan(entries, first, other, part=0, parts=WAKE_PARTS):
    """Scan stimulus, enable and the wake-up windows of one part of the runs that wake the element at `first`.

    Part k of n reads the k-th of n runs of the windows before the final one, and the final one.
    """
    if not 0 <= part < parts:
        raise SimulationError(f"part {part} of {parts} does not exist")
    waves, events = scan.stimulus(entries, 0, [other, first, first, first], dwell=DWELL)
    enable = events["update1"] + ENABLE_AFTER
    wake = enable + np.append(np.array_split(WAKE_WINDOWS[:-1], parts)[part], WAKE_WINDOWS[-1])
    if wake[-1] + WAKE_WINDOW > events["stop"]:
        raise SimulationError("the wake-up windows run past the end of the run")
    return waves, events, enable, [(start, WAKE_WINDOW) for start in wake]


def step_plan(entries, states):
    """Scan stimulus, enable and one full window near the end of every state's dwell."""
    waves, events = scan.stimulus(entries, 0, list(states), dwell=DWELL)
    starts = [events[f"update{k}"] + DWELL - WINDOW - 10e-9 for k in range(len(states))]
    return waves, events, STEP_ENABLE, [(start, WINDOW) for start in starts]


def gate_pwl(windows):
    points = ["0 0"]
    for start, length in sorted(windows):
        points += [f"{start:.12g} 0", f"{start + RAMP:.12g} 1", f"{start + length - RAMP:.12g} 1",
                   f"{start + length:.12g} 0"]
    return " ".join(points)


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


def transient_deck(session, plan, name, vvp, reltol):
    waves, events, enable, windows = plan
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
            f".options method={METHOD} reltol={reltol:g} klu",
            f".tran {1 / FREQ / 20:.4g} {events['stop']:.12g} 0 5n",
            ".control", "run", "set wr_singlescale", f"wrdata {name}.txt v(src) v(rfout)",
            "rusage trantime accept rejected", ".endc"])


def transients(session, table, wake_runs=WAKE_RUNS, step_runs=STEP_RUNS):
    """Wake-up and step runs, all at once, each loading its own entries.

    Returns, for every wake-up, the windows' times after enable and their S21 each divided by the
    final window of its own run, ending in the final window at 1; and for every step run the S21
    of its states.
    """
    if sum(step_runs, []) != STATES:
        raise SimulationError("the step runs must hold the stepped states once each, in order")
    vvp = build_logic(session)
    plans, decks = [], []
    for index, (first, other) in enumerate(wake_runs):
        for part in range(WAKE_PARTS):
            plan = wake_plan([(state, *table[state]) for state in (first, other)], first, other, part)
            plans.append(plan)
            name = f"wake{index}_{part}"
            decks.append((name, transient_deck(session, plan, name, vvp, WAKE_RELTOL), PARENTS))
    for index, states in enumerate(step_runs):
        plan = step_plan([(state, *table[state]) for state in states], states)
        plans.append(plan)
        decks.append((f"step{index}", transient_deck(session, plan, f"step{index}", vvp, STEP_RELTOL), PARENTS))
    for text in session.run_together(decks):
        if re.search(r"(?im)^.*d_cosim.*error", text):
            raise SimulationError("d_cosim reported an error")

    results = []
    for (name, _, _), (_, _, enable, windows) in zip(decks, plans):
        rows = read_rows(session.path(f"{name}.txt"), 3)
        if name.startswith("wake"):
            s21 = np.array([window_s21(rows, start, length, WAKE_READ) for start, length in windows])
            results.append((np.array([start for start, _ in windows]) - enable, s21))
        else:
            results.append(np.array([window_s21(rows, start, length) for start, length in windows]))
    split = len(wake_runs) * WAKE_PARTS
    wakes = [join_parts(results[first:first + WAKE_PARTS]) for first in range(0, split, WAKE_PARTS)]
    return wakes, results[split:]


def join_parts(parts):
    """One wake-up from its runs: each run's windows over its own final window, then the final at 1."""
    finals = [times[-1] for times, _ in parts]
    if not np.allclose(finals, finals[0], rtol=1e-9, atol=0):
        raise SimulationError("the runs of one wake-up end on different final windows")
    times = np.concatenate([times[:-1] for times, _ in parts] + [[finals[0]]])
    ratios = np.concatenate([s21[:-1] / s21[-1] for _, s21 in parts] + [[1.0 + 0j]])
    order = np.argsort(times, kind="stable")
    if np.any(np.diff(times[order]) <= 0):
        raise SimulationError("two runs of one wake-up read the same window")
    return times[order], ratios[order]


def measure_amplitude():
    return 2 * np.sqrt(2 * 50 * 10 ** (TONE_DBM / 10) / 1e3)


def window_s21(rows, start, length=WINDOW, read=READ):
    """Transmission over the read window at the end of a tone window, from the source and output phasors."""
    time = rows[:, 0]
    read = (start + length - read - RAMP, start + length - RAMP)
    source = measure.tone_phasor(time, rows[:, 1], FREQ, *read)
    out = measure.tone_phasor(time, rows[:, 2], FREQ, *read)
    return 2 * out / source


def small_signal(session, pairs):
    _, s21 = element.element_s(session, pairs)
    return s21


def compare(tran, small):
    error_db = measure.db20(tran) - measure.db20(small)
    error_deg = measure.wrap_deg(np.degrees(np.angle(tran / small)))
    ok = (np.abs(error_db) <= TOL_DB) & (np.abs(error_deg) <= TOL_DEG)
    return ok, error_db, error_deg


def run(session, report=print):
    table = element.nominal_pairs()
    wakes, steps = transients(session, table)
    small = small_signal(session, [table[state] for state in STATES])

    stepped = np.concatenate(steps)
    wakeups = [measure.settle_time(times, s21, s21[-1], TOL_DB, TOL_DEG) for times, s21 in wakes]
    ok, error_db, error_deg = compare(stepped, small)

    for state, good, delta_db, delta_deg, value in zip(STATES, ok, error_db, error_deg, stepped):
        pair = table[state]
        report(f"state {state:2d} codes {pair[0]:3d} {pair[1]:3d}: |S21| {measure.db20(value):6.2f} dB, "
               f"against small-signal {delta_db:+.2f} dB {delta_deg:+.2f} deg {'ok' if good else 'MISSED'}")
    for (first, _), wakeup, (times, s21) in zip(WAKE_RUNS, wakeups, wakes):
        report(f"wake-up to state {first}: {wakeup * 1e9:.0f} ns")
        report("  window ns, dB and deg from final: " + ", ".join(
            f"{time * 1e9:.0f} {measure.db20(value):+.2f} {np.degrees(np.angle(value)):+.1f}"
            for time, value in zip(times[:-1], s21[:-1] / s21[-1])))
    report(f"states_ok = {int(ok.sum())}")
    report(f"wakeup_ns = {max(wakeups) * 1e9:.6g}")
    return int(ok.sum()), max(wakeups)


def main():
    try:
        run(Session.from_signoff())
    except (SimulationError, measure.MeasureError) as failure:
        print(f"function failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
