# ============================================================================
# datasheet.py  Datasheet curves read from sign-off run folders
# ============================================================================
import re
import subprocess
from pathlib import Path

import numpy as np
import skrf

from . import measure, nominal, p1db
from .ngspice import LEAVES, ROOT, SimulationError, read_rows

RUN = ROOT / "build" / "signoff" / "pudrin"
FREQ = p1db.FREQ
STATES = measure.STATES
CORE = ("pi_core", "drv_core")
STATE_LINE = re.compile(r"(?m)^state c1 (\d+) c2 (\d+): gain (\S+) dB, OP1dB (\S+) dBm at (\S+) dBm in")
# the benches print gain and OP1dB to 0.01 dB and the trim table to 0.0001 dB and 0.001 deg
PRINTED_DB = 0.006
TABLE_DB = 0.001
TABLE_DEG = 0.002


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: it is left by `signoff run signoff/pudrin.toml`")
    return folder


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text(errors="replace")


def view(folder):
    """Which leaves a bench simulated extracted and which on their schematics, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    text = read_text(path)
    extracted, schematic = [], []
    for leaf in LEAVES:
        if not re.search(rf"(?m)^\* {leaf}\b", text):
            raise DatasheetError(f"{path} holds no {leaf}")
        (extracted if re.search(rf"(?m)^\* {leaf}, extracted by ", text) else schematic).append(leaf)
    if set(CORE) <= set(extracted):
        core = f"Extracted core ({', '.join(CORE)})"
    elif not set(CORE) & set(extracted):
        core = f"Schematic core ({', '.join(CORE)})"
    else:
        core = f"Core partly extracted ({', '.join(extracted)})"
    rest = [leaf for leaf in schematic if leaf not in CORE]
    return f"{core}, with {', '.join(rest)} on their schematics" if rest else core


def git(run, *words):
    try:
        done = subprocess.run(["git", "-C", str(run), *words], capture_output=True, text=True, timeout=30)
    except OSError as failure:
        raise DatasheetError(f"git cannot run: {failure}") from None
    if done.returncode != 0:
        raise DatasheetError(f"{run} is in no git checkout: give the commit of the run")
    return done.stdout.strip()


def run_commit(run):
    """Short hash of the checkout that holds the run folder, where the run can only be of that commit.

    The run's report must be newer than the commit, and the checkout must hold no changed file.
    """
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing, so the run is no whole sign-off run: give its commit")
    commit = git(run, "rev-parse", "--short", "HEAD")
    if int(git(run, "log", "-1", "--format=%ct")) > report.stat().st_mtime:
        raise DatasheetError(f"commit {commit} is newer than {report}: give the commit of the run")
    if git(run, "status", "--porcelain", "--untracked-files=no"):
        raise DatasheetError(f"the checkout of {run} holds changed files: give the commit of the run")
    return commit


# ---------------------------------------------------------------------------
# Trimmed states at 28 GHz
# ---------------------------------------------------------------------------

def trimmed_states(folder):
    """|S21| in dB and its angle in degrees of the 32 trimmed states, from trim_table.csv."""
    try:
        table = nominal.read_table(Path(folder) / "trim_table.csv")
    except nominal.TableError as failure:
        raise DatasheetError(str(failure)) from None
    return table["gain_db"], table["phase_deg"]


# ---------------------------------------------------------------------------
# Trimmed states over the band
# ---------------------------------------------------------------------------

def state_band(folder):
    """Frequencies and the (32, points, 2, 2) S-matrices of the trimmed states' Touchstone files.

    The files must share one sweep that holds 28 GHz, and there the S21 of each must match
    the trim table of the same run.
    """
    folder = Path(folder)
    gain_db, phase_deg = trimmed_states(folder)
    frequencies, matrices = None, []
    for state in range(STATES):
        path = folder / f"pudrin_state{state:02d}.s2p"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            network = skrf.Network(str(path))
        except Exception as failure:  # scikit-rf raises many kinds on a garbled file
            raise DatasheetError(f"{path} is no Touchstone file: {failure}") from None
        if network.nports != 2 or not np.all(np.isfinite(network.s)):
            raise DatasheetError(f"{path} is not a finite two-port")
        if frequencies is None:
            frequencies = network.f
        elif network.f.shape != frequencies.shape or not np.allclose(network.f, frequencies, rtol=1e-9):
            raise DatasheetError(f"{path} holds another sweep than pudrin_state00.s2p")
        matrices.append(network.s)
    if len(frequencies) < 2:
        raise DatasheetError(f"the Touchstone files in {folder} hold {len(frequencies)} frequency; "
                             "the band needs a run of the full-band element bench")
    at = np.flatnonzero(np.abs(frequencies - FREQ) < 1.0)
    if at.size != 1:
        raise DatasheetError(f"the Touchstone files in {folder} hold no point at {FREQ / 1e9:g} GHz")
    s = np.array(matrices)
    s21 = s[:, at[0], 1, 0]
    off_db = np.abs(measure.db20(s21) - gain_db)
    off_deg = np.abs(measure.wrap_deg(np.degrees(np.angle(s21)) - phase_deg))
    if off_db.max() > TABLE_DB or off_deg.max() > TABLE_DEG:
        state = int(np.argmax(off_db / TABLE_DB + off_deg / TABLE_DEG))
        raise DatasheetError(f"pudrin_state{state:02d}.s2p in {folder} differs from trim_table.csv at "
                             f"{FREQ / 1e9:g} GHz by {off_db[state]:.4f} dB and {off_deg[state]:.3f} deg")
    return frequencies, s


def relative_phase(s21, at):
    """Phase of every state less that of state 0 (deg), unwrapped over frequency.

    Each state is shifted by whole turns so that it lies within half a step below 0 to
    360 degrees below at the point `at`, as the states run from 0 to -348.75 degrees.
    """
    relative = np.degrees(np.unwrap(np.angle(s21 / s21[:1]), axis=1))
    turns = np.ceil((relative[:, at] - measure.STEP_DEG / 2) / 360.0)
    return relative - 360.0 * turns[:, None]


# ---------------------------------------------------------------------------
# Compression curves of the p1db states
# ---------------------------------------------------------------------------

def level_count(time, dwell_scale=1):
    """Number of tone levels in a record, from its length, which the bench sets from the levels."""
    length = float(time[-1]) / dwell_scale
    count = (length - p1db.FIRST) / p1db.DWELL
    if abs(count - round(count)) > 1e-3 or round(count) < 2:
        raise DatasheetError(f"a record of {length * 1e9:.4g} ns holds no whole number of tone levels")
    return int(round(count))


def tone_curve(path, dwell_scale=1):
    """Available input power (dBm) and gain (dB) at every level of one stepped-tone record."""
    try:
        rows = read_rows(path, 7)
        levels = level_count(rows[:, 0], dwell_scale)
        pin, gain, _, _ = p1db.curve(rows, range(levels), dwell_scale)
    except (SimulationError, measure.MeasureError) as failure:
        raise DatasheetError(f"{path}: {failure}") from None
    return pin, gain


def bench_states(folder):
    """(c1, c2, OP1dB) of every state that the p1db bench printed in its command.log."""
    path = Path(folder) / "command.log"
    found = STATE_LINE.findall(read_text(path))
    if not found:
        raise DatasheetError(f"{path} reports no state")
    try:
        return [(int(c1), int(c2), float(op1db)) for c1, c2, _, op1db, _ in found]
    except ValueError:
        raise DatasheetError(f"{path}: a state line is garbled") from None


def compression(folder, dwell_scale=1):
    """Compression curve and P1dB of every state of a p1db run folder.

    The P1dB is computed again from the sweep that the bench judged (the last one where it
    swept again) and must match the figure that it printed. The curve joins every sweep.
    """
    folder = Path(folder)
    curves = []
    for c1, c2, printed in bench_states(folder):
        sweeps = [tone_curve(folder / f"tone_{c1}_{c2}.txt", dwell_scale)]
        # the bench sweeps a state again below where its first sweep began too high
        later = folder / f"tone_{c1}_{c2}_again.txt"
        if later.is_file():
            sweeps.append(tone_curve(later, dwell_scale))
        pin, gain = sweeps[-1]
        try:
            op1db, ip1db, small = measure.p1db_from_sweep(pin, gain, small_points=len(p1db.SMALL_DBM))
        except measure.MeasureError as failure:
            raise DatasheetError(f"{folder}, state {c1} {c2}: {failure}") from None
        if abs(op1db - printed) > PRINTED_DB:
            raise DatasheetError(f"{folder}, state {c1} {c2}: OP1dB reads {op1db:.3f} dBm from the waveform "
                                 f"and {printed:.2f} dBm in command.log")
        # the second sweep repeats the small-signal level
        small_levels = len(p1db.SMALL_DBM)
        pin = np.concatenate([sweeps[0][0]] + [sweep[0][small_levels:] for sweep in sweeps[1:]])
        gain = np.concatenate([sweeps[0][1]] + [sweep[1][small_levels:] for sweep in sweeps[1:]])
        order = np.argsort(pin, kind="stable")
        curves.append({"c1": c1, "c2": c2, "pin_dbm": pin[order], "gain_db": gain[order],
                       "pout_dbm": pin[order] + gain[order], "op1db_dbm": op1db, "ip1db_dbm": ip1db,
                       "small_gain_db": small})
    return curves
