# ============================================================================
# flow.py  Stock OpenROAD flow of pudrin_ctrl, timed at two corners
# ============================================================================
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = 4
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
VARIABLES = ("LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES")

# corner: the flow's Liberty variable and the scale of the extracted R and C
CORNERS = {
    "slow": ("SLOW_LIB_FILES", 1.11),
    "fast": ("FAST_LIB_FILES", 0.89),
}

NUMBER = r"-?\d+(?:\.\d+)?"
DRC_LINE = re.compile(r"violation type: .+|\tsrcs: .*|\tcomment: .*|\tbbox = \(.+\) - \(.+\) on Layer \S+")
ANTENNA_LINE = re.compile(r"Net: \S+|  Pin: +\S+ \(\S+\)|    Layer: \S+|"
                          rf"      (Partial|Cumulative) area ratio: +{NUMBER}|"
                          rf"      Required ratio: +{NUMBER} \([A-Za-z ]+\) ?(\(VIOLATED\))?")
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER})")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def last_count(log, pattern, what):
    counts = re.findall(pattern, read_text(log))
    if not counts:
        raise FlowError(f"{log} gives no count of {what}")
    return int(counts[-1])


def drc_count(report, route_log):
    """Violations in the detailed router's final report, checked against the count in its log."""
    types = boxes = 0
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise FlowError(f"{report}:{number}: unreadable line {line!r}")
        types += line.startswith("violation type:")
        boxes += line.startswith("\tbbox")
    if types != boxes:
        raise FlowError(f"{report}: {types} violations but {boxes} boxes, so the report is cut short")
    logged = last_count(route_log, r"Number of violations = (\d+)\.", "routing violations")
    if logged != types:
        raise FlowError(f"{report} lists {types} violations but {route_log} counts {logged}")
    return types


def antenna_count(report, route_log):
    """Nets that break an antenna rule after detailed routing, checked against the count in the log."""
    nets = set()
    net = None
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if not ANTENNA_LINE.fullmatch(line):
            raise FlowError(f"{report}:{number}: unreadable line {line!r}")
        if line.startswith("Net: "):
            net = line.split()[1]
        elif "(VIOLATED)" in line:
            if net is None:
                raise FlowError(f"{report}:{number}: a violation before any net")
            nets.add(net)
    logged = last_count(route_log, r"Found (\d+) net violations", "antenna violations")
    if logged != len(nets):
        raise FlowError(f"{report} lists {len(nets)} nets but {route_log} counts {logged}")
    return len(nets)


def corner_slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log; unconstrained paths fail."""
    text = read_text(log)
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if match:
            if match[1] in found:
                raise FlowError(f"{log}: worst {match[1]} slack given twice")
            found[match[1]] = float(match[2])
    for check in ("max", "min"):
        if check not in found:
            raise FlowError(f"{log}: no worst {check} slack")
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if setup is None:
        raise FlowError(f"{log}: the constraint check did not finish")
    if setup[1].strip():
        raise FlowError(f"{log}: check_setup finds {setup[1].strip().splitlines()[0]}")
    return found["max"], found["min"]


def worst(slacks):
    """Worst setup and hold slack over the corners, each with its corner."""
    setup = min(slacks.items(), key=lambda item: item[1][0])
    hold = min(slacks.items(), key=lambda item: item[1][1])
    return (setup[1][0], setup[0]), (hold[1][1], hold[0])


def design_size(metrics):
    try:
        figures = json.loads(read_text(metrics))
        return int(figures["finish__design__instance__count__stdcell"]), float(figures["finish__design__core__area"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as failure:
        raise FlowError(f"{metrics}: no cell count or core area ({failure})") from None


def read_variables(text, names=VARIABLES):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if name in names and colon:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not give {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Flow and timing runs
# ----------------------------------------------------------------------------
def environment():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    # An outer make would hand its job server and flags to the flow's own make.
    quiet = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL"}
    # Yosys's abc hangs on a long TMPDIR.
    return {key: value for key, value in os.environ.items() if key not in quiet} | {"TMPDIR": "/tmp"}


def make(work, targets, log):
    settings = environment()
    command = ["make", "-f", f"{settings['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    # the bench's own minutes in signoff bound the run
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, env=settings, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "".join(Path(log).read_text().splitlines(True)[-15:])
        raise FlowError(f"make {' '.join(targets)} failed (exit {done.returncode}); see {log}\n{tail}")
    return Path(log).read_text()


def run_flow(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    make(work, ["finish"], work / "flow.log")
    return read_variables(make(work, [f"print-{name}" for name in VARIABLES], work / "variables.log"))


def time_corner(work, corner, variables):
    liberty, scale = CORNERS[corner]
    reports, results = Path(variables["REPORTS_DIR"]), Path(variables["RESULTS_DIR"])
    log = reports / f"timing_{corner}.log"
    settings = {"TIMING_ODB": str(results / "6_final.odb"), "TIMING_LIBERTY": variables[liberty],
                "TIMING_SDC": str(SDC), "TIMING_RCX_RULES": variables["RCX_RULES"], "TIMING_RC_SCALE": str(scale),
                "TIMING_SPEF": str(results / f"timing_{corner}.spef")}
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(TIMING)]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, env=environment() | settings, stdout=output,
                              stderr=subprocess.STDOUT)
    error = re.search(r"^\[ERROR.*$|^Error: .*$", read_text(log), re.M)
    if done.returncode or error:
        raise FlowError(f"timing at {corner} failed: {error[0] if error else 'exit ' + str(done.returncode)}")
    return corner_slacks(log)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def work_folder(args):
    if args.local:
        folder = Path(args.local).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise FlowError("SIGNOFF_DIR is not set: run this through signoff, or give --local FOLDER")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(work):
    variables = run_flow(work)
    slacks = {corner: time_corner(work, corner, variables) for corner in CORNERS}
    logs, reports = Path(variables["LOG_DIR"]), Path(variables["REPORTS_DIR"])
    drc = drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antennas = antenna_count(reports / "drt_antennas.log", logs / "5_2_route.log")
    cells, core_area = design_size(logs / "6_report.json")

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    (setup, setup_corner), (hold, hold_corner) = worst(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.0f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pudrin_ctrl through the stock OpenROAD flow, timed slow and fast")
    parser.add_argument("--local", metavar="FOLDER", help="run outside signoff, in FOLDER")
    args = parser.parse_args(argv)
    try:
        run(work_folder(args))
    except (FlowError, OSError) as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
