# ==============================================================================
# settling.py  adder output settling at the top-plate opening
# ==============================================================================
"""Unsettled fraction of Va at the top-plate opening.

``ota_add_loop`` holds one ph2 for 1 us and writes, for each input step, a file
``settle_<level>.dat`` of ngspice wrdata output: time, the time since the
opening, time again and Va, the differential voltage on the quantizer top
plates. The settled value is Va at the end of the held phase, and the error is
|Va(end) - Va(0)| / |Va(end)| in %.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mahix.waveforms import read_table

PATTERN = "settle_*.dat"
COLUMNS = 4
CHECK_BEFORE_END_S = 250e-9
DRIFT_LIMIT_PCT = 0.01
MIN_STEP_V = 0.01


class SettlingDataError(Exception):
    """A settling file is missing, garbled or holds no settled step."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_step(path):
    """Time since the opening and Va of one held run."""
    data = read_table(path, COLUMNS, SettlingDataError)
    if not np.allclose(data[:, 0], data[:, 2]):
        raise SettlingDataError(f"{path} has inconsistent time columns")
    since, va = data[:, 1], data[:, 3]
    if np.any(np.diff(since) <= 0):
        raise SettlingDataError(f"{path} time is not rising")
    return since, va


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settle_error_pct(since, va):
    """Unsettled fraction of Va at the opening (since = 0), in % of its settled value."""
    if not since[0] < 0 < since[-1] - CHECK_BEFORE_END_S:
        raise SettlingDataError(f"the run spans {since[0]:.3g} s to {since[-1]:.3g} s "
                                "around the opening, too short to judge settling")
    settled = va[-1]
    if abs(settled) < MIN_STEP_V:
        raise SettlingDataError(f"settled Va is {1e3 * settled:.3g} mV, too small a step")
    check = np.interp(since[-1] - CHECK_BEFORE_END_S, since, va)
    drift = 100 * abs(settled - check) / abs(settled)
    if drift > DRIFT_LIMIT_PCT:
        raise SettlingDataError(f"Va still moves by {drift:.3g} % over the last "
                                f"{1e9 * CHECK_BEFORE_END_S:.0f} ns of the held phase")
    at_opening = np.interp(0.0, since, va)
    return 100 * abs(settled - at_opening) / abs(settled), settled


def analyse(folder):
    """Worst settling error over the held runs, with the settled Va of that run."""
    paths = sorted(Path(folder).glob(PATTERN))
    if not paths:
        raise SettlingDataError(f"no {PATTERN} in {folder}")
    results = {}
    for path in paths:
        results[path.name] = settle_error_pct(*read_step(path))
    name = max(results, key=lambda key: results[key][0])
    return results[name]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settling: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        error, settled = analyse(folder)
    except SettlingDataError as failure:
        print(f"settling: {failure}", file=sys.stderr)
        return 1
    print(f"settle_error_pct = {error:.4g}")
    print(f"  worst at a settled Va of {1e3 * settled:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
