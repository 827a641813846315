# ============================================================================
# kit.py  Corner headers and cell netlists outside the sign-off tool
# ============================================================================
import os
import tomllib
from pathlib import Path

from .ngspice import LEAVES, ROOT, Session

LIMITS = ROOT / "signoff" / "pudrin.limits.toml"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, seed=None):
    """Model libraries, temperature and supply of one corner, written as the sign-off tool writes them."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed or 1} method=gear reltol=1e-4",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f'.include "{ROOT / "cells/lumped.spice"}"']
    return "\n".join(lines) + "\n"


def local_session(folder, corner_name="tt", seed=None, leaves=LEAVES):
    """A session like the sign-off tool's, for make targets and design work."""
    corner = corners()[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    init = SPICEINIT + [f"osdi {path}" for path in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "header.spice").write_text(header(corner, seed))
    (folder / "cells.spice").write_text("\n".join((ROOT / f"cells/{leaf}.spice").read_text() for leaf in leaves))
    return Session(folder, folder / "header.spice", folder / "cells.spice", corner["vdd"])
