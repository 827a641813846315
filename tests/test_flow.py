# ============================================================================
# test_flow.py  Flow reports, slack logs and the worst corner
# ============================================================================
import json
import shutil
from pathlib import Path

import pytest

from pudrin import flow
from pudrin.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES, folder)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def test_drc_report_counts_each_violation(cases):
    assert flow.drc_count(cases / "route_drc.rpt", cases / "route.log") == 3


def test_empty_drc_report_is_clean(cases):
    (cases / "route_drc.rpt").write_text("")
    replace(cases / "route.log", "Number of violations = 3.", "Number of violations = 0.")
    assert flow.drc_count(cases / "route_drc.rpt", cases / "route.log") == 0


def test_drc_report_that_disagrees_with_the_log_fails(cases):
    replace(cases / "route.log", "Number of violations = 3.", "Number of violations = 4.")
    with pytest.raises(FlowError, match="counts 4"):
        flow.drc_count(cases / "route_drc.rpt", cases / "route.log")


def test_garbled_or_cut_drc_report_fails(cases):
    report = cases / "route_drc.rpt"
    text = report.read_text()
    report.write_text(text.replace("violation type: Short", "violation typ: Short"))
    with pytest.raises(FlowError, match="unreadable"):
        flow.drc_count(report, cases / "route.log")
    report.write_text(text.rsplit("\tbbox", 1)[0])
    with pytest.raises(FlowError, match="cut short"):
        flow.drc_count(report, cases / "route.log")


def test_missing_drc_report_or_count_fails(cases):
    with pytest.raises(FlowError, match="missing"):
        flow.drc_count(cases / "absent.rpt", cases / "route.log")
    (cases / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no count"):
        flow.drc_count(cases / "route_drc.rpt", cases / "route.log")


# ----------------------------------------------------------------------------
# Antenna violations
# ----------------------------------------------------------------------------
# antennas.log is check_antennas on the routed block with the partial area
# ratio of Metal3 cut to 1, trimmed to two nets and three of their pins.
def test_antenna_report_counts_violating_nets(cases):
    assert flow.antenna_count(cases / "antennas.log", cases / "route.log") == 2


def test_antenna_report_that_disagrees_with_the_log_fails(cases):
    replace(cases / "route.log", "Found 2 net violations", "Found 1 net violations")
    with pytest.raises(FlowError, match="counts 1"):
        flow.antenna_count(cases / "antennas.log", cases / "route.log")


def test_garbled_or_missing_antenna_report_fails(cases):
    replace(cases / "antennas.log", "Partial area ratio:    2.14", "Partial area ratio:    nan")
    with pytest.raises(FlowError, match="unreadable"):
        flow.antenna_count(cases / "antennas.log", cases / "route.log")
    with pytest.raises(FlowError, match="missing"):
        flow.antenna_count(cases / "absent.log", cases / "route.log")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_corner_log_gives_setup_then_hold(cases):
    assert flow.corner_slacks(cases / "timing_slow.log") == (3.6447, 0.2197)


def test_worst_slack_when_slow_is_worse():
    slacks = {"slow": (1.5, -0.02), "fast": (4.0, 0.10)}
    assert flow.worst(slacks) == ((1.5, "slow"), (-0.02, "slow"))


def test_worst_slack_when_fast_is_worse():
    slacks = {"slow": (4.0, 0.10), "fast": (-1.5, 0.02)}
    assert flow.worst(slacks) == ((-1.5, "fast"), (0.02, "fast"))


def test_worst_setup_and_hold_from_different_corners():
    slacks = {"slow": (0.3, 0.25), "fast": (2.0, 0.05)}
    assert flow.worst(slacks) == ((0.3, "slow"), (0.05, "fast"))


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.2197", "worst slack min INF", "no worst min"),
    ("worst slack max 3.6447\n", "", "no worst max"),
    ("worst slack max 3.6447", "worst slack max 3.6447\nworst slack max 3.9", "twice"),
    ("check_setup end\n", "", "did not finish"),
    ("check_setup begin\n", "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n", "unconstrained"),
])
def test_garbled_corner_log_fails(cases, old, new, message):
    replace(cases / "timing_slow.log", old, new)
    with pytest.raises(FlowError, match=message):
        flow.corner_slacks(cases / "timing_slow.log")


def test_missing_corner_log_fails(cases):
    with pytest.raises(FlowError, match="missing"):
        flow.corner_slacks(cases / "timing_fast.log")


# ----------------------------------------------------------------------------
# Flow output
# ----------------------------------------------------------------------------
def test_size_from_the_final_metrics(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__design__instance__count__stdcell": 1757,
                                   "finish__design__core__area": 104564.0}))
    assert flow.design_size(metrics) == (1757, 104564.0)
    metrics.write_text(json.dumps({"finish__design__instance__count__stdcell": 1757}))
    with pytest.raises(FlowError, match="core area"):
        flow.design_size(metrics)
    metrics.write_text("{")
    with pytest.raises(FlowError):
        flow.design_size(metrics)


def test_flow_variables_must_all_be_given():
    text = "\n".join(f"{name}: /build/{name.lower()}" for name in flow.VARIABLES) + "\nmake: Nothing to be done.\n"
    assert flow.read_variables(text)["RCX_RULES"] == "/build/rcx_rules"
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow.read_variables(text.replace("FAST_LIB_FILES: /build/fast_lib_files", "FAST_LIB_FILES: "))


def test_bench_outside_signoff_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_without_the_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--local", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
