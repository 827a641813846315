# ============================================================================
# logic.py  Icarus runs of the phase table testbenches
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .ngspice import ROOT

RTL = "rtl/pudrin_ctrl.sv"
# figure that each testbench prints
BENCHES = (("benches/pudrin_ctrl_tb.sv", "failures"),
           ("benches/pudrin_ctrl_reset_tb.sv", "unknown_after_reset"))
FINISHED = re.compile(r"^\S+:\d+: \$finish called at ", re.M)


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The count that a testbench printed once as `name = N`, after which it reached $finish."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"{name} is missing")
    if len(lines) > 1:
        raise LogicError(f"{name} is printed {len(lines)} times")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"garbled line {lines[0]!r}")
    if not FINISHED.search(text):
        raise LogicError("the testbench did not reach its end")
    return int(found[1])


def run_tool(command, folder, what):
    # a testbench ends itself after a counted number of cycles; signoff bounds the whole run
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as failure:
        raise LogicError(f"{what} could not start: {failure}") from None


def simulate(folder, bench, rtl=RTL):
    """Compile one testbench with the RTL, run it, and return what it printed."""
    folder = Path(folder).resolve()
    stem = Path(bench).stem
    vvp = folder / f"{stem}.vvp"
    log = folder / f"{stem}.log"

    compiled = run_tool(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / bench), str(ROOT / rtl)],
                        folder, "iverilog")
    if compiled.returncode != 0 or not vvp.is_file():
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog failed on {bench} (exit {compiled.returncode}); see {log}")

    ran = run_tool(["vvp", "-n", str(vvp)], folder, "vvp")
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {bench} (exit {ran.returncode}); see {log}")
    return ran.stdout


def run(folder, report=print):
    figures = {}
    for bench, name in BENCHES:
        text = simulate(folder, bench)
        try:
            figures[name] = figure(text, name)
        except LogicError as failure:
            raise LogicError(f"{bench}: {failure}") from None
        for line in text.splitlines():
            if not FINISHED.match(line) and not line.strip().startswith(name):
                report(f"{Path(bench).stem}: {line}")
    for name, value in figures.items():
        report(f"{name} = {value}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus testbenches of the phase table")
    parser.add_argument("--local", metavar="FOLDER", help="run outside signoff, in FOLDER")
    args = parser.parse_args(argv)
    folder = args.local or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise LogicError("SIGNOFF_DIR is not set: run this through signoff or with --local")
        Path(folder).mkdir(parents=True, exist_ok=True)
        run(folder)
    except LogicError as failure:
        print(f"logic failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
