# ============================================================================
# element.py  Grid, trim and 32-state S21 of the whole element
# ============================================================================
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from . import kit, measure, nominal, trim
from .ngspice import ROOT, SimulationError, complex_columns, read_rows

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

HOLD = 150e-9
EDGE = 100e-12
# Taps are read in rising steps of sixteen codes, each held 150 ns: a code step disturbs the whole
# string, whose current source recovers with a time constant of about 27 ns. At tt the read at
# 142 ns after a step of 16 codes lies within 0.11 mV of the operating point at that code, where
# the read at 95 ns after a step of 8 codes lay 0.29 mV short, and the run takes a quarter less
# time. A resistor string is linear, so the rest are interpolated from the string itself.
SETTLED_CODES = list(range(0, trim.CODES, 16)) + [trim.CODES - 1]
# Then a shorter hold at each bit cleared from 127, two alternating patterns and each low bit
# alone, where only the selection is checked: a swapped or stuck bit moves one of the reads by a
# step or more from its string node. The order keeps every step under 44 codes.
CHECK_CODES = [126, 125, 123, 119, 111, 95, 63, 85, 42, 4, 2, 1]
CHECK_HOLD = 80e-9
# the string node k of dac7 is tap k; tap 0 is vss
STRING_NODE = "xdut.xdac{dac}.t{code}"
# a read through the selection may differ from its string node by leakage alone
SELECT_MV = 1.0


def read_plan():
    """Codes in the order stepped, the hold of each, and the time at which each is read."""
    codes = SETTLED_CODES + CHECK_CODES
    holds = np.array([HOLD] * len(SETTLED_CODES) + [CHECK_HOLD] * len(CHECK_CODES))
    ends = np.cumsum(holds)
    return codes, ends - holds, ends - holds / 20


def code_steps(vdd, codes, starts, edge=EDGE):
    """PWL sources that step both codes together through the codes given, each from its start time."""
    lines = []
    for dac in (1, 2):
        for bit in range(BITS):
            level = vdd if codes[0] >> bit & 1 else 0
            points = [f"0 {level}"]
            for code, start in zip(codes[1:], starts[1:]):
                new = vdd if code >> bit & 1 else 0
                if new != level:
                    points += [f"{start:.6g} {level}", f"{start + edge:.6g} {new}"]
                    level = new
            lines += [f"vd{dac}_{bit} d{dac}_{bit}_drv 0 pwl({' '.join(points)})",
                      f"rd{dac}_{bit} d{dac}_{bit}_drv d{dac}_{bit} 200"]
    return "\n".join(lines)


def string_probes():
    return [f"v({STRING_NODE.format(dac=dac, code=code)})" for dac in (1, 2) for code in range(1, trim.CODES)]


def tap_voltages(session):
    """t1, t2 and vmid of the whole element for every code, and the worst read through the selection.

    The string carries no current into the selection, so tap k is string node k; the string is
    read for every code at once at the operating point, where code 0 is held. Every code read
    through the selection is compared with its string node at the same instant.
    """
    codes, starts, read = read_plan()
    outputs = ["v(xdut.t1)", "v(xdut.t2)", "v(xdut.vm)"]
    probes = outputs + string_probes()
    body = "\n".join([supplies(), code_steps(session.vdd, codes, starts), top_instance(), "rin rfin 0 50",
                      "rload rfout 0 50", f".save {' '.join(probes)}",
                      f".tran {HOLD / 20:.4g} {read[-1] + CHECK_HOLD / 20:.6g} 0 {CHECK_HOLD / 10:.4g}",
                      ".control", "run", "set wr_singlescale", f"wrdata taps.txt {' '.join(probes)}", ".endc"])
    session.run("taps", body)
    rows = read_rows(session.path("taps.txt"), 1 + len(probes))
    at_read = np.array([np.interp(read, rows[:, 0], rows[:, column]) for column in range(1, 1 + len(probes))])
    string = np.zeros((2, trim.CODES, len(codes)))
    string[:, 1:] = at_read[3:].reshape(2, trim.CODES - 1, len(codes))
    at_code = string[:, codes, np.arange(len(codes))]
    taps, worst_mv = combine_taps(string[:, :, 0], at_read[:2], at_code, codes, len(SETTLED_CODES))
    return taps, float(at_read[2, 0]), worst_mv


def combine_taps(string, selected, at_code, codes, settled, limit_mv=SELECT_MV):
    """Tap voltage of every code from the string nodes and the reads through the selection.

    string: (2, 128) string node voltages at the operating point, node 0 at vss; selected: (2, n)
    the DAC outputs read at the codes given, whose first `settled` were held long enough to settle;
    at_code: (2, n) the string node of each code read, at the same instant. A settled read's
    difference from the operating-point string (the load's pull on the string, and leakage) is
    interpolated onto every code. Returns the taps and the largest read-to-node difference in mV.
    """
    string, selected, at_code = (np.asarray(array, dtype=float) for array in (string, selected, at_code))
    codes = np.asarray(codes)
    if string.shape != (2, trim.CODES) or selected.shape != (2, len(codes)) or at_code.shape != selected.shape:
        raise SimulationError("tap reads of the wrong shape")
    steady = codes[:settled]
    if len(set(steady.tolist())) != settled or steady.min() != 0 or steady.max() != trim.CODES - 1:
        raise SimulationError("the settled codes must be distinct and include both ends")
    if not (np.all(np.isfinite(string)) and np.all(np.isfinite(selected)) and np.all(np.isfinite(at_code))):
        raise SimulationError("a tap read is not a number")
    offset = selected - at_code
    worst = np.unravel_index(np.abs(offset).argmax(), offset.shape)
    if abs(offset[worst]) * 1e3 > limit_mv:
        raise SimulationError(f"DAC {worst[0] + 1} at code {codes[worst[1]]} reads "
                              f"{offset[worst] * 1e3:.2f} mV off its string node")
    order = np.argsort(steady)
    shift = (selected[:, :settled] - string[:, steady])[:, order]
    taps = string + np.array([np.interp(np.arange(trim.CODES), steady[order], line) for line in shift])
    if np.any(np.diff(taps, axis=1) <= 0):
        raise SimulationError("a DAC is not monotonic")
    return taps, float(abs(offset[worst]) * 1e3)


# ---------------------------------------------------------------------------
# The element's RTPS split at its loads
# ---------------------------------------------------------------------------

def split_rtps():
    """rtps with each load's port brought out apart from its hybrid node, as rtps_split.

    Ports: those of rtps, then thru and cpl (the hybrid side), then pa and pb (the load side).
    Every instance stays in its place, so a mismatch sample draws the same values for the same
    instances as in the whole element.
    """
    rtps = re.sub(r"\n\+", " ", (ROOT / "cells/rtps.spice").read_text())
    loads = re.findall(r"(?im)^x(la|lb)\s+(\S+)\s.*\bpi_load\b.*$", rtps)
    if sorted(name for name, _ in loads) != ["la", "lb"]:
        raise SimulationError("cells/rtps.spice must hold the loads xla and xlb")
    nodes = dict(loads)
    for name, port in (("la", "pa"), ("lb", "pb")):
        rtps = re.sub(rf"(?im)^(x{name})\s+\S+\s", rf"\1 {port} ", rtps)
    rtps, found = re.subn(r"(?im)^\.subckt\s+rtps\s+(.*)$", rf".subckt rtps_split \1 {nodes['la']} {nodes['lb']} pa pb", rtps)
    if found != 1:
        raise SimulationError("cells/rtps.spice must define rtps")
    return re.sub(r"(?im)^\.ends\s+rtps\b", ".ends rtps_split", rtps)


# ---------------------------------------------------------------------------
# The 128 x 128 load grid at 28 GHz
# ---------------------------------------------------------------------------

# source resistance of the DAC and vmid outputs, and the wire loads of pudrin on those nets
TAP_SOURCE = 500
VMID_SOURCE = 300
NET_WIRE = "30f"


def grid_deck(taps, vmid, rows=range(trim.CODES), out="grid.txt"):
    """The element's own pair of loads on their shared tap and vmid nets, at the C1 codes `rows`
    and every C2 code.

    The RTPS is the first instance of pudrin, and here the only one, so its loads draw the same
    mismatch values as in the element. Its hybrid is terminated and left off the loads. The ports
    ride on the t1 source, so they add no DC at the loads.
    """
    # The loads alone converge by plain Newton from any point, so each grid point skips the gmin
    # stepping that the DAC decoders need: a row at tt gave the same S-parameters within 1e-10 in
    # half the time.
    lines = [".options noopiter=0", split_rtps(), "xrtps hin hiso n1 n2 m 0 hthru hcpl pa pb rtps_split", f"vt1 t1 0 dc {taps[0, 0]}", f"vt2 t2 0 dc {taps[1, 0]}", f"vm vm 0 dc {vmid}",
             f"rt1 t1 n1 {TAP_SOURCE}", f"rt2 t2 n2 {TAP_SOURCE}", f"rvm vm m {VMID_SOURCE}",
             f"xw1 n1 0 cparasitic c={NET_WIRE}", f"xw2 n2 0 cparasitic c={NET_WIRE}", f"xwm m 0 cparasitic c={NET_WIRE}",
             "rhin hin 0 50", "rhiso hiso 0 50", "rhthru hthru 0 50", "rhcpl hcpl 0 50",
             "v1 pa t1 dc 0 ac 1 portnum 1 z0 50", "v2 pb t1 dc 0 ac 0 portnum 2 z0 50",
             ".control", "set appendwrite", "set wr_singlescale"]
    for i in rows:
        lines.append(f"alter vt1 dc = {taps[0, i]}")
        for j in range(trim.CODES):
            lines += [f"alter vt2 dc = {taps[1, j]}", f"sp lin 1 {FREQ} {FREQ}",
                      f"wrdata {out} s_1_1 s_1_2 s_2_1 s_2_2", "destroy all"]
    return "\n".join(lines + [".endc"])


def load_grid(session, taps, vmid, parts=1):
    """S-matrix of the load pair for every (C1, C2) code pair, shape (128, 128, 2, 2).

    Both loads share their tap and vmid nets as they do in place, so the pair carries the coupling
    through those nets, and every grid point is a simulation of its own code pair. With parts above
    one, the C1 rows are shared out over that many ngspice processes run at once; their decks differ
    only in the rows stepped, so every process draws the same mismatch values.
    """
    if not 1 <= parts <= trim.CODES:
        raise SimulationError(f"the grid cannot be run in {parts} parts")
    names = ["grid"] if parts == 1 else [f"grid{part}" for part in range(parts)]
    shares = np.array_split(np.arange(trim.CODES), parts)
    for name in names:
        session.path(f"{name}.txt").unlink(missing_ok=True)
    session.run_together([(name, grid_deck(taps, vmid, rows, f"{name}.txt"), ["cells/pi_load.spice"])
                          for name, rows in zip(names, shares)])
    values = complex_columns(np.concatenate([read_rows(session.path(f"{name}.txt"), 9) for name in names]))
    if values.shape != (trim.CODES ** 2, 4):
        raise SimulationError(f"the grid came back {values.shape}")
    return values.reshape(trim.CODES, trim.CODES, 2, 2)


# ---------------------------------------------------------------------------
# Four-port of the element without its loads
# ---------------------------------------------------------------------------

def open_cells():
    """rtps_split and pudrin_open: pudrin with the hybrid nodes of both loads brought out first.

    The loads stay in place on their taps, off the hybrid, so the instances keep their order.
    """
    top = re.sub(r"\n\+", " ", (ROOT / "cells/pudrin.spice").read_text())
    top, found = re.subn(r"(?im)^xrtps\s+(.*?)\s+rtps\s*$", r"xrtps \1 load_a load_b off_a off_b rtps_split", top)
    if found != 1:
        raise SimulationError("cells/pudrin.spice must instantiate rtps once, as xrtps")
    top = re.sub(r"(?im)^\.subckt\s+pudrin\s", ".subckt pudrin_open load_a load_b ", top)
    top = re.sub(r"(?im)^\.ends\s+pudrin\b", ".ends pudrin_open", top)
    return split_rtps() + "\n" + top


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

# The trimmed states are swept over the band for their Touchstone files, and 28 GHz must fall on a
# point of the sweep so that the figures read the same solution as a single-point run.
BAND_START = 24e9
BAND_STOP = 32e9
BAND_STEP = 0.25e9
# row-major, so that four complex columns reshape to [[S11, S12], [S21, S22]]
S_VECTORS = "s_1_1 s_1_2 s_2_1 s_2_2"


def band():
    points = int(round((BAND_STOP - BAND_START) / BAND_STEP)) + 1
    return BAND_START + BAND_STEP * np.arange(points)


def element_sweep(session, pairs, swept=0):
    """S-matrices of the whole element at each (C1, C2) pair, the first `swept` pairs over the band.

    Returns the (pairs, 2, 2) matrices at 28 GHz and the (swept, points, 2, 2) matrices over the band.
    """
    frequencies = band()
    sweeps = [f"sp lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}"] * swept
    sweeps += [f"sp lin 1 {FREQ} {FREQ}"] * (len(pairs) - swept)
    loop = "\n".join(f"{code_alters(c1, c2, session.vdd)}\n{sweep}\nwrdata element.txt {S_VECTORS}\ndestroy all"
                     for (c1, c2), sweep in zip(pairs, sweeps))
    body = "\n".join([supplies(), code_sources(), top_instance(),
                      "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "set appendwrite", "set wr_singlescale", loop, ".endc"])
    session.path("element.txt").unlink(missing_ok=True)
    session.run("element", body)
    return split_sweeps(read_rows(session.path("element.txt"), 9), len(pairs), swept, frequencies)


def split_sweeps(rows, pairs, swept, frequencies):
    """S at 28 GHz of every pair and S over the band of the first `swept`, from the rows of element.txt.

    Each row holds the frequency, then S11, S12, S21 and S22 as real and imaginary parts. The swept
    pairs come first with one row a frequency, then one row at 28 GHz for each other pair.
    """
    rows = np.asarray(rows, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not 0 <= swept <= pairs:
        raise SimulationError(f"{swept} of {pairs} pairs cannot be swept")
    expected = (swept * len(frequencies) + pairs - swept, 9)
    if rows.shape != expected:
        raise SimulationError(f"expected {expected[0]} rows of {expected[1]} numbers for {pairs} element "
                              f"points, got {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise SimulationError("the element's S-parameters hold non-finite values")
    at = np.flatnonzero(np.abs(frequencies - FREQ) < 1.0)
    if at.size != 1:
        raise SimulationError(f"{FREQ / 1e9:g} GHz is not a point of the band")
    scale = np.concatenate([np.tile(frequencies, swept), np.full(pairs - swept, FREQ)])
    if not np.allclose(rows[:, 0], scale, rtol=1e-9, atol=0):
        raise SimulationError("element.txt holds other frequencies than the sweeps asked for")
    s = complex_columns(rows).reshape(-1, 2, 2)
    over_band = s[:swept * len(frequencies)].reshape(swept, len(frequencies), 2, 2)
    return np.concatenate([over_band[:, at[0]], s[swept * len(frequencies):]]), over_band


def element_s(session, pairs):
    """S11, S21 of the whole element at each (C1, C2) pair, at 28 GHz alone."""
    s, _ = element_sweep(session, pairs)
    return s[:, 0, 0], s[:, 1, 0]


def nominal_pairs(path=NOMINAL):
    try:
        return nominal.pairs(nominal.read_table(path))
    except nominal.TableError as failure:
        raise SimulationError(str(failure)) from None


def write_trim_table(path, pairs, s21):
    """Trimmed codes of every state with the simulated S21 of the whole element."""
    lines = ["state,c1,c2,gain_db,phase_deg"]
    lines += [f"{state},{c1},{c2},{measure.db20(value):.4f},{np.degrees(np.angle(value)):.3f}"
              for state, ((c1, c2), value) in enumerate(zip(pairs, s21))]
    Path(path).write_text("\n".join(lines) + "\n")


def write_touchstone(folder, frequencies, s):
    """One two-port file a state, from the (states, points, 2, 2) S-matrices over the frequencies."""
    s = np.asarray(s, dtype=complex)
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    if s.ndim != 4 or s.shape[1:] != (len(frequency), 2, 2):
        raise SimulationError(f"S of shape {s.shape} is not a two-port over {len(frequency)} points a state")
    for state, matrices in enumerate(s):
        name = f"pudrin_state{state:02d}"
        skrf.Network(frequency=frequency, s=matrices, name=name).write_touchstone(str(Path(folder) / name))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def report_states(report, pairs, s21):
    for k, ((c1, c2), value) in enumerate(zip(pairs, s21)):
        report(f"state {k:2d}: c1 {c1:3d} c2 {c2:3d}  |S21| {measure.db20(value):6.2f} dB  "
               f"phase {np.degrees(np.angle(value)):7.2f} deg")


def check_composition(error_db, error_deg):
    """The composed S21 must hold to the simulated one at every pair checked."""
    if np.max(error_db) > COMPOSE_DB or np.max(error_deg) > COMPOSE_DEG:
        raise SimulationError(f"composition and simulation differ by {np.max(error_db):.3f} dB and "
                              f"{np.max(error_deg):.3f} deg (limits {COMPOSE_DB} dB, {COMPOSE_DEG} deg)")


def progress(step):
    print(f"element: {step}", flush=True)


@dataclass
class Trim:
    """A part's trim: its taps, its load grid and four-port, the composed S21 and the 32 pairs picked."""
    taps: np.ndarray
    vmid: float
    select_mv: float
    load: np.ndarray
    network: np.ndarray
    composed: np.ndarray
    pairs: list
    floor: float
    named: float
    transposed: float


def trim_part(session, step=progress, grid_parts=1):
    """Taps, grid, four-port and the pick, all at the session's own supply and temperature."""
    taps, vmid, select_mv = tap_voltages(session)
    step(f"taps read, {taps[0, 0]:.3f} to {taps[0, -1]:.3f} V")
    load = load_grid(session, taps, vmid, grid_parts)
    named, transposed = trim.check_grid(load[..., 0, 0])
    step(f"grid of {trim.CODES} x {trim.CODES} load pairs simulated")
    network = four_port(session)
    step("four-port simulated")
    np.save(session.path("load_grid.npy"), load)
    np.save(session.path("fourport.npy"), network)
    composed = trim.terminate_pair(network, load)[1]
    codes, floor = trim.pick_pairs(composed, window_db=PICK_WINDOW_DB)
    step(f"trim picked, {measure.STATES} states")
    pairs = [tuple(map(int, pair)) for pair in codes]
    return Trim(taps, vmid, select_mv, load, network, composed, pairs, floor, named, transposed)


def run(session, report=print, step=progress):
    part = trim_part(session, step)
    taps, vmid, select_mv, composed = part.taps, part.vmid, part.select_mv, part.composed
    floor, named, transposed = part.floor, part.named, part.transposed
    chosen = part.pairs
    untrimmed = nominal_pairs()
    s, over_band = element_sweep(session, chosen + EXTRA_PAIRS, swept=len(chosen))
    s11, s21 = s[:, 0, 0], s[:, 1, 0]
    step(f"whole element checked at {len(chosen) + len(EXTRA_PAIRS)} code pairs, the states "
         f"from {BAND_START / 1e9:g} to {BAND_STOP / 1e9:g} GHz")
    checked = slice(0, len(chosen) + len(EXTRA_PAIRS))
    predicted = composed[tuple(np.array(chosen + EXTRA_PAIRS).T)]
    error_db = np.abs(measure.db20(s21[checked]) - measure.db20(predicted))
    error_deg = np.abs(measure.wrap_deg(np.degrees(np.angle(s21[checked] / predicted))))
    trimmed, trimmed_s11 = s21[:measure.STATES], s11[:measure.STATES]
    # before trim, from the composition, which the checked pairs hold to the whole element
    pretrim = composed[tuple(np.array(untrimmed).T)]
    write_touchstone(session.folder, band(), over_band)
    write_trim_table(session.folder / "trim_table.csv", chosen, trimmed)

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
        "tap_select_mv": select_mv,
    }
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    report_states(report, chosen, trimmed)
    check_composition(error_db, error_deg)
    return figures


def main(argv=None):
    args = kit.bench_parser("Trim the element and report its 32 states").parse_args(argv)
    return kit.run_bench("element", run, args)


if __name__ == "__main__":
    sys.exit(main())
