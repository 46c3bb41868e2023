# ==============================================================================
# residue.py  held-residue error of the quantizer core
# ==============================================================================
"""Held residue against Va + gamma (D_k - x), from the quantizer_residue bench.

Cycles are found from the CDVCM pulse in the record, so the bench timing is
not repeated here. Gamma comes from the calibration cycle, where the codes
step with the comparator idle.
"""

import os
import sys
import warnings
from pathlib import Path

import numpy as np

from mahix.decimator import level, quantize, thresholds
from mahix.waveforms import crossings

DATA = "residue.dat"
COLUMNS = {
    "time":   "time",
    "topp":   "v(xq.topp)",
    "topn":   "v(xq.topn)",
    "cdbp":   "v(xq.cdbp)",
    "cdbn":   "v(xq.cdbn)",
    "vinp":   "v(vinp_s)",
    "vinn":   "v(vinn_s)",
    "vap":    "v(vap_s)",
    "van":    "v(van_s)",
    "vrefp":  "v(vrefp_s)",
    "vrefn":  "v(vrefn_s)",
    "qp2":    "v(qp2)",
    "qp1":    "v(qp1)",
    "qp0":    "v(qp0)",
    "qn2":    "v(qn2)",
    "qn1":    "v(qn1)",
    "qn0":    "v(qn0)",
    "strobe": "v(strobe)",
    "cdvcm":  "v(cdvcm)",
}

# read points, in ticks from the start of the cycle
READ_RESIDUE = 8.2
READ_VA = 3.4
READ_X = 3.9
READ_CODE = 7.8
STROBES = ((2, 4.95), (1, 5.95), (0, 6.95))
CALIBRATION = ((5.4, 0b000), (6.4, 0b110), (7.4, 0b111), (7.9, 0b110))

# every voltage is averaged over this many ticks before its read point, which
# takes out the point-to-point ringing of trapezoidal integration
WINDOW = 0.1

# a code more than this far from every threshold must be the floor code, and
# a trial this far from balance on the top plates must be decided by its sign
DECISION_MARGIN = 0.06
TOP_MARGIN = 0.04


class ResidueError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise ResidueError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ResidueError(f"{path}: unreadable data ({error})") from None
    missing = [name for name in COLUMNS.values() if name not in header]
    if missing:
        raise ResidueError(f"{path}: columns missing: {' '.join(missing)}")
    if values.shape[0] < 2 or values.shape[1] != len(header):
        raise ResidueError(f"{path}: {values.shape[0]} rows of {values.shape[1]} columns, "
                           f"header has {len(header)}")
    if not np.all(np.isfinite(values)):
        raise ResidueError(f"{path}: values that are not finite")
    record = {key: values[:, header.index(name)] for key, name in COLUMNS.items()}
    step = np.diff(record["time"])
    if np.any(step < 0):
        raise ResidueError(f"{path}: time runs backwards")

    # wrdata rounds time, so points closer than its resolution repeat; keep the last
    keep = np.append(step > 0, True)
    return {key: series[keep] for key, series in record.items()}


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

class Cycle:
    def __init__(self, record, start, tick, logic):
        self.record = record
        self.start = start
        self.tick = tick
        self.logic = logic

    def at(self, key, ticks):
        stop = self.start + ticks * self.tick
        start = stop - WINDOW * self.tick
        series = self.record["time"]
        if not (series[0] <= start and stop <= series[-1]):
            raise ResidueError(f"t = {stop * 1e9:.1f} ns lies outside the record")
        inside = (series > start) & (series < stop)
        time = np.concatenate(([start], series[inside], [stop]))
        wave = np.interp(time, series, self.record[key])
        return float(np.trapezoid(wave, time) / (stop - start))

    def code(self, ticks):
        """Applied code, or None when QP and QN are all low."""
        value = 0
        applied = []
        for bit in (2, 1, 0):
            high = self.at(f"qp{bit}", ticks) > self.logic
            low = self.at(f"qn{bit}", ticks) > self.logic
            if high and low:
                raise ResidueError(f"QP{bit} and QN{bit} both high at "
                                   f"{(self.start + ticks * self.tick) * 1e9:.1f} ns")
            applied.append(high or low)
            value = 2 * value + int(high)
        if not any(applied):
            return None
        if not all(applied):
            raise ResidueError(f"code only partly applied at "
                               f"{(self.start + ticks * self.tick) * 1e9:.1f} ns")
        return value

    def strobes(self):
        record = self.record
        edges = crossings(record["time"], record["strobe"], self.logic, rising=True)
        inside = (edges > self.start + 4.5 * self.tick) & (edges < self.start + 8.0 * self.tick)
        return int(np.count_nonzero(inside))

    def top(self, ticks):
        return self.at("topp", ticks) - self.at("topn", ticks)

    def residue(self):
        return ((self.at("topp", READ_RESIDUE) - self.at("cdbp", READ_RESIDUE))
                - (self.at("topn", READ_RESIDUE) - self.at("cdbn", READ_RESIDUE)))

    def vref(self, ticks):
        return self.at("vrefp", ticks) - self.at("vrefn", ticks)


def cycles(record):
    logic = 0.5 * float(np.max(record["cdvcm"]))
    if logic <= 0.2:
        raise ResidueError("CDVCM never switches")
    rises = crossings(record["time"], record["cdvcm"], logic, rising=True)
    falls = crossings(record["time"], record["cdvcm"], logic, rising=False)
    found = []
    for fall in falls:
        earlier = rises[rises < fall]
        if earlier.size == 0:
            continue
        tick = (fall - earlier[-1]) / 3.5
        found.append(Cycle(record, fall - 8.0 * tick, tick, logic))
    if not found:
        raise ResidueError("no hold edge (CDVCM falling) in the record")
    return found


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def calibrate(cycle):
    tops = []
    for ticks, expected in CALIBRATION:
        code = cycle.code(ticks)
        if code != expected:
            raise ResidueError(f"calibration code {code} at tick {ticks}, expected {expected:03b}")
        tops.append(cycle.top(ticks))
    low, mid, high, back = tops
    full = high - low
    if abs(full) < 1e-3:
        raise ResidueError("the calibration step moved the top plates by less than 1 mV")
    gamma = full / (2.0 * cycle.vref(7.4))
    unit = 0.5 * ((high - mid) + (high - back)) / full
    return gamma, (7.0 * unit - 1.0) * 100.0


def check_decisions(cycle, code):
    """Each trial bit is kept when the top plates say D_j < u (top P below top N)."""
    for bit, ticks in STROBES:
        trial = cycle.code(ticks)
        if trial is None or not trial >> bit & 1:
            raise ResidueError(f"cycle at {cycle.start * 1e9:.1f} ns: bit {bit} not on trial "
                               f"at tick {ticks}")
        top = cycle.top(ticks)
        kept = bool(code >> bit & 1)
        if abs(top) > TOP_MARGIN and kept != (top < 0):
            raise ResidueError(f"cycle at {cycle.start * 1e9:.1f} ns: bit {bit} "
                               f"{'kept' if kept else 'cleared'} with {top * 1e3:+.1f} mV "
                               f"on the top plates")


def threshold_distance(u, vref):
    return min(abs(u - threshold) for threshold in thresholds(vref))


def measure(record):
    calibration = []
    converted = []
    for cycle in cycles(record):
        if cycle.code(READ_CODE) is None:
            continue
        strobes = cycle.strobes()
        if strobes == 0:
            calibration.append(cycle)
        elif strobes == 3:
            converted.append(cycle)
        else:
            raise ResidueError(f"cycle at {cycle.start * 1e9:.1f} ns has {strobes} strobes")
    if len(calibration) != 1:
        raise ResidueError(f"{len(calibration)} calibration cycles, expected one")
    if not converted:
        raise ResidueError("no converted cycle in the record")

    gamma, unit_dev = calibrate(calibration[0])

    # A code that misses the floor of u is kept and counted: its held residue
    # is still judged against the level it chose, so a wrong DAC level shows
    # in the figure instead of stopping the measurement.
    rows = []
    misses = 0
    for cycle in converted:
        code = cycle.code(READ_CODE)
        check_decisions(cycle, code)
        vref = cycle.vref(READ_CODE)
        target = level(code, vref)
        va = cycle.at("vap", READ_VA) - cycle.at("van", READ_VA)
        x = cycle.at("vinp", READ_X) - cycle.at("vinn", READ_X)
        u = x - va / gamma
        if threshold_distance(u, vref) > DECISION_MARGIN and code != quantize(u, vref):
            misses += 1
        error = cycle.residue() - (va + gamma * (target - x))
        rows.append((cycle.start, code, u, error))
    codes = {row[1] for row in rows}
    if codes != set(range(8)):
        raise ResidueError(f"codes {sorted(set(range(8)) - codes)} never chosen")

    errors = np.array([row[3] for row in rows])
    return {
        "gamma":      gamma,
        "unit_dev":   unit_dev,
        "rows":       rows,
        "misses":     misses,
        "worst":      float(np.max(np.abs(errors))),
        "systematic": float(np.mean(errors)),
        "random":     float(np.max(np.abs(errors - np.mean(errors)))),
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def report(result):
    for start, code, u, error in result["rows"]:
        print(f"cycle {start * 1e9:9.1f} ns  code {code}  u {u:+.4f} V  error {error * 1e3:+.3f} mV")
    print(f"gamma = {result['gamma']:.5f}")
    print(f"residue_cycles = {len(result['rows'])}")
    print(f"floor_misses = {result['misses']}")
    print(f"residue_error_mv = {result['worst'] * 1e3:.4f}")
    print(f"residue_sys_mv = {result['systematic'] * 1e3:.4f}")
    print(f"residue_rand_mv = {result['random'] * 1e3:.4f}")
    print(f"unit_cap_dev_pct = {result['unit_dev']:.5f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = measure(load(folder / DATA))
    except ResidueError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
