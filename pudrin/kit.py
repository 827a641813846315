# ============================================================================
# kit.py  Corner headers and cell netlists outside the sign-off tool
# ============================================================================
import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import measure, trim
from .ngspice import LEAVES, ROOT, Session, SimulationError

LIMITS = ROOT / "signoff" / "pudrin.limits.toml"
CONFIG = ROOT / "signoff" / "pudrin.toml"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
PARTS = {"res": ("typ", "bcs", "wcs"), "cap": ("typ", "bcs", "wcs"), "hbt": ("typ", "bcs", "wcs")}


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def spice_settings():
    spice = tomllib.loads(CONFIG.read_text()).get("spice", {})
    return spice.get("options", ""), [ROOT / path for path in spice.get("include", [])]


def check_corner(corner):
    """A corner as the lock writes one; corners outside the lock must give every part the same way."""
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise ValueError(f"corner {corner.get('name', '?')} lacks {key}")
    if corner["process"] not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"corner {corner['name']}: process {corner['process']!r} is not tt, ss, ff, sf or fs")
    for part, choices in PARTS.items():
        if corner.get(part, "typ") not in choices:
            raise ValueError(f"corner {corner['name']}: {part} is one of {', '.join(choices)}")
    return corner


# Headers are written here only where signoff sim cannot serve: the crossings, whose corners lie
# outside the lock, and design runs that give a bench options of its own (p1db --dwell-scale).
def header(corner, seed=None):
    """Model libraries, temperature and supply of one corner, written as the sign-off tool writes them."""
    check_corner(corner)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    options, includes = spice_settings()
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed or 1} {options}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    init = SPICEINIT + [f"osdi {path}" for path in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(init) + "\n"


def leaf_netlist(leaf, config=CONFIG):
    """The netlist that sign-off simulates for a leaf: its own extraction, Magic's, or the schematic."""
    cells = {cell["name"]: cell for cell in tomllib.loads(Path(config).read_text()).get("cell", [])}
    cell = cells.get(leaf, {})
    if cell.get("extracted"):
        path = ROOT / cell["extracted"]
    elif cell.get("layout"):
        path = ROOT / "build" / "extracted" / f"{leaf}.spice"
    else:
        return ROOT / "cells" / f"{leaf}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{leaf} is drawn but {path} is missing: run make extract")
    return path


def leaf_cells(leaves=LEAVES):
    return "\n".join(leaf_netlist(leaf).read_text() for leaf in leaves)


def local_session(folder, corner="tt", seed=None, leaves=LEAVES):
    """A session like the sign-off tool's, for make targets and design work.

    The corner is a name from the lock or a corner of its own, given as a dict with the lock's keys.
    """
    corner = corners()[corner] if isinstance(corner, str) else check_corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.spice").write_text(header(corner, seed))
    (folder / "cells.spice").write_text(leaf_cells(leaves))
    return Session(folder, folder / "header.spice", folder / "cells.spice", corner["vdd"])


def bench_parser(description):
    """Command line of a command bench: run by signoff, or --local in a folder at a corner."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--local", metavar="FOLDER", help="run outside signoff, in FOLDER")
    parser.add_argument("--corner", default="tt")
    return parser


def bench_session(args, leaves=LEAVES):
    if args.local:
        return local_session(args.local, args.corner, leaves=leaves)
    return Session.from_signoff()


def run_bench(name, run, args, leaves=LEAVES, **settings):
    """Exit status of a command bench: 1 with the failure on stderr when its session, a simulation
    or a read fails."""
    try:
        run(bench_session(args, leaves), **settings)
    except (SimulationError, trim.GridError, measure.MeasureError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        return 1
    return 0
