# ============================================================================
# hold.py  Final-test trim held at the corner's temperature and supply
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import element, finaltest, kit, measure

PUSH_V = 0.010
PUSHED = "pushed"
GRID_PARTS = 2


# ---------------------------------------------------------------------------
# Supply pushing
# ---------------------------------------------------------------------------

def phase_shifts(s21, pushed):
    """Wrapped phase change of each state from S21 at the corner to S21 at the raised supply, in deg."""
    try:
        s21 = np.asarray(s21, dtype=complex)
        pushed = np.asarray(pushed, dtype=complex)
    except (TypeError, ValueError):
        raise measure.MeasureError("S21 that is not a list of numbers") from None
    if s21.ndim != 1 or s21.size == 0 or s21.shape != pushed.shape:
        raise measure.MeasureError(f"states of shape {s21.shape} at the corner against {pushed.shape} pushed")
    if not (np.all(np.isfinite(s21)) and np.all(np.isfinite(pushed))):
        raise measure.MeasureError("a state's S21 is not a number")
    if np.any(s21 == 0) or np.any(pushed == 0):
        raise measure.MeasureError("a state has zero transmission")
    return measure.wrap_deg(np.degrees(np.angle(pushed)) - np.degrees(np.angle(s21)))


def pushing(s21, pushed, step_v=PUSH_V):
    """Largest phase change of any state, scaled to a 10 mV step of the supply."""
    if not step_v > 0:
        raise measure.MeasureError(f"a supply step of {step_v} V")
    return float(np.abs(phase_shifts(s21, pushed)).max() * 0.010 / step_v)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def progress(step):
    print(f"hold: {step}", flush=True)


def states_at(sessions, pairs, together):
    """S21 of the whole element at the pairs, in each session; at once in two ngspice runs if asked."""
    if not together:
        return [element.element_s(session, pairs)[1] for session in sessions]
    with ThreadPoolExecutor(max_workers=len(sessions)) as pool:
        runs = [pool.submit(element.element_s, session, pairs) for session in sessions]
        return [run.result()[1] for run in runs]


def report_states(report, pairs, s21, shifts):
    for k, ((c1, c2), value, shift) in enumerate(zip(pairs, s21, shifts)):
        report(f"state {k:2d}: c1 {c1:3d} c2 {c2:3d}  |S21| {measure.db20(value):6.2f} dB  "
               f"phase {np.degrees(np.angle(value)):7.2f} deg  pushed {shift:+6.3f} deg")


def run(session, report=print, step=progress, grid_parts=GRID_PARTS, together=True):
    part = finaltest.trim_at_final_test(session, step, grid_parts)
    pairs = part.pairs
    at_final_test = part.composed[tuple(np.array(pairs).T)]

    # the corner as given, and the same corner 10 mV up
    pushed_session = session.at(session.folder / PUSHED, vdd=session.vdd + PUSH_V)
    s21, pushed = states_at([session, pushed_session], pairs, together)
    step(f"whole element at {len(pairs)} pairs, at {session.vdd:g} V and {pushed_session.vdd:g} V")
    shifts = phase_shifts(s21, pushed)
    element.write_trim_table(session.folder / "trim_table.csv", pairs, s21)

    figures = {
        "rms_phase_err_deg": measure.rms_phase_error(s21),
        "gain_spread_db": measure.gain_spread(s21),
        "s21_min_db": float(measure.db20(s21).min()),
        "pushing_deg_per_10mv": pushing(s21, pushed),
        "trim_rms_phase_err_deg": measure.rms_phase_error(at_final_test),
        "trim_gain_spread_db": measure.gain_spread(at_final_test),
        "trim_s21_min_db": float(measure.db20(at_final_test).min()),
        "trim_floor_db": part.floor,
        "trim_grid_fit_named": part.named,
        "trim_grid_fit_transposed": part.transposed,
        "trim_tap1_min_v": float(part.taps[0].min()), "trim_tap1_max_v": float(part.taps[0].max()),
        "trim_vmid_v": part.vmid, "trim_tap_select_mv": part.select_mv,
    }
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    report_states(report, pairs, s21, shifts)
    return figures


def main(argv=None):
    args = kit.bench_parser("Trim the element at final test and hold it at the corner").parse_args(argv)
    return kit.run_bench("hold", run, args)


if __name__ == "__main__":
    sys.exit(main())
