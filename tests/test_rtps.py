# ============================================================================
# test_rtps.py  RTPS-alone decks: taps, output block, code pairs
# ============================================================================
import numpy as np
import pytest

from pudrin import rtps
from pudrin.ngspice import SimulationError


class Recorder:
    """Stands in for a session: keeps each deck body and answers with prepared wrdata rows."""

    def __init__(self, folder, rows):
        self.folder, self.rows, self.bodies = folder, rows, {}
        self.vdd = 1.2

    def path(self, name):
        return self.folder / name

    def run(self, name, body, parents):
        self.bodies[name] = body
        self.path(f"{name}.txt").write_text(self.rows)


def test_nominal_taps_known_answer():
    taps = rtps.nominal_taps(1.2)
    assert taps.shape == (2, 128)
    assert taps[0, 0] == 0.0
    assert taps[1, 64] == pytest.approx(0.5 * 0.46 * 1.2)
    assert taps[0, 127] == pytest.approx(127 / 128 * 0.46 * 1.2)


def test_pairs_set_c1_on_t1_and_c2_on_t2(tmp_path):
    taps = np.vstack([np.arange(128) * 1e-3, np.arange(128) * 1e-3 + 0.5])
    row = "2.8e10 0.1 0 0.5 0.5\n"
    session = Recorder(tmp_path, row * 2)
    s11, s21 = rtps.rtps_s(session, taps, 0.6, [(3, 100), (100, 3)])
    body = session.bodies["rtps"]
    first, second = body.index("alter vt1 dc = 0.003\n"), body.index("alter vt1 dc = 0.1\n")
    assert first < body.index("alter vt2 dc = 0.6\n") < second < body.index("alter vt2 dc = 0.503\n")
    assert s21 == pytest.approx([0.5 + 0.5j] * 2)


def test_output_port_sits_behind_the_block(tmp_path):
    session = Recorder(tmp_path, "2.8e10 " + "0.1 0 " * 16 + "\n")
    rtps.four_port(session, rtps.nominal_taps(1.2), 0.6)
    session.rows = "2.8e10 0.1 0 0.5 0.5\n"
    rtps.rtps_s(session, rtps.nominal_taps(1.2), 0.6, [(0, 0)])
    for body in session.bodies.values():
        assert rtps.OUTPUT_BLOCK in body
        assert "hiso 0" not in body


def test_short_answer_fails(tmp_path):
    session = Recorder(tmp_path, "2.8e10 0.1 0 0.5 0.5\n")
    with pytest.raises(SimulationError, match="expected 2"):
        rtps.rtps_s(session, rtps.nominal_taps(1.2), 0.6, [(0, 0), (1, 1)])
