# ============================================================================
# vmid_wake.py  Enable to vmid settled, vmid alone with its loads
# ============================================================================
import sys

import numpy as np

from . import kit, measure
from .ngspice import BIAS, BIAS_LOADS, SimulationError, read_rows

LEAVES = ["vmid"]
BIAS_PARENTS = ["cells/bias.spice", "cells/drv_core.spice", "cells/driver.spice"]
LOAD_PARENTS = ["cells/pi_core.spice", "cells/pi_load.spice", "cells/rtps.spice"]

ENABLE = 20e-9
EDGE = 100e-12
STOP = 1.5e-6
MAX_STEP = 0.5e-9
SOURCE_STEP = 0.5e-9
TOLERANCE = 2e-3
# the last stretch of the run must hold vmid within a quarter of the tolerance
SETTLED_SPAN = 200e-9
CURRENT_TOLERANCE = 0.01


class WakeError(measure.MeasureError):
    pass


def enable_source(vdd):
    return f"ven en_drv 0 pwl(0 0 {ENABLE:.12g} 0 {ENABLE + EDGE:.12g} {vdd})"


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def rising_edge(time, enable, vdd):
    """Time at which the enable first rises through vdd/2; it must start low and end high."""
    time = measure._finite("time", time).astype(float)
    enable = measure._finite("enable", enable).astype(float)
    if time.shape != enable.shape or time.ndim != 1 or time.size < 3:
        raise WakeError("time and enable must be one-dimensional, of one length, three points or more")
    if np.any(np.diff(time) < 0):
        raise WakeError("time is not ascending")
    half = vdd / 2
    if enable[0] >= half or enable[-1] <= half:
        raise WakeError("the enable does not rise from low to high in the record")
    above = enable > half
    k = int(np.argmax(above))
    share = (half - enable[k - 1]) / (enable[k] - enable[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def settle_time(time, values, start, tolerance, settled_span=SETTLED_SPAN):
    """Time from start until values stay within tolerance of their last value.

    The record must end settled, within a quarter of the tolerance over its last settled_span, and
    must leave the band after start, so a run that never woke or is still moving fails. Returns the
    delay and the final value.
    """
    time = measure._finite("time", time).astype(float)
    values = measure._finite("values", values).astype(float)
    if time.shape != values.shape or time.ndim != 1:
        raise WakeError("time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise WakeError("time is not ascending")
    if not time[0] <= start < time[-1] - settled_span:
        raise WakeError(f"the record {time[0]:g}..{time[-1]:g} s is too short for a start at {start:g} s")
    final = values[-1]
    tail = time >= time[-1] - settled_span
    drift = np.abs(values[tail] - final).max()
    if drift > tolerance / 4:
        raise WakeError(f"still moving at the end of the record: {drift * 1e3:.3g} mV over the last "
                        f"{settled_span * 1e9:.0f} ns")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(values - final) > tolerance))
    if outside.size == 0:
        raise WakeError("the value never lies outside its band after the start: no wake-up in the record")
    k = outside[-1]
    # interpolate where the error crosses the band between the last sample outside and the next
    error_k, error_next = abs(values[k] - final), abs(values[k + 1] - final)
    share = (error_k - tolerance) / (error_k - error_next) if error_k != error_next else 0.0
    crossing = time[k] + share * (time[k + 1] - time[k])
    return float(crossing - start), float(final)


def current_waveform(rows, stop=STOP, step=SOURCE_STEP):
    """The iv current of the bias run on an even grid from 0 to stop, as pwl pairs."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise WakeError("the bias run has the wrong columns")
    time, current = rows[:, 0], rows[:, 1]
    if np.any(np.diff(time) < 0):
        raise WakeError("the bias run's time is not ascending")
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise WakeError(f"the bias run covers {time[0]:g}..{time[-1]:g} s, not 0..{stop:g} s")
    grid = np.arange(0.0, stop + step / 2, step)
    return grid, np.interp(grid, time, current)


def pwl(time, values):
    pairs = [f"{t:.6g} {v:.6g}" for t, v in zip(time, values)]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bias_deck(vdd):
    """The schematic bias woken as in the element, with the iv load read through a 0 V source."""
    loads = [load.replace("riv iv ", "riv ivr ") for load in BIAS_LOADS]
    if loads == BIAS_LOADS:
        raise SimulationError("the bias loads hold no riv on iv")
    return "\n".join([
        "vdd vdd 0 dc {vdd}", enable_source(vdd), "ren en_drv en 200",
        BIAS, *loads, "viv iv ivr dc 0",
        "xdrv in out r1 r2 vdd 0 driver", "xwr1 r1 0 cparasitic c=10f", "xwr2 r2 0 cparasitic c=10f",
        "rin in 0 50", "rout out 0 50",
        ".control", "set wr_singlescale", "save i(viv)",
        f"tran {MAX_STEP / 4:.6g} {STOP:.6g} 0 {MAX_STEP:.6g}", "wrdata bias_iv.txt i(viv)", ".endc"])


def wake_deck(vdd, time, current):
    """vmid with both Pi loads on its net and a source in place of bias's iv output.

    The taps sit at vss (code 0), where the varactors' capacitance on vmid is largest. The RTPS
    input is a 50 ohm source and its isolated port a 50 ohm load behind the driver's input cap.
    """
    return "\n".join([
        "vdd vdd 0 dc {vdd}", enable_source(vdd), "ren en_drv en 200",
        "xvm en vm vdd 0 vmid", f"iiv vdd vm {pwl(time, current)}",
        "xwvm vm 0 cparasitic c=30f",
        "xrtps rfin iso t1 t2 vm 0 rtps", "rsrc rfin 0 50",
        "xcc iso isoc cap_cmim w=7u l=7u", "riso isoc 0 50",
        "vt1 t1 0 dc 0", "vt2 t2 0 dc 0",
        ".control", "set wr_singlescale", "save v(en) v(vm)",
        f"tran {MAX_STEP / 4:.6g} {STOP:.6g} 0 {MAX_STEP:.6g}", "wrdata vmid_wake.txt v(en) v(vm)", ".endc"])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(session, report=print):
    session.run("bias_iv", bias_deck(session.vdd), BIAS_PARENTS)
    source = read_rows(session.path("bias_iv.txt"), 2)
    iv_wake, iv_final = settle_time(source[:, 0], source[:, 1], ENABLE,
                                    CURRENT_TOLERANCE * abs(source[-1, 1]))
    time, current = current_waveform(source)

    session.run("vmid_wake", wake_deck(session.vdd, time, current), LOAD_PARENTS)
    rows = read_rows(session.path("vmid_wake.txt"), 3)
    edge = rising_edge(rows[:, 0], rows[:, 1], session.vdd)
    wake, final = settle_time(rows[:, 0], rows[:, 2], edge, TOLERANCE)

    report("iv is a source that replays the schematic bias's own wake-up at this corner")
    report(f"wakeup_ns = {wake * 1e9:.6g}")
    report(f"vmid_v = {final:.6g}")
    report(f"iv_ua = {iv_final * 1e6:.6g}")
    report(f"iv_wakeup_ns = {iv_wake * 1e9:.6g}")
    return {"wakeup_ns": wake * 1e9, "vmid_v": final, "iv_ua": iv_final * 1e6, "iv_wakeup_ns": iv_wake * 1e9}


def main(argv=None):
    args = kit.bench_parser("Enable to vmid within 2 mV of its final value").parse_args(argv)
    try:
        run(kit.bench_session(args, leaves=LEAVES))
    except (SimulationError, measure.MeasureError) as failure:
        print(f"vmid_wake failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
