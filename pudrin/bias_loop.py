# ============================================================================
# bias_loop.py  Loop gain and phase margin of the VBE/R loop of the bias
# ============================================================================
import re
import sys

import numpy as np

from . import kit, measure
from .ngspice import BIAS, BIAS_LOADS, Session, SimulationError, read_rows

CELL = "bias"
LEAVES = ["drv_core", "bias"]
PROBE = "tian_b"
SPAN = "dec 20 1k 10g"
BJT_MODEL = "npn13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class LoopError(measure.MeasureError):
    pass


# ---------------------------------------------------------------------------
# Probe splice
# ---------------------------------------------------------------------------

def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _instance(line):
    """Name, nodes and model of an X instance line, or None for any other line."""
    words = re.split(r"\s\$|;", line, maxsplit=1)[0].split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        return None
    return words[0], plain[:-1], plain[-1].lower()


def splice(text, cell=CELL):
    """The netlist with a Tian probe between the VBE device's collector and the one gate it drives.

    The VBE/R loop runs from the base of the cell's only npn, through its collector, into the gate
    of one MOS and back through the mirror to the base. That gate is moved to the probe's own net,
    and the probe joins it to the collector again, so the loop is broken at exactly one point. Any
    other count of npn devices or of gates on the collector fails. Returns the new text and the
    collector net.
    """
    text = _joined(text)
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{cell}\s", line)]
    if len(starts) != 1:
        raise LoopError(f"the netlist defines {cell} {len(starts)} times")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[k])), None)
    if end is None:
        raise LoopError(f"{cell} has no .ends")
    ports = lines[start].split()[2:]

    body = {k: _instance(lines[k]) for k in range(start + 1, end)}
    body = {k: found for k, found in body.items() if found}
    bjts = [found for found in body.values() if found[2].startswith(BJT_MODEL)]
    if len(bjts) != 1:
        raise LoopError(f"{cell} holds {len(bjts)} npn devices, where the VBE/R loop has exactly one")
    collector = bjts[0][1][0]
    if collector in ports:
        raise LoopError(f"the npn collector {collector} is a port of {cell}, not a node of its loop")
    gates = [k for k, (_, nodes, model) in body.items() if model in MOS_MODELS and len(nodes) == 4
             and nodes[1] == collector]
    if len(gates) != 1:
        raise LoopError(f"{len(gates)} gates hang on the npn collector {collector}, where the loop has exactly one")

    name, nodes, _ = body[gates[0]]
    words = re.split(r"\s\$|;", lines[gates[0]], maxsplit=1)[0].split()
    if words[2] != collector:
        raise LoopError(f"the gate of {name} is not its second node")
    words[2] = PROBE
    lines[gates[0]] = " ".join(words)
    # the AC magnitudes are global parameters, so one netlist serves both injections
    probe = [f"vtian {PROBE} {collector} dc 0 ac {{tian_v}}", f"itian 0 {collector} dc 0 ac {{tian_i}}"]
    lines[end:end] = probe
    return "\n".join(lines), collector


# ---------------------------------------------------------------------------
# Loop gain and margin
# ---------------------------------------------------------------------------

def loop_gain(voltage_run, current_run):
    """Return ratio T from the two injections of a Tian probe.

    voltage_run: rows of frequency, v(A), v(B) with the series source between them (v(B) - v(A)
    injected), where A is the side that drives the break and B the side that it drives.
    current_run: rows of frequency and the current that flows from the node into B through the
    source, with 1 A injected into A. T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(A) / v(B) and
    Ti = i(A) / i(B), which holds whether or not B loads A.
    """
    voltage_run = np.asarray(voltage_run)
    current_run = np.asarray(current_run)
    if voltage_run.ndim != 2 or voltage_run.shape[1] != 3 or current_run.ndim != 2 or current_run.shape[1] != 2:
        raise LoopError("the probe runs have the wrong columns")
    if voltage_run.shape[0] != current_run.shape[0] or not np.allclose(voltage_run[:, 0].real, current_run[:, 0].real):
        raise LoopError("the two probe runs cover different frequencies")
    if not (np.all(np.isfinite(voltage_run)) and np.all(np.isfinite(current_run))):
        raise LoopError("a probe run holds non-finite values")
    side_a, side_b = voltage_run[:, 1], voltage_run[:, 2]
    into_b = current_run[:, 1]
    if np.any(side_b == 0) or np.any(into_b == 0):
        raise LoopError("a probe run reads zero at the break")
    voltage_ratio = -side_a / side_b
    current_ratio = (1 - into_b) / into_b
    return voltage_run[:, 0].real, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, loop):
    """Worst phase margin over the falling 0 dB crossings of the return ratio T.

    T is positive at low frequency for negative feedback. Each crossing is interpolated in log
    frequency. Returns phase_margin_deg, unity_gain_hz and low_freq_gain_db.
    """
    freq = measure._finite("freq", freq).astype(float)
    loop = measure._finite("loop gain", loop).astype(complex)
    if freq.shape != loop.shape or freq.ndim != 1 or freq.size < 3:
        raise LoopError("frequency and loop gain must be one-dimensional, of one length, three points or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError("the frequencies must be positive and rise")
    gain_db = measure.db20(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain starts at {phase[0]:.0f} deg: positive feedback at low frequency")
    if gain_db[0] <= 0:
        raise LoopError(f"the loop gain is {gain_db[0]:.1f} dB at {freq[0]:g} Hz and never crosses 0 dB")
    if gain_db[-1] >= 0:
        raise LoopError(f"the loop gain is still {gain_db[-1]:.1f} dB at {freq[-1]:g} Hz")

    falling = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    margins = []
    for k in falling:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_f = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
        margins.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** log_f))
    margin, unity = min(margins)
    return {"phase_margin_deg": float(margin), "unity_gain_hz": float(unity), "low_freq_gain_db": float(gain_db[0])}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def deck(collector, name, voltage, current):
    """The bias with en high, feeding the driver's references and bases as in the element."""
    node_a, node_b = f"v(xbias.{collector})", f"v(xbias.{PROBE})"
    return "\n".join([
        f".param tian_v={voltage} tian_i={current}",
        "vdd vdd 0 dc {vdd}", "ven en_drv 0 dc {vdd}", "ren en_drv en 200",
        BIAS, *BIAS_LOADS, "xdrv in out r1 r2 vdd 0 driver",
        "xwr1 r1 0 cparasitic c=10f", "xwr2 r2 0 cparasitic c=10f",
        "rin in 0 50", "rout out 0 50",
        ".control", "set wr_singlescale", f"ac {SPAN}",
        f"wrdata {name}.txt {node_a} {node_b} i(v.xbias.vtian)", ".endc"])


def run(session, report=print, driver_schematic=False):
    """The loop of the bias in the netlist; driver_schematic takes drv_core from cells/ when the
    netlist holds the bias alone."""
    text, collector = splice(session.netlist.read_text())
    spliced = session.path("bias_probe.spice")
    spliced.write_text(text)
    parents = (["cells/drv_core.spice"] if driver_schematic else []) + ["cells/driver.spice"]
    probed = Session(session.folder, session.header, spliced, session.vdd, session.minutes)
    probed.run_together([("loop_v", deck(collector, "loop_v", 1, 0), parents),
                         ("loop_i", deck(collector, "loop_i", 0, 1), parents)])

    def complex_rows(name):
        rows = read_rows(session.path(f"{name}.txt"), 7)
        return np.column_stack([rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4],
                                rows[:, 5] + 1j * rows[:, 6]])

    voltage, current = complex_rows("loop_v"), complex_rows("loop_i")
    # ngspice counts the source current from B through the source to A, so the current into B is its negative
    freq, loop = loop_gain(voltage[:, :3], np.column_stack([current[:, 0], -current[:, 3]]))
    figures = phase_margin(freq, loop)
    report(f"probe between {collector} and the gate it drives")
    report(f"phase_margin_deg = {figures['phase_margin_deg']:.6g}")
    report(f"unity_gain_mhz = {figures['unity_gain_hz'] / 1e6:.6g}")
    report(f"loop_gain_low_db = {figures['low_freq_gain_db']:.6g}")
    return figures


def main(argv=None):
    parser = kit.bench_parser("Phase margin of the VBE/R loop of the bias")
    parser.add_argument("--driver-schematic", action="store_true",
                        help="the netlist holds the bias alone; take the driver's transistors from their schematic")
    args = parser.parse_args(argv)
    leaves = [CELL] if args.driver_schematic else LEAVES
    try:
        run(kit.bench_session(args, leaves=leaves), driver_schematic=args.driver_schematic)
    except (SimulationError, measure.MeasureError) as failure:
        print(f"bias_loop failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
