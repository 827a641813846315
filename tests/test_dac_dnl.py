# ============================================================================
# test_dac_dnl.py  DAC DNL reader and its decks
# ============================================================================
import numpy as np
import pytest

from pudrin import dac_dnl, measure
from pudrin.ngspice import SimulationError

LSB = 4e-3
CODES = np.arange(dac_dnl.CODES)


def ladder(extra=None):
    """Output at each code: LSB steps, with extra LSBs added to the steps into the codes given."""
    steps = np.ones(dac_dnl.CODES - 1)
    for code, more in (extra or {}).items():
        steps[code - 1] += more
    return 0.01 + LSB * np.concatenate([[0.0], np.cumsum(steps)])


class FakeSession:
    """Prints the string current and writes the sweep in Gray order, as ngspice would."""

    def __init__(self, folder, outputs, current="itop_ua = 1.8101e+02", spoil=None):
        self.folder, self.outputs, self.current, self.spoil = folder, outputs, current, spoil
        self.runs = []

    def run(self, name, body, parents):
        self.runs.append((name, body, parents))
        if name == "current":
            return self.current
        if self.outputs is not None:
            steps = np.arange(dac_dnl.CODES)
            rows = np.column_stack([steps, self.outputs[dac_dnl.gray(steps)]])
            if self.spoil:
                rows = self.spoil(rows)
            np.savetxt(self.path("dac_dnl.txt"), rows)
        return ""

    def path(self, name):
        return self.folder / name


def run(session):
    printed = []
    return dac_dnl.run(session, report=printed.append), printed


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_one_wide_step(tmp_path):
    figures, printed = run(FakeSession(tmp_path, ladder({40: 0.5})))
    # the end points span 127.5 steps, so the LSB is 127.5 / 127 of a step
    assert figures["dnl_lsb"] == pytest.approx(1.5 * 127 / 127.5 - 1, rel=1e-6)
    assert figures["dnl_code"] == 40
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3 * 127.5 / 127, rel=1e-6)
    assert figures["span_mv"] == pytest.approx(LSB * 1e3 * 127.5, rel=1e-6)
    assert figures["itop_ua"] == pytest.approx(181.01)
    value = next(line for line in printed if line.startswith("dnl_lsb = "))
    assert float(value.split("=")[1]) == pytest.approx(figures["dnl_lsb"], rel=1e-5)


def test_even_ladder_reads_zero(tmp_path):
    figures, _ = run(FakeSession(tmp_path, ladder()))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.3, 0.6, 90), (0.6, 0.3, 30)])
def test_larger_of_two_steps_in_either_order(tmp_path, first, second, worst):
    figures, _ = run(FakeSession(tmp_path, ladder({30: first, 90: second})))
    assert figures["dnl_code"] == worst
    assert figures["dnl_lsb"] == pytest.approx(1.6 * 127 / 127.9 - 1, rel=1e-6)


def test_narrow_step_counts_by_its_size(tmp_path):
    # a step of 0.2 LSB (DNL -0.8) outweighs one of 1.3 LSB
    figures, _ = run(FakeSession(tmp_path, ladder({20: 0.3, 64: -0.8})))
    assert figures["dnl_code"] == 64
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.2 * 127 / 126.5, rel=1e-6)


def test_gray_order_is_undone(tmp_path):
    outputs = ladder({5: 0.4})
    steps = np.arange(dac_dnl.CODES)
    assert sorted(dac_dnl.gray(steps)) == list(steps)
    figures, _ = run(FakeSession(tmp_path, outputs))
    assert figures["dnl_code"] == 5


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def failing_main(monkeypatch, session, capsys):
    monkeypatch.setattr(dac_dnl.kit, "bench_session", lambda args, leaves: session)
    code = dac_dnl.main([])
    return code, capsys.readouterr().err


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    code, error = failing_main(monkeypatch, FakeSession(tmp_path, None), capsys)
    assert code == 1
    assert "wrote no" in error


def test_falling_output_fails(tmp_path, monkeypatch, capsys):
    code, error = failing_main(monkeypatch, FakeSession(tmp_path, ladder()[::-1]), capsys)
    assert code == 1
    assert "falls" in error


def test_missing_current_fails(tmp_path):
    with pytest.raises(SimulationError, match="printed no itop_ua"):
        run(FakeSession(tmp_path, ladder(), current="no current here"))


def test_no_current_fails(tmp_path):
    with pytest.raises(SimulationError, match="gives the string"):
        run(FakeSession(tmp_path, ladder(), current="itop_ua = 0.0"))


def test_short_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="127 steps"):
        run(FakeSession(tmp_path, ladder(), spoil=lambda rows: rows[:-1]))


def test_steps_out_of_order_fail(tmp_path):
    def swap(rows):
        rows[[3, 4]] = rows[[4, 3]]
        return rows

    with pytest.raises(SimulationError, match="steps"):
        run(FakeSession(tmp_path, ladder(), spoil=swap))


def test_garbled_sweep_fails(tmp_path):
    session = FakeSession(tmp_path, ladder())
    run(session)
    text = session.path("dac_dnl.txt").read_text().splitlines()
    text[10] = text[10][:12] + " ?"
    session.path("dac_dnl.txt").write_text("\n".join(text))
    with pytest.raises(SimulationError):
        dac_dnl.outputs_by_code(session.path("dac_dnl.txt"))


def test_non_finite_output_fails(tmp_path):
    def spoil(rows):
        rows[50, 1] = np.nan
        return rows

    with pytest.raises(measure.MeasureError):
        run(FakeSession(tmp_path, ladder(), spoil=spoil))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_sweep_is_fed_the_current_that_bias_gives(tmp_path):
    session = FakeSession(tmp_path, ladder(), current="itop_ua = 1.2345e+02")
    run(session)
    (first, current_body, current_parents), (second, sweep_body, sweep_parents) = session.runs
    assert (first, second) == ("current", "sweep")
    assert "xbias en r1 r2 it1 it2 iv vdd 0 bias" in current_body.splitlines()
    assert "vtop it1 top dc 0" in current_body.splitlines()
    assert current_parents == ["cells/bias.spice"]
    assert "itop 0 top dc 123.45u" in sweep_body.splitlines()
    assert "bias" not in sweep_body and sweep_parents == []
    for body in (current_body, sweep_body):
        assert "xdac d0 d1 d2 d3 d4 d5 d6 en out top vdd 0 dac7" in body.splitlines()
        assert "ven en 0 dc {vdd}" in body.splitlines()


def test_bit_sources_count_in_gray_code():
    # evaluate the B-source expressions as ngspice would, at every step
    def value(expression, step):
        body = expression.split("v = ", 1)[1].replace("{vdd}", "1").replace("v(step)", str(step))
        return eval(body, {"floor": np.floor, "abs": abs})

    sources = [dac_dnl.bit_source(bit) for bit in range(dac_dnl.BITS)]
    for step in range(dac_dnl.CODES):
        code = sum(int(value(source, step)) << bit for bit, source in enumerate(sources))
        assert code == dac_dnl.gray(step)
        if step:
            assert bin(code ^ dac_dnl.gray(step - 1)).count("1") == 1
