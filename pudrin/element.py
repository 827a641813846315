# ============================================================================
# element.py  Grid, trim and 32-state S21 of the whole element
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from . import measure, trim
from .ngspice import ROOT, Session, SimulationError, complex_columns, read_prints, read_rows

FREQ = trim.FREQ
BITS = 7
NOMINAL = ROOT / "pudrin" / "nominal_table.csv"
# pairs beyond the 32 picks that the composition is checked on, spread over the plane
EXTRA_PAIRS = [(0, 0), (127, 127), (0, 127), (127, 0), (32, 96), (96, 32), (64, 64), (20, 50)]
# a 1.5 dB window keeps the spread within 0.75 dB and leaves the phase enough pairs at slow_cold
PICK_WINDOW_DB = 1.5
COMPOSE_DB = 0.1
COMPOSE_DEG = 0.5


# ---------------------------------------------------------------------------
# Whole-element netlist pieces
# ---------------------------------------------------------------------------

def code_sources(prefix="vd"):
    """Logic-level sources with a 200 ohm driver resistance on every code bit."""
    lines = []
    for dac in (1, 2):
        for bit in range(BITS):
            node = f"d{dac}_{bit}"
            lines += [f"{prefix}{dac}_{bit} {node}_drv 0 dc 0", f"rd{dac}_{bit} {node}_drv {node} 200"]
    return "\n".join(lines)


def code_alters(c1, c2, vdd, prefix="vd"):
    lines = []
    for dac, code in ((1, c1), (2, c2)):
        for bit in range(BITS):
            lines.append(f"alter {prefix}{dac}_{bit} dc = {vdd if code >> bit & 1 else 0}")
    return "\n".join(lines)


def top_instance(name="xdut", cell="pudrin", first=""):
    bits = " ".join(f"d{dac}_{bit}" for dac in (1, 2) for bit in range(BITS))
    return f"{name} {first}rfin rfout en {bits} vdd 0 {cell}"


def supplies():
    return "vdd vdd 0 dc {vdd}\nven en_drv 0 dc {vdd}\nren en_drv en 200"


# ---------------------------------------------------------------------------
# Tap voltages of every code, in place
# ---------------------------------------------------------------------------

HOLD = 100e-9
EDGE = 100e-12
# a resistor string is linear, so the taps are read at every eighth code and the rest interpolated
TAP_CODES = list(range(0, trim.CODES, 8)) + [trim.CODES - 1]


def code_steps(vdd, codes=TAP_CODES, hold=HOLD, edge=EDGE):
    """PWL sources that step both codes together through the codes given, one a hold time."""
    lines = []
    for dac in (1, 2):
        for bit in range(BITS):
            level = vdd if codes[0] >> bit & 1 else 0
            points = [f"0 {level}"]
            for index, code in enumerate(codes[1:], start=1):
                new = vdd if code >> bit & 1 else 0
                if new != level:
                    start = index * hold
                    points += [f"{start:.6g} {level}", f"{start + edge:.6g} {new}"]
                    level = new
            lines += [f"vd{dac}_{bit} d{dac}_{bit}_drv 0 pwl({' '.join(points)})",
                      f"rd{dac}_{bit} d{dac}_{bit}_drv d{dac}_{bit} 200"]
    return "\n".join(lines)


def tap_voltages(session):
    """t1, t2 and vmid of the whole element for every code, both codes stepped together in one transient."""
    stop = len(TAP_CODES) * HOLD
    body = "\n".join([supplies(), code_steps(session.vdd, TAP_CODES), top_instance(), "rin rfin 0 50",
                      "rload rfout 0 50", ".save v(xdut.t1) v(xdut.t2) v(xdut.vm)",
                      f".tran {HOLD / 20:.4g} {stop:.6g} 0 {HOLD / 10:.4g}",
                      ".control", "run", "set wr_singlescale",
                      "wrdata taps.txt v(xdut.t1) v(xdut.t2) v(xdut.vm)", ".endc"])
    session.run("taps", body)
    rows = read_rows(session.path("taps.txt"), 4)
    read = (np.arange(len(TAP_CODES)) + 1) * HOLD - HOLD / 20
    sampled = np.array([np.interp(read, rows[:, 0], rows[:, column]) for column in (1, 2)])
    if np.any(np.diff(sampled, axis=1) <= 0):
        raise SimulationError("a DAC is not monotonic")
    codes = np.arange(trim.CODES)
    taps = np.array([np.interp(codes, TAP_CODES, line) for line in sampled])
    return taps, float(np.interp(read[-1], rows[:, 0], rows[:, 3]))


# ---------------------------------------------------------------------------
# The 128 x 128 load grid at 28 GHz
# ---------------------------------------------------------------------------

# source resistance of the DAC and vmid outputs, and the wire loads of pudrin on those nets
TAP_SOURCE = 500
VMID_SOURCE = 300
NET_WIRE = "30f"


def pair_deck(taps, vmid, excited):
    """Both loads on their shared tap and vmid nets, one pair for each C2 code, with port A or B driven.

    The port sources ride on the t1 source, so the ports add no DC at the loads.
    """
    drive = {"a": 1 if excited == "a" else 0, "b": 1 if excited == "b" else 0}
    lines = [f"vt1 t1 0 dc {taps[0, 0]}", f"vm vm 0 dc {vmid}"]
    for j in range(trim.CODES):
        lines += [f"vt2_{j} t2_{j} 0 dc {taps[1, j]}",
                  f"rt1_{j} t1 n1_{j} {TAP_SOURCE}", f"rt2_{j} t2_{j} n2_{j} {TAP_SOURCE}", f"rvm_{j} vm m_{j} {VMID_SOURCE}",
                  f"xw1_{j} n1_{j} 0 cparasitic c={NET_WIRE}", f"xw2_{j} n2_{j} 0 cparasitic c={NET_WIRE}",
                  f"xwm_{j} m_{j} 0 cparasitic c={NET_WIRE}"]
        for side in "ab":
            lines += [f"v{side}{j} s{side}{j} t1 dc 0 ac {drive[side]}", f"r{side}{j} s{side}{j} p{side}{j} 50",
                      f"x{side}{j} p{side}{j} n1_{j} n2_{j} m_{j} 0 pi_load"]
    probes = " ".join(f"v(p{side}{j})" for j in range(trim.CODES) for side in "ab")
    loop = "\n".join(f"alter vt1 dc = {taps[0, i]}\nac lin 1 {FREQ} {FREQ}\nwrdata grid_{excited}.txt {probes}\n"
                     "destroy all" for i in range(trim.CODES))
    return "\n".join(lines + [".control", "set appendwrite", "set wr_singlescale", loop, ".endc"])


def load_grid(session, taps, vmid):
    """S-matrix of the load pair for every (C1, C2) code pair, shape (128, 128, 2, 2).

    Both loads share their tap and vmid nets as they do in place, so the pair carries the coupling
    through those nets, and every grid point is a simulation of its own code pair.
    """
    volts = {}
    for excited in "ab":
        session.path(f"grid_{excited}.txt").unlink(missing_ok=True)
    session.run_together([(f"grid_{excited}", pair_deck(taps, vmid, excited), ["cells/pi_load.spice"])
                          for excited in "ab"])
    for excited in "ab":
        values = complex_columns(read_rows(session.path(f"grid_{excited}.txt"), 1 + 4 * trim.CODES))
        if values.shape != (trim.CODES, 2 * trim.CODES):
            raise SimulationError(f"the grid came back {values.shape}")
        volts[excited] = values.reshape(trim.CODES, trim.CODES, 2)
    # S_kl = 2 V_k - delta_kl for a 1 V source behind 50 ohm at port l
    load = 2 * np.stack([volts["a"], volts["b"]], axis=-1)
    load[..., 0, 0] -= 1
    load[..., 1, 1] -= 1
    return load


# ---------------------------------------------------------------------------
# Four-port of the element without its loads
# ---------------------------------------------------------------------------

def open_cells():
    """rtps and pudrin with both loads taken out and their hybrid nodes brought out as the first ports."""
    rtps = re.sub(r"\n\+", " ", (ROOT / "cells/rtps.spice").read_text())
    loads = re.findall(r"(?im)^(x(la|lb))\s+(\S+)\s.*\bpi_load\b.*$", rtps)
    if len(loads) != 2:
        raise SimulationError("cells/rtps.spice must hold the loads xla and xlb")
    nodes = " ".join(node for _, _, node in sorted(loads, key=lambda found: found[1]))
    rtps = re.sub(r"(?im)^x(la|lb)\s.*\bpi_load\b.*$", "", rtps)
    rtps = re.sub(r"(?im)^\.subckt\s+rtps\s", f".subckt rtps_open {nodes} ", rtps)
    rtps = re.sub(r"(?im)^\.ends\s+rtps\b", ".ends rtps_open", rtps)
    top = re.sub(r"\n\+", " ", (ROOT / "cells/pudrin.spice").read_text())
    top, found = re.subn(r"(?im)^xrtps\s+(.*?)\s+rtps\s*$", r"xrtps load_a load_b \1 rtps_open", top)
    if found != 1:
        raise SimulationError("cells/pudrin.spice must instantiate rtps once, as xrtps")
    top = re.sub(r"(?im)^\.subckt\s+pudrin\s", ".subckt pudrin_open load_a load_b ", top)
    top = re.sub(r"(?im)^\.ends\s+pudrin\b", ".ends pudrin_open", top)
    return rtps + "\n" + top


def four_port(session):
    """S of (rfin, load A, load B, rfout) at 28 GHz, with the driver, bias and DACs in place."""
    body = "\n".join([open_cells(), supplies(), code_sources(),
                      top_instance(cell="pudrin_open", first="la lb "),
                      "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "v2 la 0 dc 0 ac 0 portnum 2 z0 50",
                      "v3 lb 0 dc 0 ac 0 portnum 3 z0 50", "v4 rfout 0 dc 0 ac 0 portnum 4 z0 50",
                      ".control", "set wr_singlescale", f"sp lin 1 {FREQ} {FREQ}",
                      "wrdata fourport.txt " + " ".join(f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)),
                      ".endc"])
    session.path("fourport.txt").unlink(missing_ok=True)
    session.run("fourport", body, parents=["cells/pi_load.spice", "cells/driver.spice"])
    s = complex_columns(read_rows(session.path("fourport.txt"), 33))
    return s.reshape(4, 4)


# ---------------------------------------------------------------------------
# The whole element at chosen pairs
# ---------------------------------------------------------------------------

def element_s(session, pairs):
    """S11, S21 of the whole element at each (C1, C2) pair."""
    loop = "\n".join(f"{code_alters(c1, c2, session.vdd)}\nsp lin 1 {FREQ} {FREQ}\n"
                     f"wrdata element.txt s_1_1 s_2_1\ndestroy all" for c1, c2 in pairs)
    body = "\n".join([supplies(), code_sources(), top_instance(),
                      "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "set appendwrite", "set wr_singlescale", loop, ".endc"])
    session.path("element.txt").unlink(missing_ok=True)
    session.run("element", body)
    s = complex_columns(read_rows(session.path("element.txt"), 5))
    if s.shape != (len(pairs), 2):
        raise SimulationError(f"expected {len(pairs)} element points, got {s.shape[0]}")
    return s[:, 0], s[:, 1]


def nominal_pairs():
    rows = [line.split(",") for line in NOMINAL.read_text().splitlines() if line and not line.startswith("#")]
    pairs = [(int(c1), int(c2)) for _, c1, c2 in rows[1:]]
    if len(pairs) != measure.STATES:
        raise SimulationError(f"{NOMINAL} holds {len(pairs)} states")
    return pairs


def write_touchstone(folder, s11, s21):
    frequency = skrf.Frequency(FREQ, FREQ, 1, unit="Hz")
    for state, (reflection, transmission) in enumerate(zip(s11, s21)):
        s = np.array([[[reflection, 0], [transmission, 0]]])
        skrf.Network(frequency=frequency, s=s, name=f"pudrin_state{state:02d}").write_touchstone(
            str(Path(folder) / f"pudrin_state{state:02d}"))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(session, report=print):
    taps, vmid = tap_voltages(session)
    load = load_grid(session, taps, vmid)
    named, transposed = trim.check_grid(load[..., 0, 0])
    network = four_port(session)
    np.save(session.path("load_grid.npy"), load)
    np.save(session.path("fourport.npy"), network)
    composed = trim.terminate_pair(network, load)[1]
    codes, floor = trim.pick_pairs(composed, window_db=PICK_WINDOW_DB)

    chosen = [tuple(map(int, pair)) for pair in codes]
    nominal = nominal_pairs()
    s11, s21 = element_s(session, chosen + EXTRA_PAIRS)
    checked = slice(0, len(chosen) + len(EXTRA_PAIRS))
    predicted = composed[tuple(np.array(chosen + EXTRA_PAIRS).T)]
    error_db = np.abs(measure.db20(s21[checked]) - measure.db20(predicted))
    error_deg = np.abs(measure.wrap_deg(np.degrees(np.angle(s21[checked] / predicted))))
    trimmed, trimmed_s11 = s21[:measure.STATES], s11[:measure.STATES]
    # before trim, from the composition, which the checked pairs hold to the whole element
    pretrim = composed[tuple(np.array(nominal).T)]
    write_touchstone(session.folder, trimmed_s11, trimmed)
    (session.folder / "trim_table.csv").write_text(
        "state,c1,c2\n" + "".join(f"{k},{c1},{c2}\n" for k, (c1, c2) in enumerate(chosen)))

    figures = {
        "rms_phase_err_deg": measure.rms_phase_error(trimmed),
        "gain_spread_db": measure.gain_spread(trimmed),
        "s21_min_db": float(measure.db20(trimmed).min()),
        "s11_max_db": float(measure.db20(trimmed_s11).max()),
        "pretrim_rms_phase_err_deg": measure.rms_phase_error(pretrim),
        "pretrim_gain_spread_db": measure.gain_spread(pretrim),
        "trim_floor_db": floor,
        "grid_fit_named": named,
        "grid_fit_transposed": transposed,
        "compose_err_db": float(error_db.max()),
        "compose_err_deg": float(error_deg.max()),
        "tap1_min_v": float(taps[0].min()), "tap1_max_v": float(taps[0].max()), "vmid_v": vmid,
    }
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    for k, ((c1, c2), value) in enumerate(zip(chosen, trimmed)):
        report(f"state {k:2d}: c1 {c1:3d} c2 {c2:3d}  |S21| {measure.db20(value):6.2f} dB  "
               f"phase {np.degrees(np.angle(value)):7.2f} deg")
    if error_db.max() > COMPOSE_DB or error_deg.max() > COMPOSE_DEG:
        raise SimulationError(f"composition and simulation differ by {error_db.max():.3f} dB and "
                              f"{error_deg.max():.3f} deg (limits {COMPOSE_DB} dB, {COMPOSE_DEG} deg)")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the element and report its 32 states")
    parser.add_argument("--local", metavar="FOLDER", help="run outside signoff, in FOLDER")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.local:
        from .kit import local_session
        session = local_session(args.local, args.corner)
    else:
        session = Session.from_signoff()
    try:
        run(session)
    except (SimulationError, trim.GridError, measure.MeasureError) as failure:
        print(f"element failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
