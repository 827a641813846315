# ============================================================================
# crossings.py  Shortest benches at the crossing corners
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import element, hold, kit, measure, trim
from .ngspice import ERROR, ROOT, SimulationError

LIMITS = ROOT / "signoff" / "pudrin.limits.toml"
DOC = ROOT / "doc" / "crossings.md"
FOLDER = ROOT / "build" / "crossings"
PROCESSES = 3
MINUTES = 15

# ---------------------------------------------------------------------------
# Crossing corners
# ---------------------------------------------------------------------------
#  name           process  vdd   temp  res    cap    hbt
CROSSINGS = [
    ("ss_cold_low", "ss",   1.14, -40,  "typ", "typ", "typ"),
    ("ff_hot_low",  "ff",   1.14,  85,  "bcs", "bcs", "bcs"),
    ("ff_wcs",      "ff",   1.2,   27,  "wcs", "wcs", "wcs"),
    ("ss_bcs",      "ss",   1.2,   27,  "bcs", "bcs", "bcs"),
    ("tt_cold",     "tt",   1.2,  -40,  "typ", "typ", "typ"),
    ("tt_hot",      "tt",   1.2,   85,  "typ", "typ", "typ"),
    ("tt_low",      "tt",   1.14,  27,  "typ", "typ", "typ"),
    ("tt_high",     "tt",   1.26,  27,  "typ", "typ", "typ"),
]

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
#  name         deck                    post script
DECKS = [
    ("startup",   "benches/startup.sp",   None),
    ("idd",       "benches/idd.sp",       None),
    ("stability", "benches/stability.sp", "pudrin.stability"),
    ("varactor",  "benches/varactor.sp",  None),
]
# The hold bench runs its grid in one process and its two supplies one after the other here,
# so that a job stays one ngspice process.
#  name       run          settings
COMMANDS = [
    ("element", element.run, {}),
    ("hold",    hold.run,    {"grid_parts": 1, "together": False}),
]

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BenchError(RuntimeError):
    pass


def corner(name):
    for row in CROSSINGS:
        if row[0] == name:
            return dict(zip(("name", "process", "vdd", "temp", "res", "cap", "hbt"), row))
    raise KeyError(f"no crossing {name}: the crossings are {', '.join(row[0] for row in CROSSINGS)}")


def corner_words(crossing):
    parts = ", ".join(f"{part} {crossing[part]}" for part in ("res", "cap", "hbt"))
    return f"mos {crossing['process']}, {crossing['vdd']:g} V, {crossing['temp']:g} C, {parts}"


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def figures(text):
    """{name: [values]} of the `name = number` lines; a measure that failed reads nan."""
    found = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            found.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        match = VALUE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        number = NUMBER.fullmatch(match[2].rstrip(","))
        found.setdefault(match[1].lower(), []).append(float(number[0]) if number else math.nan)
    return found


# ---------------------------------------------------------------------------
# Plain decks, as the sign-off tool runs them
# ---------------------------------------------------------------------------

def deck_body(path):
    """The deck less its title, comments and .end, with its own includes at whole paths.

    Includes of leaf cells and of the kit's models are left out, since the corner header and
    cells.spice bring their own.
    """
    if not path.is_file():
        raise BenchError(f"the deck {path.relative_to(ROOT)} is missing")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = [line.rstrip() for line in text.splitlines()][1:]
    body = []
    leaves = {(ROOT / f"cells/{leaf}.spice").resolve() for leaf in kit.LEAVES}
    for line in lines:
        words = line.split()
        if not words or line.lstrip().startswith("*") or words[0].lower() == ".end":
            continue
        if words[0].lower() == ".lib":
            raise BenchError(f"{path.relative_to(ROOT)}: a deck loads no model library of its own")
        if words[0].lower().startswith(".inc") and len(words) > 1:
            name = words[1].strip("\"'")
            if "libs.tech" in name:
                continue
            target = (path.parent / name) if (path.parent / name).exists() else (ROOT / name)
            if not target.is_file():
                raise BenchError(f"{path.relative_to(ROOT)} includes {name}, which is missing")
            if target.resolve() in leaves:
                continue
            line = f'.include "{target.resolve()}"'
        body.append(line)
    return body


def write_folder(folder, crossing):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "header.spice").write_text(kit.header(crossing))
    (folder / "cells.spice").write_text(kit.leaf_cells())


def run_deck(name, path, post, crossing, folder):
    """Figures of one plain deck at one crossing, with those of its post script."""
    body = deck_body(ROOT / path)
    write_folder(folder, crossing)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name} at {crossing['name']}", '.include "header.spice"', '.include "cells.spice"',
                               *body, f".param vdd={crossing['vdd']}", ".end"]) + "\n")
    log = folder / "run.log"
    with log.open("w") as out:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran over {MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice: {found[0].strip() if found else 'exit ' + str(done.returncode)} "
                         f"(see {log.relative_to(ROOT)})")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise BenchError("the deck ran no analysis")
    if any(abs(temp - crossing["temp"]) > 0.01 for temp in temperatures):
        raise BenchError(f"the deck ran at {min(temperatures):g} C, not {crossing['temp']:g} C")
    values = figures(text)
    if post:
        environment = os.environ | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
        done = subprocess.run([sys.executable, "-m", post], cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=MINUTES * 60)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"the post script {post} failed: {done.stderr.strip()[:200]}")
        values |= figures(done.stdout)
    return values


def run_command(bench, crossing, folder):
    """Figures of a command bench, run through a local session at the crossing."""
    _, bench_run, settings = next(row for row in COMMANDS if row[0] == bench)
    lines = []
    session = kit.local_session(folder, crossing)
    step = lambda words: print(f"{crossing['name']} {bench}: {words}", flush=True)  # noqa: E731
    try:
        bench_run(session, report=lines.append, step=step, **settings)
    except (SimulationError, trim.GridError, measure.MeasureError) as failure:
        (folder / f"{bench}.out").write_text("\n".join(lines) + "\n")
        raise BenchError(str(failure)) from None
    (folder / f"{bench}.out").write_text("\n".join(lines) + "\n")
    return figures("\n".join(lines))


def run_bench(crossing, bench, root):
    """(crossing, bench, figures, failure): figures is None when the bench could not run."""
    folder = root / crossing["name"] / bench
    try:
        if bench in [row[0] for row in COMMANDS]:
            values = run_command(bench, crossing, folder)
        else:
            _, path, post = next(row for row in DECKS if row[0] == bench)
            values = run_deck(bench, path, post, crossing, folder)
        print(f"{crossing['name']} {bench}: done", flush=True)
        return crossing["name"], bench, values, None
    except (BenchError, SimulationError, OSError, subprocess.SubprocessError) as failure:
        print(f"{crossing['name']} {bench}: failed: {failure}", flush=True)
        return crossing["name"], bench, None, str(failure)


# ---------------------------------------------------------------------------
# Judging against the specification's rows
# ---------------------------------------------------------------------------

def load_rows(paths=(LIMITS, kit.CONFIG)):
    """Rows of the limits file and of the project's own configuration by figure; rows on mismatch
    samples are left to sign-off."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "figure" not in row or "samples" in row:
                continue
            rows.setdefault(row["figure"].lower(), []).append(row)
    return rows


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    words = " and ".join(parts) or "no limit"
    if row.get("stretch"):
        words += " (stretch)"
    if row.get("corners"):
        words += f" (row set at {', '.join(row['corners'])})"
    return words


def worst(values, row):
    """The value printed that lies worst against the row: the least for a min, the greatest for a max."""
    if any(not math.isfinite(value) for value in values):
        return math.nan
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row:
        return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))
    return values[-1]


def verdict(value, row):
    if value is None:
        return "missing"
    if not math.isfinite(value):
        return "not a number"
    if "min" not in row and "max" not in row:
        return "no limit"
    good = value >= row.get("min", -math.inf) and value <= row.get("max", math.inf)
    return "met" if good else ("missed (stretch)" if row.get("stretch") else "missed")


FAILING = ("missed", "missing", "not a number")


def judge(bench, values, rows):
    """Lines (figure, value, limit, verdict) for every figure printed and every row on the bench.

    A row whose figure the bench did not print reads missing, which fails like a missed limit.
    """
    lines = []
    for name, printed in sorted(values.items()):
        figure = f"{bench}.{name}"
        if not printed:
            raise ValueError(f"{figure} holds no value")
        for row in rows.get(figure, []) or [None]:
            if row is None:
                lines.append((figure, printed[-1], "no row", "no row"))
            else:
                value = worst(printed, row)
                lines.append((figure, value, limit_words(row), verdict(value, row)))
    for figure, bench_rows in sorted(rows.items()):
        if figure.split(".")[0] == bench and figure.split(".", 1)[1] not in values:
            lines += [(figure, None, limit_words(row), "missing") for row in bench_rows]
    return lines


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def value_words(value):
    return "" if value is None else f"{value:.5g}"


def document(results, rows, commit, command, crossings):
    table, failures = [], []
    for crossing, bench, values, failure in results:
        if failure is not None:
            failures.append((crossing, bench, failure))
            continue
        table += [(crossing, bench, *line) for line in judge(bench, values, rows)]
    text = [
        "# Pudrin at the crossing corners",
        "",
        f"Generated by `{command}` on the circuits of commit {commit}; do not edit. Every figure comes from "
        "the schematic.",
        "",
        "## 1. Crossings",
        "",
        "The specification asks for each block's shortest bench to be run once, outside CI, at the "
        "crossings that its ranges allow. The crossings below pair the transistors with the passives "
        "and the HBT in the other direction, or take the low supply at both temperature ends. The "
        "typical process is also taken to each end of the temperature and supply ranges alone, where "
        "a part trimmed at final test must hold its states.",
        "",
        "| Crossing | Corner |",
        "|---|---|",
    ]
    text += [f"| {name} | {corner_words(corner(name))} |" for name in crossings]
    skipped = [row[0] for row in CROSSINGS if row[0] not in crossings]
    if skipped:
        text += ["", f"This run covers {', '.join(crossings)} alone. The crossings {', '.join(skipped)} were not run."]
    text += [
        "",
        "The plain decks (startup, idd, stability with its post script, varactor) are run as the sign-off "
        "tool runs them, on the corner header of pudrin/kit.py and the leaf cells. The element and hold "
        "benches are command benches, run through a local session at the same header. The hold bench "
        "trims at 27 C and 1.2 V with the crossing's process and passives, and then runs the whole "
        "element at the crossing's own temperature and supply. Each figure is judged against every "
        "row of the specification and of the project's configuration that reads it, except the rows "
        "on mismatch samples.",
        "",
        "## 2. Results",
        "",
        "The table lists every figure printed, with each row that reads it.",
        "",
        "| Crossing | Bench | Figure | Value | Limit | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    text += [f"| {crossing} | {bench} | {figure} | {value_words(value)} | {limit} | {word} |"
             for crossing, bench, figure, value, limit, word in table]
    missed = [line for line in table if line[5] in FAILING]
    text += ["", "## 3. Failures", ""]
    if not failures and not missed:
        text.append("Every bench ran, and every row that reads its figures was met.")
    for crossing, bench, failure in failures:
        text.append(f"- The {bench} bench did not run at {crossing}: {failure}.")
    for crossing, bench, figure, value, limit, word in missed:
        shown = f" ({value_words(value)} against {limit})" if value is not None else f" (row: {limit})"
        text.append(f"- {figure} at {crossing}: {word}{shown}.")
    return "\n".join(text) + "\n", bool(failures) or any(line[5] in ("missing", "not a number") for line in table)


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossing corners")
    parser.add_argument("--commit", required=True, help="commit of the circuits that are run")
    parser.add_argument("--only", action="append", choices=[row[0] for row in CROSSINGS],
                        help="run at this crossing alone (may be repeated)")
    parser.add_argument("--out", default=str(DOC))
    args = parser.parse_args(argv)
    names = args.only or [row[0] for row in CROSSINGS]
    command = "python -m pudrin.crossings --commit " + args.commit + "".join(f" --only {name}" for name in args.only or [])
    rows = load_rows()
    jobs = [(corner(name), bench) for name in names for bench in [row[0] for row in COMMANDS + DECKS]]

    # one ngspice a job, and never more than PROCESSES jobs at once
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(lambda job: run_bench(*job, FOLDER), jobs))

    text, failed = document(results, rows, args.commit, command, names)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
