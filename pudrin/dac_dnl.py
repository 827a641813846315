# ============================================================================
# dac_dnl.py  DNL of one DAC over its 128 codes
# ============================================================================
import sys

import numpy as np

from . import kit, measure
from .ngspice import SimulationError, read_prints, read_rows

LEAVES = ["dac7"]
PARENTS = ["cells/bias.spice"]
CODES = 128
BITS = 7
DAC = "xdac d0 d1 d2 d3 d4 d5 d6 en out top vdd 0 dac7"
# bias feeds the string from it1; its other outputs go into resistors near their loads' voltages
BIAS = ["xbias en r1 r2 it1 it2 iv vdd 0 bias", "rr1 r1 0 1.1k", "rr2 r2 0 1.1k",
        "rit2 it2 0 2.86k", "riv iv 0 3.2k"]


def gray(index):
    return index ^ (index >> 1)


def bit_source(bit):
    """Bit `bit` of the Gray code of the swept step, as a B-source; half a step of offset keeps floor
    clear of its jumps."""
    def binary(place):
        return (f"(floor((v(step) + 0.5) / {2 ** place}) - 2 * floor((v(step) + 0.5) / {2 ** (place + 1)}))")
    return f"bd{bit} d{bit} 0 v = {{vdd}} * abs({binary(bit)} - {binary(bit + 1)})"


def current_deck():
    """bias and the DAC at code 0, to read the string's current."""
    return "\n".join([
        "vdd vdd 0 dc {vdd}", "ven en 0 dc {vdd}", *BIAS, "vtop it1 top dc 0",
        *[f"vd{bit} d{bit} 0 dc 0" for bit in range(BITS)], DAC,
        ".control", "op", "let itop_ua = i(vtop) * 1e6", "print itop_ua", ".endc"])


def sweep_deck(current_ua):
    """The DAC alone with an ideal source into its top, at the operating point of every code.

    bias stays out of the sweep, where it costs about 40 % more iterations. Plain Newton fails on
    most code changes and falls back to gmin stepping, and counting in Gray code, one bit a step,
    takes about a third fewer iterations than a binary count. KLU factors this matrix of some
    3,900 equations over 20 times faster than the default solver, but finds it singular at
    slow_cold unless every node has a path to ground; 1 Tohm draws under 1 pA from a tap.
    """
    return "\n".join([
        "vdd vdd 0 dc {vdd}", "ven en 0 dc {vdd}", f"itop 0 top dc {current_ua:.6g}u",
        "vstep step 0 dc 0", *[bit_source(bit) for bit in range(BITS)], DAC,
        ".options klu rshunt=1e12", ".save v(out)", f".dc vstep 0 {CODES - 1} 1",
        ".control", "run", "set wr_singlescale", "wrdata dac_dnl.txt v(out)", ".endc"])


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def string_current(text):
    current = read_prints(text, ["itop_ua"])["itop_ua"][-1]
    if not np.isfinite(current) or current <= 0:
        raise SimulationError(f"bias gives the string {current} uA")
    return float(current)


def outputs_by_code(path):
    """The output at each code, from the sweep's steps in Gray order."""
    rows = read_rows(path, 2)
    if len(rows) != CODES:
        raise SimulationError(f"{path}: {len(rows)} steps where {CODES} were expected")
    steps = np.arange(CODES)
    if np.max(np.abs(rows[:, 0] - steps)) > 1e-6:
        raise SimulationError(f"{path}: the steps do not run 0, 1, ... {CODES - 1}")
    outputs = np.empty(CODES)
    outputs[gray(steps)] = rows[:, 1]
    return outputs


def dnl_figures(outputs):
    """DNL of every code against the LSB of the end points, and its worst."""
    measure._finite("output", outputs)
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    if lsb <= 0:
        raise measure.MeasureError(f"the output falls from {outputs[0]:.6g} V at code 0 to "
                                   f"{outputs[-1]:.6g} V at code {CODES - 1}")
    dnl = np.diff(outputs) / lsb - 1
    worst = int(np.argmax(np.abs(dnl)))
    return {"dnl_lsb": float(abs(dnl[worst])), "dnl_code": worst + 1, "lsb_mv": float(lsb * 1e3),
            "span_mv": float(outputs[-1] - outputs[0]) * 1e3}


def run(session, report=print):
    current = string_current(session.run("current", current_deck(), PARENTS))
    session.run("sweep", sweep_deck(current), [])
    figures = dnl_figures(outputs_by_code(session.path("dac_dnl.txt")))
    figures["itop_ua"] = current

    report(f"top fed by an ideal {current:.2f} uA, the current that bias gives the string at code 0")
    report(f"worst DNL {figures['dnl_lsb']:.4g} LSB at code {figures['dnl_code']}, "
           f"LSB {figures['lsb_mv']:.4f} mV")
    for name in ("dnl_lsb", "dnl_code", "lsb_mv", "span_mv", "itop_ua"):
        report(f"{name} = {figures[name]:.6g}")
    return figures


def main(argv=None):
    args = kit.bench_parser("DNL of one DAC over its 128 codes").parse_args(argv)
    return kit.run_bench("dac_dnl", run, args, leaves=LEAVES)


if __name__ == "__main__":
    sys.exit(main())
