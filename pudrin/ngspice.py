# ============================================================================
# ngspice.py  Deck runner and result readers for the bench drivers
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["cells/pi_load.spice", "cells/rtps.spice", "cells/driver.spice", "cells/pudrin.spice"]
LEAVES = ["pi_core", "drv_core", "dac7", "bias", "vmid"]
# bias feeds both DAC strings and vmid; a deck without those blocks loads the outputs with
# resistors of their size, so the core sees the same mirrors in saturation
BIAS = "xbias en r1 r2 it1 it2 iv vdd 0 bias"
BIAS_LOADS = ["rit1 it1 0 2.86k", "rit2 it2 0 2.86k", "riv iv 0 3.2k"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


class Session:
    """One corner or sample: the kit header, the cells, and a folder of its own for every deck."""

    def __init__(self, folder, header, netlist, vdd, minutes=15, temp=None):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd)
        self.temp = None if temp is None else float(temp)
        self.minutes = minutes
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    @classmethod
    def from_signoff(cls):
        """The session that the sign-off tool sets up for a command bench."""
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this through signoff") from None

    def at(self, folder, vdd=None, temp=None):
        """The same process, passives and cells at another supply or temperature, in a folder of its own.

        The deck sets both after the header, whose own .temp and vdd the later lines override.
        """
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name in (".spiceinit",):
            source = self.folder / name
            if source.is_file() and not (folder / name).exists():
                (folder / name).write_text(source.read_text())
        return Session(folder, self.header, self.netlist, self.vdd if vdd is None else vdd, self.minutes,
                       self.temp if temp is None else temp)

    def include(self, parents=PARENTS):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / path}"' for path in parents]
        return "\n".join(lines)

    def write(self, name, body, parents=PARENTS):
        deck = self.folder / f"{name}.sp"
        # plain Newton never converges on the DAC decoders, so go straight to gmin stepping
        temp = "" if self.temp is None else f".temp {self.temp:g}\n"
        deck.write_text(f"{name}\n{self.include(parents)}\n.param vdd={self.vdd}\n{temp}.options noopiter\n{body}\n.end\n")
        return deck

    def check(self, deck, returncode, text):
        found = ERROR.search(text)
        if returncode != 0 or found:
            log = deck.with_suffix(".log")
            raise SimulationError(f"{deck}: {found[0] if found else 'exit ' + str(returncode)}; see {log}")
        return text

    def run(self, name, body, parents=PARENTS):
        return self.run_together([(name, body, parents)])[0]

    def run_together(self, decks):
        """Run independent decks as separate ngspice processes at once; each keeps one thread.

        Each process writes straight to its log file: a pipe read one process after the other
        would stall the others once their output filled it.
        """
        started = []
        try:
            for name, body, parents in decks:
                deck = self.write(name, body, parents)
                log = deck.with_suffix(".log").open("w")
                try:
                    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                               stdout=log, stderr=subprocess.STDOUT)
                except OSError:
                    log.close()
                    raise
                started.append((deck, log, process))
            texts = []
            for deck, log, process in started:
                try:
                    process.wait(timeout=self.minutes * 60)
                except subprocess.TimeoutExpired:
                    raise SimulationError(f"{deck} ran over {self.minutes} minutes") from None
                log.close()
                texts.append(self.check(deck, process.returncode, deck.with_suffix(".log").read_text()))
        finally:
            for _, log, process in started:
                if process.poll() is None:
                    process.kill()
                log.close()
        return texts

    def path(self, name):
        return self.folder / name


def read_rows(path, columns):
    """Numeric rows of a wrdata file, each of exactly `columns` numbers."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}: unparsed line {line[:60]!r}") from None
        if len(numbers) != columns:
            raise SimulationError(f"{path}: {len(numbers)} numbers where {columns} were expected")
        rows.append(numbers)
    if not rows:
        raise SimulationError(f"{path} is empty")
    return np.array(rows)


def read_prints(text, names):
    """Values of `name = number` lines that ngspice printed, in order, for each name."""
    values = {name: [] for name in names}
    for name, value in re.findall(r"(?m)^([\w().]+)\s*=\s*(\S+)", text):
        if name.lower() in values:
            values[name.lower()].append(float(value))
    for name, found in values.items():
        if not found:
            raise SimulationError(f"ngspice printed no {name}")
    return {name: np.array(found) for name, found in values.items()}


def complex_columns(rows, first=1):
    """wrdata writes a complex vector as scale, real, imaginary for each vector; take the pairs after the scale."""
    numbers = rows[:, first:]
    if numbers.shape[1] % 2:
        raise SimulationError("complex columns come in pairs")
    return numbers[:, 0::2] + 1j * numbers[:, 1::2]
