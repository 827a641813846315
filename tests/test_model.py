# ============================================================================
# test_model.py  Reductions behind the element's Verilog-A model
# ============================================================================
import shutil

import numpy as np
import pytest

from pudrin import measure, model
from pudrin.ngspice import ROOT

W0 = model.W0


# ---------------------------------------------------------------------------
# Netlist values
# ---------------------------------------------------------------------------

def test_netlist_values_of_the_cells():
    values = model.netlist_values()
    assert values["lwind"] == pytest.approx(401.9e-12)
    assert values["mutual"] == pytest.approx(284.2e-12)
    assert values["l1"] == pytest.approx(500e-12)
    assert values["qind"] == 15 and values["fq"] == pytest.approx(28e9)
    assert values["cy_side"] == pytest.approx(5.6e-6)
    assert values["cx_side"] == pytest.approx(8.7e-6)
    assert values["cin_side"] == pytest.approx(36.5e-6)
    assert [values[k] for k in ("cwire_in", "cwire_iso", "cwire_out", "cwire_vm")] == pytest.approx(
        [10e-15, 8e-15, 10e-15, 30e-15])


@pytest.mark.parametrize("cell, line", [("pi_load.spice", "xl1 l p ind_q15 l=500p"),
                                        ("pudrin.spice", "xwiso iso   vss cparasitic c=8f"),
                                        ("lumped.spice", ".param mutual = 284.2p")])
def test_netlist_values_fail_on_a_missing_line(tmp_path, cell, line):
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    text = (folder / cell).read_text()
    assert line in text
    (folder / cell).write_text(text.replace(line, ""))
    with pytest.raises(model.ModelError):
        model.netlist_values(folder)


@pytest.mark.parametrize("text, value", [("401.9p", 401.9e-12), ("8f", 8e-15), ("28e9", 28e9), ("1.5u", 1.5e-6)])
def test_numbers_with_spice_scales(text, value):
    assert model._number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(model.ModelError):
        model._number("4o1p")


# ---------------------------------------------------------------------------
# Branches and the DAC
# ---------------------------------------------------------------------------

def branch(r, c, omega=W0):
    return 1 / (np.asarray(r) + 1 / (1j * omega * np.asarray(c)))


def test_series_rc_known_answer():
    r, c = model.series_rc(branch([2.0, -1.0], [100e-15, 50e-15]))
    assert r == pytest.approx([2.0, -1.0])
    assert c == pytest.approx([100e-15, 50e-15])


@pytest.mark.parametrize("y", [0.0, np.nan, 1 / (1.0 + 1j * W0 * 1e-9)])
def test_series_rc_refuses_zero_nan_and_inductive(y):
    with pytest.raises(model.ModelError):
        model.series_rc([y])


def test_dac_step_of_a_linear_string():
    step, worst = model.dac_step(np.arange(128) * 4.3e-3)
    assert step == pytest.approx(4.3e-3)
    assert worst < 1e-9


@pytest.mark.parametrize("string", [
    np.arange(128) * 4.3e-3 + 1e-3 * np.sin(np.pi * np.arange(128) / 127),
    np.arange(128)[::-1] * 4.3e-3,
    np.arange(127) * 4.3e-3,
    np.where(np.arange(128) == 64, np.nan, np.arange(128) * 4.3e-3)])
def test_dac_step_refuses_a_bent_falling_short_or_garbled_string(string):
    with pytest.raises(model.ModelError):
        model.dac_step(string)


# ---------------------------------------------------------------------------
# Core tables
# ---------------------------------------------------------------------------

def nodal(branches, nodes=4):
    y = np.zeros((nodes, nodes), complex)
    for a, b, value in branches:
        y[a, a] += value
        if b is not None:
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value
    return y


FREQ = np.linspace(*model.CORE_BAND)


def synthetic_core(extra_vmid=0.6e-15, extra_gnd=2.7e-15, drift=0.0):
    """(p, q, l, vmid) admittances of a core built from known branches at every table point and frequency."""
    points = model.TABLE_POINTS
    cgate = np.linspace(180e-15, 53e-15, points)
    rgate = np.linspace(7.0, 0.7, points)
    ggate = np.linspace(0.1e-3, -0.4e-3, points)
    cjunc = np.linspace(51e-15, 29e-15, points)
    rjunc = np.linspace(40.0, 80.0, points)
    cores = []
    for k in range(points):
        row = []
        for f in FREQ:
            omega = 2 * np.pi * f
            gate = ggate[k] + branch(rgate[k], cgate[k], omega)
            junction = branch(rjunc[k], cjunc[k], omega)
            row.append(nodal([(0, 3, gate), (0, None, junction),
                              (1, 3, gate + 1j * omega * (extra_vmid + drift * k)),
                              (1, None, junction + 1j * omega * extra_gnd),
                              (1, 2, branch(0.055, 0.83e-12, omega)), (2, None, 1j * omega * 7e-15),
                              (3, None, branch(0.03, 4.9e-12, omega))]))
        cores.append(row)
    return np.array(cores), (cgate, rgate, ggate, cjunc, rjunc)


def test_core_tables_recover_the_branches():
    cores, (cgate, rgate, ggate, cjunc, rjunc) = synthetic_core()
    params = model.core_tables(FREQ, cores)
    for name, values in (("cgate", cgate), ("rgate", rgate), ("ggate", ggate), ("cjunc", cjunc), ("rjunc", rjunc)):
        assert [params[f"{name}_{k:02d}"] for k in range(17)] == pytest.approx(values, rel=1e-5, abs=1e-9)
    assert params["cq_vmid"] == pytest.approx(0.6e-15, rel=1e-6)
    assert params["cq_gnd"] == pytest.approx(2.7e-15, rel=1e-6)
    assert params["cs"] == pytest.approx(0.83e-12) and params["rs"] == pytest.approx(0.055)
    assert params["cl"] == pytest.approx(7e-15)
    assert params["cret"] == pytest.approx(4.9e-12) and params["rret"] == pytest.approx(0.03)


def test_gate_fit_keeps_the_series_r_from_going_negative():
    omega = 2 * np.pi * FREQ
    y = -0.5e-3 + branch(-2.0, 60e-15, omega)
    _, r, _ = model.gate_fit(FREQ, y)
    assert r >= 0


def test_core_tables_keep_p_and_q_apart():
    cores = synthetic_core(extra_vmid=0.0, extra_gnd=3e-15)[0]
    params = model.core_tables(FREQ, cores)
    assert params["cq_gnd"] == pytest.approx(3e-15, rel=1e-6)
    assert abs(params["cq_vmid"]) < 1e-20


def test_core_tables_refuse_wiring_that_moves_with_the_tap():
    with pytest.raises(model.ModelError):
        model.core_tables(FREQ, synthetic_core(drift=0.2e-15)[0])


@pytest.mark.parametrize("cut", ["points", "frequencies", "no 28 GHz"])
def test_core_tables_refuse_the_wrong_shape(cut):
    cores = synthetic_core()[0]
    freq = FREQ
    if cut == "points":
        cores = cores[:16]
    elif cut == "frequencies":
        cores = cores[:, :8]
    else:
        freq = FREQ + 1e8
    with pytest.raises(model.ModelError):
        model.core_tables(freq, cores)


# ---------------------------------------------------------------------------
# Driver fit and compression
# ---------------------------------------------------------------------------

def synthetic_driver(freq):
    poles = np.array([-0.1 + 0.85j, -0.2 + 1.1j, -0.6 + 0.95j, -3.0])
    s11 = model.wave_response(poles, [0.01 + 0.02j, -0.02j, 0.01, 0.05], 0.1, freq)
    s21 = model.wave_response(poles, [0.5 - 0.2j, 0.3 + 0.4j, -0.2j, 1.0], 2.0, freq)
    s22 = model.wave_response(poles, [0.02, 0.01j, 0.03, -0.1], -0.1, freq)
    s = np.zeros((len(freq), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    return s


def test_driver_fit_reproduces_a_known_response():
    freq = np.linspace(*model.DRIVER_BAND)
    s = synthetic_driver(freq)
    params, error = model.driver_fit(freq, s)
    assert error["fit_s21_db"] < 1e-3 and error["fit_s21_deg"] < 1e-2
    poles = [params[f"pole{k}_re"] + 1j * params[f"pole{k}_im"] for k in range(1, 5) if f"pole{k}_re" in params]
    for known in (-0.1 + 0.85j, -0.2 + 1.1j, -0.6 + 0.95j):
        assert min(abs(np.array(poles) - known)) < 2e-3


def test_driver_fit_refuses_nan():
    freq = np.linspace(*model.DRIVER_BAND)
    s = synthetic_driver(freq)
    s[3, 1, 0] = np.nan
    with pytest.raises(model.ModelError):
        model.driver_fit(freq, s)


def test_wave_response_takes_conjugates_of_pairs_only():
    freq = np.array([28e9])
    assert model.wave_response([-1.0], [2.0], 0.0, freq)[0] == pytest.approx(2 / (1j + 1))
    pair = model.wave_response([-1.0 + 1j], [1.0], 0.0, freq)[0]
    assert pair == pytest.approx(1 / (1j + 1 - 1j) + 1 / (1j + 1 + 1j))


def fundamental(bsat, drive):
    theta = np.linspace(0, 2 * np.pi, 4097)[:-1]
    return 2 * np.mean(bsat * np.tanh(drive * np.sin(theta) / bsat) * np.sin(theta))


@pytest.mark.parametrize("op1db", [-2.0, 0.8, 4.0])
def test_saturation_puts_the_compression_point_at_op1db(op1db):
    bsat = model.saturation(op1db)
    wave = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (op1db / 10))
    drive = wave / 10 ** (-1 / 20)
    assert fundamental(bsat, drive) == pytest.approx(wave, rel=1e-3)


def test_saturation_scales_with_the_output_amplitude():
    assert model.saturation(6.0) / model.saturation(0.0) == pytest.approx(10 ** (6 / 20))


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def test_agreement_known_answer_in_both_orders():
    transistors = np.array([2.0, 2.0 * np.exp(1j * np.radians(90))])
    model_s21 = np.array([2.0 * 10 ** (0.3 / 20), 2.0 * np.exp(1j * np.radians(91.5))])
    gain, phase, _, _ = model.agreement(model_s21, transistors)
    assert gain == pytest.approx(0.3) and phase == pytest.approx(1.5)
    gain, phase, _, _ = model.agreement(model_s21[::-1], transistors[::-1])
    assert gain == pytest.approx(0.3) and phase == pytest.approx(1.5)


def test_agreement_wraps_the_phase():
    _, phase, _, signed = model.agreement(np.exp(1j * np.radians([179.0])), np.exp(1j * np.radians([-179.0])))
    assert phase == pytest.approx(2.0) and signed[0] == pytest.approx(-2.0)


def test_agreement_keeps_the_sign():
    _, _, gain, phase = model.agreement(np.array([1.0]), np.array([2.0 * np.exp(1j * 0.1)]))
    assert gain[0] == pytest.approx(-measure.db20(2.0)) and phase[0] < 0


@pytest.mark.parametrize("model_s21, transistors", [([1.0, 1.0], [1.0]), ([np.nan], [1.0]), ([0.0], [1.0]), ([], [])])
def test_agreement_refuses_unequal_or_garbled_states(model_s21, transistors):
    with pytest.raises(model.ModelError):
        model.agreement(np.array(model_s21, complex), np.array(transistors, complex))


# ---------------------------------------------------------------------------
# The Verilog-A source
# ---------------------------------------------------------------------------

def test_model_compiles(tmp_path):
    assert model.compile_model(tmp_path).stat().st_size > 0


def test_card_holds_every_parameter_once(tmp_path):
    params = {"cs": 0.8e-12, "code_step": 1.0, "bsat": 1.2}
    model.write_card(tmp_path / "card.spice", params)
    lines = (tmp_path / "card.spice").read_text().splitlines()
    assert lines[1] == ".model pudrin_card pudrin"
    assert sorted(line.split("=")[0] for line in lines[2:]) == ["+ bsat", "+ code_step", "+ cs"]
