# ============================================================================
# model.py  Block runs, Verilog-A model and its agreement
# ============================================================================
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares
from skrf.vectorFitting import VectorFitting

from . import driver_p1db, element, kit, measure, p1db
from .ngspice import BIAS, BIAS_LOADS, ROOT, SimulationError, complex_columns, read_rows

FREQ = element.FREQ
W0 = 2 * np.pi * FREQ
Z0 = 50.0
SOURCE = ROOT / "model" / "pudrin.va"
CARD = "pudrin_model.spice"
OSDI = "pudrin.osdi"
CODES = 128
# the varactor table holds 17 points over taps 0 to 127; a spline through them keeps the
# element within 0.07 dB and 0.6 deg of 129 points at tt (design runs on 1162fa7)
TABLE_POINTS = 17
# the model is compared with the transistors from 26 to 30 GHz; the rows read the middle point
BAND = (26e9, 30e9, 5)
# the core is run over 24 to 32 GHz, where the gate branch is fitted, the point at 28 GHz ten times
CORE_BAND = (24e9, 32e9, 9)
BAND_WEIGHT = 10.0
# The driver is fitted from 0.5 to 150 GHz, so that the fit's ports stay passive far out of band;
# a fit over 18 to 38 GHz alone left |S22| at 2 towards infinity, and a transient then diverged.
DRIVER_BAND = (0.5e9, 150.5e9, 301)
PAIR_SLOTS = 4
REAL_SLOTS = 4
DRIVER_PAIRS = 5
# the fit's reflections must stay passive up to 10 THz
PASSIVE_FREQ = np.logspace(8, 13, 2001)
PASSIVE_MAX = 1.0
# fit error of the driver over 24 to 32 GHz that the bench accepts
FIT_DB = 0.05
FIT_DEG = 0.5
FIT_S = 0.02
# the DAC string must be linear to this, since the model steps its taps evenly
LINEAR_MV = 0.5
# tap 1 of dac7 is its first string node; tap 0 is vss
STRING_NODE = "xdac.t{code}"


class ModelError(SimulationError):
    pass


# ---------------------------------------------------------------------------
# Values the netlists give the lumped parts
# ---------------------------------------------------------------------------

def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnumkg]?)", text.strip().lower())
    if not found:
        raise ModelError(f"{text!r} is not a number")
    return float(found[1]) * scale.get(found[2], 1.0)


def _find(pattern, text, what):
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"expected one {what}, found {len(found)}")
    return found[0]


def netlist_values(cells=ROOT / "cells"):
    """Inductors, their Q, the MIM sizes of the hybrid and input block, and the wire loads of the element."""
    cells = Path(cells)
    try:
        lumped = (cells / "lumped.spice").read_text()
        load = (cells / "pi_load.spice").read_text()
        rtps = (cells / "rtps.spice").read_text()
        top = (cells / "pudrin.spice").read_text()
    except OSError as failure:
        raise ModelError(f"cannot read a cell: {failure}") from None
    fq, q = _find(r"^\.param\s+rser\s*=\s*\{2\*3\.14159265358979\*(\S+?)\*l/(\S+?)\}", lumped, "Q of ind_q15")
    size = r"cap_cmim\s+w=(\S+)\s+l=\S+"
    values = {
        "lwind": _number(_find(r"^\.param\s+lwind\s*=\s*(\S+)", lumped, "lwind")),
        "mutual": _number(_find(r"^\.param\s+mutual\s*=\s*(\S+)", lumped, "mutual")),
        "l1": _number(_find(r"^x\w+\s+l\s+p\s+ind_q15\s+l=(\S+)", load, "L1")),
        "fq": _number(fq), "qind": _number(q),
        "cy_side": _number(_find(rf"^xcyin\s+in\s+vss\s+{size}", lumped, "port capacitor")),
        "cx_side": _number(_find(rf"^xcxin\s+in\s+cpl\s+{size}", lumped, "coupling capacitor")),
        "cin_side": _number(_find(rf"^xcin\s+in\s+hin\s+{size}", rtps, "input block")),
    }
    wire = r"^x\w+\s+{net}\s+vss\s+cparasitic\s+c=(\S+)"
    for name, net in (("cwire_in", "rfin"), ("cwire_iso", "iso"), ("cwire_out", "rfout"), ("cwire_vm", "vm")):
        values[name] = _number(_find(wire.format(net=net), top, f"wire load on {net}"))
    return values


# ---------------------------------------------------------------------------
# Reductions of the block runs
# ---------------------------------------------------------------------------

def y_from_s(s, z0=Z0):
    s = np.asarray(s, complex)
    eye = np.eye(s.shape[-1])
    return np.linalg.solve((eye + s).swapaxes(-1, -2), (eye - s).swapaxes(-1, -2)).swapaxes(-1, -2) / z0


def series_rc(y, omega=W0):
    """Series R and C of admittances y at omega."""
    y = np.asarray(y, complex)
    if np.any(y == 0) or not np.all(np.isfinite(y)):
        raise ModelError("an admittance is zero or not a number")
    z = 1 / y
    if np.any(z.imag >= 0):
        raise ModelError("a branch is not capacitive")
    return z.real, -1 / (omega * z.imag)


def dac_step(string, limit_mv=LINEAR_MV):
    """Volts a code of a linear string, from its node voltages 0 to 127 (node 0 at vss)."""
    string = np.asarray(string, float)
    if string.shape != (CODES,) or not np.all(np.isfinite(string)):
        raise ModelError(f"the DAC string must hold {CODES} numbers")
    if np.any(np.diff(string) <= 0):
        raise ModelError("the DAC string is not monotonic")
    step = string[-1] / (CODES - 1)
    worst = np.abs(string - step * np.arange(CODES)).max() * 1e3
    if worst > limit_mv:
        raise ModelError(f"the DAC string is {worst:.2f} mV off a straight line")
    return step, worst


def gate_fit(freq, y, weight=BAND_WEIGHT):
    """G, R and C of a gate branch y(f) = G + 1 / (R + 1 / (j w C)), R held at or above zero.

    The point at 28 GHz counts `weight` times, so the rows' frequency is met first.
    """
    freq, y = np.asarray(freq, float), np.asarray(y, complex)
    omega = 2 * np.pi * freq
    weights = np.where(np.isclose(freq, FREQ), weight, 1.0)
    z = 1 / y[np.argmin(abs(freq - FREQ))]
    start = [0.0, max(z.real, 0.0), -1 / (W0 * z.imag) * 1e15]

    def error(x):
        delta = (x[0] * 1e-3 + 1 / (x[1] + 1 / (1j * omega * x[2] * 1e-15)) - y) * 1e3 * weights
        return np.concatenate([delta.real, delta.imag])

    found = least_squares(error, start, bounds=([-np.inf, 0.0, 1e-3], [np.inf, np.inf, np.inf]))
    if not found.success:
        raise ModelError(f"the gate branch fit failed: {found.message}")
    return found.x[0] * 1e-3, found.x[1], found.x[2] * 1e-15


def core_tables(freq, y):
    """Model parameters of one pi_core from its (p, q, l, vmid) admittance at each table point.

    y has shape (points, frequencies, 4, 4). The C1 varactor is the branch from p to vmid (gate)
    and the branch from p to ground (junction and wiring); C2 at q is the same device with more
    wiring, which is kept as two fixed capacitors. Cs is the branch from q to l. The gate branch
    takes a parallel G beside its series R and C, fitted over the band: where the channel is off,
    the kit's RF-mode network splits with a negative real part there, and a negative series R
    would make the branch unstable in a transient. The other branches are series R and C at 28 GHz.
    """
    freq, y = np.asarray(freq, float), np.asarray(y, complex)
    if y.ndim != 4 or y.shape[0] != TABLE_POINTS or y.shape[1] != len(freq) or y.shape[2:] != (4, 4):
        raise ModelError(f"the core admittance must be {TABLE_POINTS} x frequencies x 4 x 4, got {y.shape}")
    if not np.all(np.isfinite(y)):
        raise ModelError("the core admittance holds a value that is not a number")
    at = np.flatnonzero(np.isclose(freq, FREQ))
    if len(at) != 1:
        raise ModelError("the core was not run at 28 GHz")
    y28 = y[:, at[0]]
    gate = np.array([gate_fit(freq, -point[:, 0, 3]) for point in y])
    junction = y28[:, 0].sum(axis=1)
    rjunc, cjunc = series_rc(junction)
    extra_vmid = (-y28[:, 1, 3] + y28[:, 0, 3]).imag / W0
    extra_gnd = (y28[:, 1].sum(axis=1) - junction).imag / W0
    for name, extra in (("vmid", extra_vmid), ("ground", extra_gnd)):
        if np.ptp(extra) > 0.05 * max(abs(extra.mean()), 1e-15) + 1e-17:
            raise ModelError(f"the C2 node's wiring to {name} changes with the tap by {np.ptp(extra) * 1e15:.3f} fF")
    middle = TABLE_POINTS // 2
    rs, cs = series_rc(-y28[middle, 1, 2])
    rret, cret = series_rc(y28[:, 3].sum(axis=1).mean())
    params = {"cq_vmid": extra_vmid.mean(), "cq_gnd": extra_gnd.mean(), "cs": cs, "rs": rs,
              "cl": y28[:, 2].sum(axis=1).imag.mean() / W0, "cret": cret, "rret": rret}
    for name, values in (("ggate", gate[:, 0]), ("rgate", gate[:, 1]), ("cgate", gate[:, 2]),
                         ("cjunc", cjunc), ("rjunc", rjunc)):
        params.update({f"{name}_{k:02d}": value for k, value in enumerate(values)})
    return params


def wave_response(poles, residues, constant, freq, w0=W0):
    """constant + sum of r / (s - p), with complex pairs (imag > 0) taken with their conjugates."""
    s = 2j * np.pi * np.asarray(freq, float)[:, None] / w0
    poles = np.asarray(poles, complex)[None]
    residues = np.asarray(residues, complex)[None]
    pair = poles.imag > 0
    terms = np.where(pair, residues / (s - poles) + np.conj(residues) / (s - np.conj(poles)), residues / (s - poles))
    return constant + terms.sum(axis=1)


def driver_fit(freq, s, pairs=DRIVER_PAIRS):
    """Poles and residues over w0 of S11, S21 and S22 of the driver, and the fit's largest errors in band."""
    freq, s = np.asarray(freq, float), np.asarray(s, complex)
    if s.shape != (len(freq), 2, 2) or not np.all(np.isfinite(s)):
        raise ModelError("the driver's S-parameters are of the wrong shape or not numbers")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s)
    fit = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fit.vector_fit(n_poles_real=0, n_poles_cmplx=pairs, init_pole_spacing="lin", fit_constant=True,
                       fit_proportional=False)
    poles = fit.poles / W0
    if np.any(poles.real >= 0):
        raise ModelError("the driver fit holds an unstable pole")
    complex_poles, real_poles = poles[poles.imag > 0], poles[poles.imag == 0]
    if len(complex_poles) > PAIR_SLOTS or len(real_poles) > REAL_SLOTS:
        raise ModelError(f"the driver fit needs {len(complex_poles)} pairs and {len(real_poles)} real poles")
    params, fitted = {}, {}
    for name, index in (("s11", 0), ("s21", 2), ("s22", 3)):
        residues = fit.residues[index] / W0
        constant = float(fit.constant_coeff[index].real)
        params[f"{name}_0"] = constant
        pair_residues, real_residues = residues[poles.imag > 0], residues[poles.imag == 0]
        for slot, residue in enumerate(pair_residues, start=1):
            params[f"{name}_{slot}_re"], params[f"{name}_{slot}_im"] = residue.real, residue.imag
        for slot, residue in enumerate(real_residues, start=PAIR_SLOTS + 1):
            params[f"{name}_{slot}"] = residue.real
        fitted[name] = wave_response(poles, residues, constant, freq)
    for slot, pole in enumerate(complex_poles, start=1):
        params[f"pole{slot}_re"], params[f"pole{slot}_im"] = pole.real, pole.imag
    for slot, pole in enumerate(real_poles, start=PAIR_SLOTS + 1):
        params[f"pole{slot}"] = pole.real
    for name in ("s11", "s22"):
        worst = np.abs(wave_response(poles, fit.residues[0 if name == "s11" else 3] / W0,
                                     params[f"{name}_0"], PASSIVE_FREQ)).max()
        if worst > PASSIVE_MAX + 1e-3:
            raise ModelError(f"the driver fit's {name} reaches {worst:.3f} out of band")
    band = (freq >= 24e9) & (freq <= 32e9)
    error = {"fit_s21_db": float(np.abs(measure.db20(fitted["s21"][band]) - measure.db20(s[band, 1, 0])).max()),
             "fit_s21_deg": float(np.abs(np.degrees(np.angle(fitted["s21"][band] / s[band, 1, 0]))).max()),
             "fit_s11": float(np.abs(fitted["s11"][band] - s[band, 0, 0]).max()),
             "fit_s22": float(np.abs(fitted["s22"][band] - s[band, 1, 1]).max())}
    if (error["fit_s21_db"] > FIT_DB or error["fit_s21_deg"] > FIT_DEG or error["fit_s11"] > FIT_S
            or error["fit_s22"] > FIT_S):
        raise ModelError("the driver fit misses: " + ", ".join(f"{k} {v:.3g}" for k, v in error.items()))
    return params, error


def tanh_compression_point():
    """Drive x at which the fundamental of tanh(x sin) is 1 dB below x."""
    theta = np.linspace(0, 2 * np.pi, 4097)[:-1]

    def ratio(x):
        return 2 * np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta)) / x

    low, high = 0.1, 5.0
    target = 10 ** (-1 / 20)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > target else (low, middle)
    return (low + high) / 2


def saturation(op1db_dbm, z0=Z0):
    """Saturated forward wave whose tanh puts the 1 dB compression point at op1db_dbm into z0.

    Into a matched load the output voltage is half the leaving wave, so the wave at OP1dB has
    the amplitude 2 sqrt(2 z0 P); the tanh gives there 10^(-1/20) of its drive.
    """
    power = 1e-3 * 10 ** (op1db_dbm / 10)
    wave = 2 * np.sqrt(2 * z0 * power)
    x = tanh_compression_point()
    return wave / (10 ** (-1 / 20) * x)


def agreement(model, transistors):
    """Largest gain and phase differences of the model from the transistors over the states."""
    model, transistors = np.asarray(model, complex), np.asarray(transistors, complex)
    if model.shape != transistors.shape or model.ndim != 1 or len(model) == 0:
        raise ModelError("the model and the transistors must give the same states")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))) or np.any(model == 0) \
            or np.any(transistors == 0):
        raise ModelError("a state's S21 is zero or not a number")
    gain = measure.db20(model) - measure.db20(transistors)
    phase = measure.wrap_deg(np.degrees(np.angle(model / transistors)))
    return float(np.abs(gain).max()), float(np.abs(phase).max()), gain, phase


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def bias_deck():
    nodes = " ".join(f"v({STRING_NODE.format(code=code)})" for code in range(1, CODES))
    return "\n".join(["vdd vdd 0 dc {vdd}", "ven en 0 dc {vdd}", "xbias en r1 r2 top it2 vm vdd 0 bias",
                      "xdac 0 0 0 0 0 0 0 en out top vdd 0 dac7", "xvm en vm vdd 0 vmid", "rit2 it2 0 2.86k",
                      # the driver's references, near their Vbe at the bias currents
                      "rr1 r1 0 1.15k", "rr2 r2 0 1.5k", "xwm vm 0 cparasitic c=30f", "iac 0 vm dc 0 ac 1",
                      ".control", "op", "set wr_singlescale", f"wrdata bias.txt v(vm) {nodes}",
                      "ac lin 1 1Meg 1Meg", "wrdata vmid_ac.txt v(vm)", ".endc"])


def core_deck(step, vmid):
    """pi_core with ports on p, q, l and vmid, its taps fed as the element feeds them, at each table point."""
    ports = "\n".join(f"v{k} {node} 0 dc 0 ac {1 if k == 1 else 0} portnum {k} z0 {Z0:g}"
                      for k, node in enumerate(("p", "q", "l", "m"), start=1))
    names = " ".join(f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5))
    lines = ["xcore p q l t1 t2 m 0 pi_core", "vt1 t1s 0 dc 0", "vt2 t2s 0 dc 0",
             f"rt1 t1s t1 {element.TAP_SOURCE}", f"rt2 t2s t2 {element.TAP_SOURCE}", ports,
             ".control", "set appendwrite", "set wr_singlescale", f"alter v4 dc = {vmid}"]
    for point in range(TABLE_POINTS):
        volts = step * (CODES - 1) * point / (TABLE_POINTS - 1)
        lines += [f"alter {source} dc = {volts}" for source in ("vt1", "vt2", "v1", "v2", "v3")]
        lines += [f"sp lin {CORE_BAND[2]} {CORE_BAND[0]} {CORE_BAND[1]}", f"wrdata core.txt {names}", "destroy all"]
    return "\n".join(lines + [".endc"])


def driver_deck():
    """The driver between 50 ohm ports, its references fed by the bias with en high, as driver_p1db has it."""
    start, stop, points = DRIVER_BAND
    return "\n".join(["vdd vdd 0 dc {vdd}", "ven en_drv 0 dc {vdd}", "ren en_drv en 200",
                      BIAS, *BIAS_LOADS, "xdrv rfin rfout r1 r2 vdd 0 driver",
                      "xwr1 r1 0 cparasitic c=10f", "xwr2 r2 0 cparasitic c=10f",
                      "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "set wr_singlescale", f"sp lin {points} {start} {stop}",
                      "wrdata driver.txt s_1_1 s_1_2 s_2_1 s_2_2", ".endc"])


def caps_deck(values):
    """The MIMs of the hybrid and the input block, and the wire-load scale, each driven alone."""
    parts = [("cy", values["cy_side"]), ("cx", values["cx_side"]), ("cin", values["cin_side"])]
    lines = []
    for name, side in parts:
        lines += [f"x{name} {name} 0 cap_cmim w={side:.6g} l={side:.6g}", f"v{name} {name} 0 dc 0 ac 1"]
    lines += ["xwire wire 0 cparasitic c=1p", "vwire wire 0 dc 0 ac 1",
              ".control", "set wr_singlescale", f"ac lin 1 {FREQ} {FREQ}",
              "wrdata caps.txt " + " ".join(f"i(v{name})" for name, _ in parts + [("wire", 0)]), ".endc"]
    return "\n".join(lines)


def block_runs(session, report=print):
    values = netlist_values()
    for name in ("bias.txt", "vmid_ac.txt"):
        session.path(name).unlink(missing_ok=True)
    session.run("bias", bias_deck(), parents=[])
    bias = read_rows(session.path("bias.txt"), CODES + 1)[0]
    vmid = float(bias[1])
    step, linear_mv = dac_step(np.concatenate([[0.0], bias[2:]]))
    vmid_z = complex_columns(read_rows(session.path("vmid_ac.txt"), 3))[0, 0]

    for name in ("core.txt", "driver.txt", "caps.txt"):
        session.path(name).unlink(missing_ok=True)
    session.run_together([("core", core_deck(step, vmid), []),
                          ("driver", driver_deck(), driver_p1db.PARENTS),
                          ("caps", caps_deck(values), [])])
    core_rows = read_rows(session.path("core.txt"), 33)
    core = complex_columns(core_rows).reshape(TABLE_POINTS, CORE_BAND[2], 4, 4)
    driver_rows = read_rows(session.path("driver.txt"), 9)
    driver_s = complex_columns(driver_rows).reshape(-1, 2, 2)
    caps = complex_columns(read_rows(session.path("caps.txt"), 9))[0]

    params = {"vlsb": step, "rvmid": float(abs(vmid_z)), "lwind": values["lwind"], "mutual": values["mutual"],
              "l1": values["l1"], "qind": values["qind"], "fq": values["fq"], "z0": Z0}
    params.update(core_tables(core_rows[:CORE_BAND[2], 0], y_from_s(core)))
    # the port drives 1 V, so the capacitor's current is its admittance with the sign of ngspice's sources
    cy_r, params["cy"] = series_rc(-caps[0])
    cx_r, params["cx"] = series_rc(-caps[1])
    params["rcin"], params["cin"] = series_rc(-caps[2])
    scale = series_rc(-caps[3])[1] / 1e-12
    for name in ("cwire_in", "cwire_iso", "cwire_out", "cwire_vm"):
        params[name] = values[name] * scale
    fit, error = driver_fit(driver_rows[:, 0], driver_s)
    params.update(fit)

    compression = driver_p1db.run(session, report=lambda line: report(f"driver: {line}"))
    params["bsat"] = saturation(compression["op1db_dbm"])
    figures = {"vlsb_mv": step * 1e3, "dac_linear_mv": linear_mv, "vmid_v": vmid, "driver_op1db_dbm":
               compression["op1db_dbm"], **error}
    return params, figures


# ---------------------------------------------------------------------------
# The model
# ---------------------------------------------------------------------------

def write_card(path, params, name="pudrin_card"):
    """The model card of one corner, all parameters in SI units."""
    lines = ["* Model card of the Pudrin element, written by pudrin.model from the block runs",
             f".model {name} pudrin"]
    lines += [f"+ {key}={float(value):.9g}" for key, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    target = Path(folder) / OSDI
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return target


def model_deck(pairs, start, stop, points):
    """Every state as its own instance between 50 ohm source and load; one AC run serves them all."""
    lines = [".include pudrin_model.spice"]
    probes = []
    for k, (c1, c2) in enumerate(pairs):
        lines += [f"vs{k} src{k} 0 dc 0 ac 1", f"rs{k} src{k} in{k} {Z0:g}",
                  f"n{k} in{k} out{k} pudrin_card code1={c1} code2={c2}", f"rl{k} out{k} 0 {Z0:g}"]
        probes += [f"v(in{k})", f"v(out{k})"]
    lines += [".control", f"pre_osdi {OSDI}", "set wr_singlescale", f"ac lin {points} {start} {stop}",
              f"wrdata model.txt {' '.join(probes)}", ".endc"]
    return "\n".join(lines)


def run_model(session, pairs, start=FREQ, stop=FREQ, points=1, name="model"):
    """S11 and S21 of the model at each pair and frequency, shape (frequencies, pairs)."""
    session.path("model.txt").unlink(missing_ok=True)
    session.run(name, model_deck(pairs, start, stop, points), parents=[])
    rows = read_rows(session.path("model.txt"), 1 + 4 * len(pairs))
    volts = complex_columns(rows)
    return rows[:, 0], 2 * volts[:, 0::2] - 1, 2 * volts[:, 1::2]


def transistors(session, pairs, start=BAND[0], stop=BAND[1], points=BAND[2]):
    """S21 of the whole element on transistors at each pair and frequency, shape (frequencies, pairs)."""
    loop = "\n".join(f"{element.code_alters(c1, c2, session.vdd)}\nsp lin {points} {start} {stop}\n"
                     f"wrdata element.txt s_2_1\ndestroy all" for c1, c2 in pairs)
    body = "\n".join([element.supplies(), element.code_sources(), element.top_instance(),
                      "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "set appendwrite", "set wr_singlescale", loop, ".endc"])
    session.path("element.txt").unlink(missing_ok=True)
    session.run("element", body)
    rows = read_rows(session.path("element.txt"), 3)
    if rows.shape[0] != len(pairs) * points:
        raise ModelError(f"expected {len(pairs) * points} element points, got {rows.shape[0]}")
    return rows[:points, 0], complex_columns(rows).reshape(len(pairs), points).T


def compression(session, pair, levels=np.concatenate([[-36.0], np.arange(-23.0, -2.0, 2.0)])):
    """Output 1 dB compression of the model in one state, from the stepped tone of the p1db bench."""
    lines = [".include pudrin_model.spice", f"n0 rfin rfout pudrin_card code1={pair[0]} code2={pair[1]}"]
    lines += [line.replace(".control", f".control\npre_osdi {OSDI}")
              for line in p1db.tone("tone_model", levels, "v(src) v(rfout)")]
    session.path("tone_model.txt").unlink(missing_ok=True)
    session.run("tone_model", "\n".join(lines), parents=[])
    rows = read_rows(session.path("tone_model.txt"), 3)
    time = rows[:, 0]
    pin, gain = [], []
    for start, stop in zip(*p1db.windows(levels)):
        source = measure.tone_phasor(time, rows[:, 1], FREQ, start, stop, p1db.HARMONICS)
        out = measure.tone_phasor(time, rows[:, 2], FREQ, start, stop, p1db.HARMONICS)
        pin.append(10 * np.log10(abs(source) ** 2 / 8 / Z0 * 1e3))
        gain.append(10 * np.log10(abs(out) ** 2 / 2 / Z0 * 1e3) - pin[-1])
    return measure.p1db_from_sweep(np.array(pin), np.array(gain), small_points=1)[0]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(session, report=print):
    params, figures = block_runs(session, report)
    write_card(session.path(CARD), params)
    compile_model(session.folder)
    pairs = element.nominal_pairs()
    freq, _, model_s21 = run_model(session, pairs, *BAND)
    check, element_s21 = transistors(session, pairs)
    if not np.allclose(freq, check) or not np.isclose(freq[BAND[2] // 2], FREQ):
        raise ModelError("the model and the transistors ran on other frequencies")
    middle = BAND[2] // 2
    gain_err, phase_err, gain, phase = agreement(model_s21[middle], element_s21[middle])
    for f, model_f, element_f in zip(freq, model_s21, element_s21):
        if f != FREQ:
            band_db, band_deg, _, _ = agreement(model_f, element_f)
            figures[f"gain_err_{f / 1e9:.0f}ghz_db"] = band_db
            figures[f"phase_err_{f / 1e9:.0f}ghz_deg"] = band_deg

    for k, ((c1, c2), value, delta_db, delta_deg) in enumerate(zip(pairs, element_s21[middle], gain, phase)):
        report(f"state {k:2d}: c1 {c1:3d} c2 {c2:3d}  transistors {measure.db20(value):6.2f} dB "
               f"{np.degrees(np.angle(value)):7.2f} deg, model {delta_db:+.3f} dB {delta_deg:+.3f} deg")
    figures["model_op1db_dbm"] = compression(session, pairs[0])
    figures.update({"gain_err_db": gain_err, "phase_err_deg": phase_err})
    for key, value in figures.items():
        report(f"{key} = {value:.6g}")
    return figures


def main(argv=None):
    args = kit.bench_parser("Build the model from block runs and compare it with the element").parse_args(argv)
    try:
        run(kit.bench_session(args))
    except (SimulationError, measure.MeasureError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
