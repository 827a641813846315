# ============================================================================
# test_crossings.py  Crossing corners and the judging of their figures
# ============================================================================
import math

import pytest

from pudrin import crossings, kit
from pudrin.ngspice import ROOT

ROWS = {
    "idd.on_ma": [{"figure": "idd.on_ma", "max": 15, "unit": "mA", "corners": ["tt"]}],
    "startup.ic1_ma": [{"figure": "startup.ic1_ma", "min": 1.0, "unit": "mA"}],
    "function.wakeup_ns": [{"figure": "function.wakeup_ns", "max": 200, "unit": "ns"},
                           {"figure": "function.wakeup_ns", "max": 50, "unit": "ns", "stretch": True}],
    "element.pretrim_gain_spread_db": [{"figure": "element.pretrim_gain_spread_db", "unit": "dB", "stretch": True}],
}


def verdicts(bench, values):
    return {(figure, limit): word for figure, _, limit, word in crossings.judge(bench, values, ROWS)}


# limit judging

def test_max_row():
    assert verdicts("idd", {"on_ma": [14.9]})[("idd.on_ma", "at most 15 mA (row set at tt)")] == "met"
    assert verdicts("idd", {"on_ma": [15.1]})[("idd.on_ma", "at most 15 mA (row set at tt)")] == "missed"


def test_min_row():
    assert verdicts("startup", {"ic1_ma": [1.01]})[("startup.ic1_ma", "at least 1 mA")] == "met"
    assert verdicts("startup", {"ic1_ma": [0.99]})[("startup.ic1_ma", "at least 1 mA")] == "missed"


def test_two_rows_and_a_stretch():
    found = verdicts("function", {"wakeup_ns": [80]})
    assert found[("function.wakeup_ns", "at most 200 ns")] == "met"
    assert found[("function.wakeup_ns", "at most 50 ns (stretch)")] == "missed (stretch)"


def test_row_without_limit():
    found = verdicts("element", {"pretrim_gain_spread_db": [4.0]})
    assert found[("element.pretrim_gain_spread_db", "no limit (stretch)")] == "no limit"


def test_figure_with_no_row():
    assert verdicts("idd", {"on_ma": [9.0], "pd_ua": [2.0]})[("idd.pd_ua", "no row")] == "no row"


def test_missing_figure_fails():
    lines = crossings.judge("idd", {"pd_ua": [2.0]}, ROWS)
    assert ("idd.on_ma", None, "at most 15 mA (row set at tt)", "missing") in lines
    _, failed = crossings.document([("ff_wcs", "idd", {"pd_ua": [2.0]}, None)], ROWS, "abc1234", "cmd", ["ff_wcs"])
    assert failed


def test_failed_measure_fails():
    assert verdicts("startup", {"ic1_ma": [math.nan]})[("startup.ic1_ma", "at least 1 mA")] == "not a number"


@pytest.mark.parametrize("values", [[1.5, 0.5], [0.5, 1.5]])
def test_worst_of_repeated_values_in_both_orders(values):
    assert verdicts("startup", {"ic1_ma": values})[("startup.ic1_ma", "at least 1 mA")] == "missed"
    assert verdicts("idd", {"on_ma": [v * 10 for v in values]})[("idd.on_ma", "at most 15 mA (row set at tt)")] == "met"
    assert verdicts("idd", {"on_ma": [v * 20 for v in values]})[("idd.on_ma", "at most 15 mA (row set at tt)")] == "missed"


def test_rows_come_from_the_limits_file():
    rows = crossings.load_rows()
    assert [row["max"] for row in rows["idd.on_ma"]] == [15]
    assert [row.get("min") for row in rows["stability.mu_min"]] == [1.0]
    # the mismatch rows are sign-off's, so each element row is read once
    assert len(rows["element.rms_phase_err_deg"]) == 1


def test_rows_of_the_project_configuration_are_judged_too():
    rows = crossings.load_rows()
    assert [row["max"] for row in rows["hold.pushing_deg_per_10mv"]] == [0.5]
    assert [row["min"] for row in rows["hold.s21_min_db"]] == [3.0]
    lines = crossings.judge("hold", {"rms_phase_err_deg": [3.2], "gain_spread_db": [0.9], "s21_min_db": [4.0]},
                            rows)
    found = {figure: word for figure, _, _, word in lines}
    assert found["hold.rms_phase_err_deg"] == "missed" and found["hold.gain_spread_db"] == "met"
    assert found["hold.pushing_deg_per_10mv"] == "missing"


# printed figures

def test_figures_from_a_log():
    text = "\n".join(["pd_ua               =  2.536100e+00 from=  7.000000e-07 to=  9.900000e-07",
                      "on_ma = 8.8953", "ic1_ma = 1.2786e+00", "No. of Data Rows : 1234",
                      "meas tran bad avg v(x) from=1 to=2 failed!", "mu_min = 1.0569"])
    found = crossings.figures(text)
    assert found == {"pd_ua": [2.5361], "on_ma": [8.8953], "ic1_ma": [1.2786], "bad": [found["bad"][0]],
                     "mu_min": [1.0569]}
    assert math.isnan(found["bad"][0])


# decks and corners

def test_missing_deck_fails():
    with pytest.raises(crossings.BenchError, match="missing"):
        crossings.deck_body(ROOT / "benches" / "nodeck.sp")


def test_missing_deck_is_a_failure_in_the_document(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "DECKS", [("varactor", "benches/nodeck.sp", None)])
    result = crossings.run_bench(crossings.corner("ss_bcs"), "varactor", tmp_path)
    assert result[2] is None and "missing" in result[3]
    text, failed = crossings.document([result], ROWS, "abc1234", "cmd", ["ss_bcs"])
    assert failed and "The varactor bench did not run at ss_bcs" in text


def test_deck_keeps_its_includes_at_whole_paths():
    body = crossings.deck_body(ROOT / "benches" / "idd.sp")
    assert f'.include "{ROOT / "benches" / "element_top.spice"}"' in body
    assert not any(line.lower().startswith(".end") and line.lower() == ".end" for line in body)
    assert not any(line.startswith("*") for line in body)


def test_failed_command_bench_is_a_failure_in_the_document(monkeypatch, tmp_path):
    def broken(session, report, step, **settings):
        report("rms_phase_err_deg = 2.5")
        raise crossings.SimulationError("element.sp: Timestep too small")

    monkeypatch.setattr(crossings, "COMMANDS", [("hold", broken, {})])
    monkeypatch.setattr(crossings.kit, "local_session", lambda folder, corner: folder.mkdir(parents=True))
    result = crossings.run_bench(crossings.corner("tt_cold"), "hold", tmp_path)
    assert result[2] is None and "Timestep" in result[3]
    assert (tmp_path / "tt_cold" / "hold" / "hold.out").read_text() == "rms_phase_err_deg = 2.5\n"
    text, failed = crossings.document([result], ROWS, "abc1234", "cmd", ["tt_cold"])
    assert failed and "The hold bench did not run at tt_cold" in text


def test_hold_keeps_a_job_to_one_process(monkeypatch, tmp_path):
    seen = {}

    def hold_run(session, report, step, **settings):
        seen.update(settings)
        report("pushing_deg_per_10mv = 0.3")

    _, _, settings = next(row for row in crossings.COMMANDS if row[0] == "hold")
    monkeypatch.setattr(crossings, "COMMANDS", [("hold", hold_run, settings)])
    monkeypatch.setattr(crossings.kit, "local_session", lambda folder, corner: folder.mkdir(parents=True))
    _, _, values, failure = crossings.run_bench(crossings.corner("tt_hot"), "hold", tmp_path)
    assert failure is None and values == {"pushing_deg_per_10mv": [0.3]}
    assert seen == {"grid_parts": 1, "together": False}


def test_crossing_table():
    assert crossings.corner("ss_cold_low") == {"name": "ss_cold_low", "process": "ss", "vdd": 1.14, "temp": -40,
                                              "res": "typ", "cap": "typ", "hbt": "typ"}
    assert crossings.corner("ff_hot_low")["temp"] == 85 and crossings.corner("ff_hot_low")["res"] == "bcs"
    assert crossings.corner("ff_wcs")["process"] == "ff" and crossings.corner("ff_wcs")["hbt"] == "wcs"
    assert crossings.corner("ss_bcs")["process"] == "ss" and crossings.corner("ss_bcs")["cap"] == "bcs"
    # the typical part at each end of temperature and supply alone
    ends = {name: crossings.corner(name) for name in ("tt_cold", "tt_hot", "tt_low", "tt_high")}
    assert [(ends[name]["vdd"], ends[name]["temp"]) for name in ends] == [(1.2, -40), (1.2, 85), (1.14, 27),
                                                                          (1.26, 27)]
    assert all(end["process"] == "tt" and end["res"] == end["cap"] == end["hbt"] == "typ" for end in ends.values())


def test_header_of_a_corner_outside_the_lock(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header = kit.header(crossings.corner("ff_wcs"))
    assert "cornerMOSlv.lib mos_ff" in header and "cornerRES.lib res_wcs" in header
    assert "cornerCAP.lib cap_wcs" in header and "cornerHBT.lib hbt_wcs" in header
    assert ".temp 27" in header and ".param vdd=1.2" in header and "noopiter" in header
    with pytest.raises(ValueError):
        kit.header({"name": "odd", "process": "tt", "vdd": 1.2, "temp": 27, "res": "high"})
    with pytest.raises(ValueError):
        kit.header({"name": "odd", "process": "nokit", "vdd": 1.2, "temp": 27})
