# ============================================================================
# rtps.py  The RTPS alone: load grid, trim and 32-state S21
# ============================================================================
import sys

import numpy as np

from . import element, kit, measure, trim
from .ngspice import SimulationError, complex_columns, read_rows

FREQ = trim.FREQ
# The loads are fed from ideal sources: tap k at k/128 of this fraction of vdd, and vmid at vdd/2.
# At tt that is close to what dac7, vmid and bias give (a span of 0.52 V and vmid at 0.61 V).
TAP_SPAN = 0.46
PAIRS_CHECKED = element.EXTRA_PAIRS
# The hybrid passes DC from its ports to the loads, and in the element the driver's input cap blocks
# it. The output port here is test equipment behind a bias tee's block, else its 50 ohm would pull
# the C1 nodes to ground. It reads -j0.06 ohm at 28 GHz, and the four-port carries it too.
OUTPUT_BLOCK = "cblock hiso hout 100p"


def nominal_taps(vdd):
    """Tap voltages of both loads for every code, on an evenly divided span."""
    line = np.arange(trim.CODES) / trim.CODES * TAP_SPAN * vdd
    return np.vstack([line, line])


def tap_sources(taps, vmid):
    """DC tap and vmid sources through the DAC and divider source resistances, with their wires."""
    return [f"vt1 t1 0 dc {taps[0, 0]}", f"vt2 t2 0 dc {taps[1, 0]}", f"vm vm 0 dc {vmid}",
            f"rt1 t1 n1 {element.TAP_SOURCE}", f"rt2 t2 n2 {element.TAP_SOURCE}", f"rvm vm m {element.VMID_SOURCE}",
            f"xw1 n1 0 cparasitic c={element.NET_WIRE}", f"xw2 n2 0 cparasitic c={element.NET_WIRE}",
            f"xwm m 0 cparasitic c={element.NET_WIRE}"]


# ---------------------------------------------------------------------------
# Four-port of the RTPS without its loads
# ---------------------------------------------------------------------------

def four_port(session, taps, vmid):
    """S of (in, thru, cpl, iso) at 28 GHz: the DC block and hybrid, with the loads in place off the hybrid."""
    body = "\n".join([element.split_rtps(), "xrtps hin hiso n1 n2 m 0 hthru hcpl pa pb rtps_split",
                      *tap_sources(taps, vmid),
                      "v1 hin 0 dc 0 ac 1 portnum 1 z0 50", "v2 hthru 0 dc 0 ac 0 portnum 2 z0 50",
                      "v3 hcpl 0 dc 0 ac 0 portnum 3 z0 50", OUTPUT_BLOCK, "v4 hout 0 dc 0 ac 0 portnum 4 z0 50",
                      ".control", "set wr_singlescale", f"sp lin 1 {FREQ} {FREQ}",
                      "wrdata fourport.txt " + " ".join(f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)),
                      ".endc"])
    session.path("fourport.txt").unlink(missing_ok=True)
    session.run("fourport", body, ["cells/pi_load.spice"])
    return complex_columns(read_rows(session.path("fourport.txt"), 33)).reshape(4, 4)


# ---------------------------------------------------------------------------
# The whole RTPS at chosen pairs
# ---------------------------------------------------------------------------

def rtps_s(session, taps, vmid, pairs):
    """S11 and S21 (in to iso) of the whole RTPS at each (C1, C2) code pair."""
    loop = [f"alter vt1 dc = {taps[0, c1]}\nalter vt2 dc = {taps[1, c2]}\nsp lin 1 {FREQ} {FREQ}\n"
            "wrdata rtps.txt s_1_1 s_2_1\ndestroy all" for c1, c2 in pairs]
    body = "\n".join(["xrtps hin hiso n1 n2 m 0 rtps", *tap_sources(taps, vmid),
                      "v1 hin 0 dc 0 ac 1 portnum 1 z0 50", OUTPUT_BLOCK, "v2 hout 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "set appendwrite", "set wr_singlescale", *loop, ".endc"])
    session.path("rtps.txt").unlink(missing_ok=True)
    session.run("rtps", body, ["cells/pi_load.spice", "cells/rtps.spice"])
    s = complex_columns(read_rows(session.path("rtps.txt"), 5))
    if s.shape != (len(pairs), 2):
        raise SimulationError(f"expected {len(pairs)} RTPS points, got {s.shape[0]}")
    return s[:, 0], s[:, 1]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(session, report=print):
    taps, vmid = nominal_taps(session.vdd), session.vdd / 2
    load = element.load_grid(session, taps, vmid)
    named, transposed = trim.check_grid(load[..., 0, 0])
    network = four_port(session, taps, vmid)
    composed = trim.terminate_pair(network, load)[1]
    codes, floor = trim.pick_pairs(composed, window_db=element.PICK_WINDOW_DB)
    chosen = [tuple(map(int, pair)) for pair in codes]

    s11, s21 = rtps_s(session, taps, vmid, chosen + PAIRS_CHECKED)
    predicted = composed[tuple(np.array(chosen + PAIRS_CHECKED).T)]
    error_db = np.abs(measure.db20(s21) - measure.db20(predicted))
    error_deg = np.abs(measure.wrap_deg(np.degrees(np.angle(s21 / predicted))))
    trimmed = s21[:measure.STATES]

    figures = {
        "rms_phase_err_deg": measure.rms_phase_error(trimmed),
        "gain_spread_db": measure.gain_spread(trimmed),
        "s21_min_db": float(measure.db20(trimmed).min()),
        "s21_max_db": float(measure.db20(trimmed).max()),
        "s11_max_db": float(measure.db20(s11[:measure.STATES]).max()),
        "trim_floor_db": floor,
        "grid_fit_named": named,
        "grid_fit_transposed": transposed,
        "compose_err_db": float(error_db.max()),
        "compose_err_deg": float(error_deg.max()),
    }
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    element.report_states(report, chosen, trimmed)
    element.check_composition(error_db, error_deg)
    return figures


def main(argv=None):
    args = kit.bench_parser("Trim the RTPS alone and report its 32 states").parse_args(argv)
    return kit.run_bench("rtps", run, args, leaves=["pi_core"])


if __name__ == "__main__":
    sys.exit(main())
