# ============================================================================
# test_bias_loop.py  Tian probe splice, loop gain and phase margin
# ============================================================================
import numpy as np
import pytest
from scipy.optimize import brentq

from pudrin import bias_loop, measure
from pudrin.ngspice import ROOT

FREQ = np.logspace(3, 10, 141)


def single_pole(freq, dc_gain, pole):
    return dc_gain / (1 + 1j * freq / pole)


def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def exact_margin(loop):
    unity = brentq(lambda f: abs(loop(f)) - 1, FREQ[0], FREQ[-1])
    return 180 + np.degrees(np.angle(loop(unity))), unity


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

def test_single_pole_margin():
    figures = bias_loop.phase_margin(FREQ, single_pole(FREQ, 1000, 1e4))
    unity = 1e4 * np.sqrt(1000 ** 2 - 1)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 1e4)), abs=0.2)
    assert figures["low_freq_gain_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=0.01)


@pytest.mark.parametrize("second", [1e7, 3e7, 1e8])
def test_two_pole_margin(second):
    loop = lambda f: two_pole(f, 1000, 1e4, second)
    margin, unity = exact_margin(loop)
    figures = bias_loop.phase_margin(FREQ, loop(FREQ))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.03)


def test_two_pole_margin_near_45_degrees():
    # unity gain at the second pole, where the first pole has turned by 89.94 degrees
    loop = lambda f: two_pole(f, 1000 * np.sqrt(2), 1e4, 1e7)
    margin, _ = exact_margin(loop)
    assert margin == pytest.approx(45.06, abs=0.02)
    assert bias_loop.phase_margin(FREQ, loop(FREQ))["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def double_crossing(first_margin, second_margin):
    """|T| falls through 0 dB at 1 MHz, rises again, and falls at 100 MHz, with the margins given."""
    log_f = np.log10(FREQ)
    gain_db = np.interp(log_f, [3, 6, 6.5, 7.5, 8, 10], [40, 0, -10, 10, 0, -40])
    phase = np.interp(log_f, [3, 6, 7, 8, 10], [0, first_margin - 180, -100, second_margin - 180, -200])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(60.0, 40.0), (40.0, 60.0)])
def test_worst_of_two_crossings_in_both_orders(margins):
    figures = bias_loop.phase_margin(FREQ, double_crossing(*margins))
    assert figures["phase_margin_deg"] == pytest.approx(40.0, abs=0.5)
    expected = 1e6 if margins[0] < margins[1] else 1e8
    assert figures["unity_gain_hz"] == pytest.approx(expected, rel=0.05)


def test_loop_that_never_reaches_0_db_fails():
    with pytest.raises(bias_loop.LoopError, match="never crosses"):
        bias_loop.phase_margin(FREQ, single_pole(FREQ, 0.5, 1e4))


def test_loop_still_above_0_db_at_the_top_fails():
    with pytest.raises(bias_loop.LoopError, match="still"):
        bias_loop.phase_margin(FREQ, single_pole(FREQ, 1e3, 1e9))


def test_positive_feedback_fails():
    with pytest.raises(bias_loop.LoopError, match="positive feedback"):
        bias_loop.phase_margin(FREQ, -single_pole(FREQ, 1000, 1e4))


def test_garbled_input_fails():
    loop = single_pole(FREQ, 1000, 1e4)
    garbled = loop.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasureError):
        bias_loop.phase_margin(FREQ, garbled)
    with pytest.raises(measure.MeasureError):
        bias_loop.phase_margin(FREQ[::-1], loop)
    with pytest.raises(measure.MeasureError):
        bias_loop.phase_margin(FREQ[:-1], loop)
    with pytest.raises(measure.MeasureError):
        bias_loop.phase_margin([], [])


# ---------------------------------------------------------------------------
# Tian combination
# ---------------------------------------------------------------------------

def probe_runs(gain, source, load):
    """Both probe runs on a loop of a driver with source impedance and a load that loads it.

    The driver's open-circuit output is -gain times v(B); the load is an impedance at B.
    """
    # voltage injection, v(B) - v(A) = 1
    v_b = 1 / (1 + gain + source / load)
    v_a = v_b - 1
    # current injection of 1 A into A, with A and B joined
    node = source / (1 + gain + source / load)
    into_b = node / load
    return (np.column_stack([FREQ, v_a, v_b]), np.column_stack([FREQ, into_b]))


def test_tian_combination_on_a_loaded_loop():
    gain = two_pole(FREQ, 1000, 1e4, 1e7)
    source = 5e3 / (1 + 1j * FREQ / 1e6)
    load = 2e3 + 1 / (2j * np.pi * FREQ * 1e-12)
    freq, loop = bias_loop.loop_gain(*probe_runs(gain, source, load))
    assert np.allclose(freq, FREQ)
    assert np.allclose(loop, gain * load / (load + source), rtol=1e-9)


def test_tian_sides_swapped_gives_another_gain():
    gain = two_pole(FREQ, 1000, 1e4, 1e7)
    source = 5e3 + 0 * FREQ
    load = 2e3 + 0 * FREQ
    voltage, current = probe_runs(gain, source, load)
    voltage[:, [1, 2]] = voltage[:, [2, 1]]
    _, loop = bias_loop.loop_gain(voltage, current)
    assert not np.allclose(loop, gain * load / (load + source), rtol=0.1)


def test_tian_runs_of_other_frequencies_fail():
    voltage, current = probe_runs(100 + 0 * FREQ, 1e3 + 0 * FREQ, 1e3 + 0 * FREQ)
    current[:, 0] *= 2
    with pytest.raises(bias_loop.LoopError, match="different frequencies"):
        bias_loop.loop_gain(voltage, current)
    current[:, 0] = FREQ
    current[5, 1] = np.inf
    with pytest.raises(bias_loop.LoopError, match="non-finite"):
        bias_loop.loop_gain(voltage, current)


# ---------------------------------------------------------------------------
# Probe splice
# ---------------------------------------------------------------------------

CELL = """.subckt bias en i1 i2 vdd vss
xmpy y pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1  $ pull-up
xqb y x eb vss npn13G2 Nx=1
xre eb vss vss rppd w=0.5u l=8u
xmnc pc y sn vss sg13_lv_nmos w=2u l=2u
+ ng=1
xcy y vss cap_cmim w=12u l=12u
.ends bias
"""


def test_splice_breaks_the_one_gate_on_the_collector():
    text, collector = bias_loop.splice(CELL)
    assert collector == "y"
    assert "xmnc pc tian_b sn vss sg13_lv_nmos w=2u l=2u ng=1" in text
    assert "vtian tian_b y dc 0 ac {tian_v}" in text
    assert text.index("itian 0 y") < text.index(".ends bias")
    # the pull-up and the cap stay on the collector
    assert "xmpy y pg" in text and "xcy y vss" in text


def test_splice_of_the_project_cell():
    text, collector = bias_loop.splice((ROOT / "cells/bias.spice").read_text())
    assert collector == "y"
    assert text.count(bias_loop.PROBE) == 2


def test_splice_fails_on_a_second_gate():
    with pytest.raises(bias_loop.LoopError, match="2 gates"):
        bias_loop.splice(CELL.replace(".ends", "xmx a y vss vss sg13_lv_nmos w=1u l=1u\n.ends"))


def test_splice_fails_without_a_gate():
    with pytest.raises(bias_loop.LoopError, match="0 gates"):
        bias_loop.splice(CELL.replace("xmnc pc y sn", "xmnc pc z sn"))


def test_splice_fails_on_two_npn():
    with pytest.raises(bias_loop.LoopError, match="2 npn"):
        bias_loop.splice(CELL.replace(".ends", "xq2 a b vss vss npn13G2 Nx=1\n.ends"))


def test_splice_fails_without_the_cell():
    with pytest.raises(bias_loop.LoopError, match="0 times"):
        bias_loop.splice(CELL.replace("bias", "nokit_bias"))
    with pytest.raises(bias_loop.LoopError, match="no .ends"):
        bias_loop.splice(CELL.replace(".ends bias", ""))


MAGIC_CELL = """* bias, extracted by Magic
.subckt bias en i1 i2 it1 it2 iv vdd vss
X3 y pg vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Xqb y x eb vss npn13g2 nx=1
X7 pc y sn vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X8 sn se vss rppd l=20u w=0.5u b=0
Cw1 y vss 1.2e-15
.ends bias
"""


def test_splice_of_an_extracted_cell():
    text, collector = bias_loop.splice(MAGIC_CELL)
    assert collector == "y"
    assert "X7 pc tian_b sn vss sg13_lv_nmos" in text
    assert "X3 y pg vdd vdd" in text and "Cw1 y vss 1.2e-15" in text


# ---------------------------------------------------------------------------
# Bench on the bias alone
# ---------------------------------------------------------------------------

SOURCE, LOAD = 5e3, 2e3


class FakeSession:
    def __init__(self, folder):
        self.folder, self.header, self.vdd, self.minutes = folder, folder / "header.spice", 1.2, 15
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(MAGIC_CELL)

    def path(self, name):
        return self.folder / name


class ProbedSession:
    """Writes both probe runs of a known loop where ngspice would."""
    decks = []

    def __init__(self, folder, header, netlist, vdd, minutes):
        self.folder = folder

    def run_together(self, decks):
        ProbedSession.decks = decks
        gain = two_pole(FREQ, 1000, 1e4, 1e7)
        voltage, current = probe_runs(gain, SOURCE + 0 * FREQ, LOAD + 0 * FREQ)
        one = np.ones_like(FREQ)

        def columns(*values):
            return np.column_stack([FREQ] + [part for value in values for part in (value.real, value.imag)])

        np.savetxt(self.folder / "loop_v.txt", columns(voltage[:, 1], voltage[:, 2], one))
        np.savetxt(self.folder / "loop_i.txt", columns(one, one, -current[:, 1]))
        return ["", ""]


@pytest.mark.parametrize("driver_schematic, parents", [
    (True, ["cells/drv_core.spice", "cells/driver.spice"]),
    (False, ["cells/driver.spice"])])
def test_bench_reads_the_known_margin(tmp_path, monkeypatch, driver_schematic, parents):
    monkeypatch.setattr(bias_loop, "Session", ProbedSession)
    figures = bias_loop.run(FakeSession(tmp_path), report=lambda line: None, driver_schematic=driver_schematic)
    margin, unity = exact_margin(lambda f: two_pole(f, 1000 * LOAD / (LOAD + SOURCE), 1e4, 1e7))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.03)
    assert [deck[2] for deck in ProbedSession.decks] == [parents, parents]
    assert "tian_b" in (tmp_path / "bias_probe.spice").read_text()


def test_driver_schematic_runs_the_bias_alone(tmp_path, monkeypatch):
    seen = {}

    def session(args, leaves):
        seen["leaves"] = leaves
        return FakeSession(tmp_path)

    monkeypatch.setattr(bias_loop.kit, "bench_session", session)
    monkeypatch.setattr(bias_loop, "Session", ProbedSession)
    assert bias_loop.main(["--driver-schematic"]) == 0
    assert seen["leaves"] == ["bias"]
    assert ProbedSession.decks[0][2][0] == "cells/drv_core.spice"


def test_missing_probe_run_fails(tmp_path, monkeypatch, capsys):
    class Silent(ProbedSession):
        def run_together(self, decks):
            return ["", ""]

    monkeypatch.setattr(bias_loop.kit, "bench_session", lambda args, leaves: FakeSession(tmp_path))
    monkeypatch.setattr(bias_loop, "Session", Silent)
    assert bias_loop.main(["--driver-schematic"]) == 1
    assert "wrote no" in capsys.readouterr().err
