# ============================================================================
# stability.py  Edwards-Sinsky mu from the stability bench
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .ngspice import SimulationError, complex_columns, read_rows

STATES = 4
SPAN_HZ = (0.1e9, 100e9)


def mu_from_file(path, states=STATES, span=SPAN_HZ):
    rows = read_rows(path, 9)
    if len(rows) % states:
        raise SimulationError(f"{path}: {len(rows)} rows do not split into {states} states")
    freq = rows[:, 0].reshape(states, -1)
    if not np.allclose(freq, freq[0]) or freq[0, 0] > span[0] * 1.001 or freq[0, -1] < span[1] * 0.999:
        raise SimulationError(f"{path}: the sweeps do not all run from {span[0]:g} to {span[1]:g} Hz")
    s = complex_columns(rows)
    # wrdata order: S11, S21, S12, S22
    matrix = np.stack([np.stack([s[:, 0], s[:, 2]], axis=-1), np.stack([s[:, 1], s[:, 3]], axis=-1)], axis=-2)
    mu = measure.mu(matrix)
    worst = int(np.argmin(mu))
    return float(mu[worst]), float(rows[worst, 0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        mu_min, at = mu_from_file(folder / "sparams.txt")
    except (SimulationError, measure.MeasureError) as failure:
        print(f"stability failed: {failure}", file=sys.stderr)
        return 1
    print(f"mu_min = {mu_min:.6g}")
    print(f"mu_min_freq_ghz = {at / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
