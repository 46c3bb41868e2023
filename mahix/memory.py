# ==============================================================================
# memory.py  comparator threshold shift with the held decision
# ==============================================================================
"""Comparator memory from the comparator_memory bench.

Each of two copies runs a successive-approximation search in which every
fourth strobe is a trial and the strobes between are driven to decide high in
one copy and low in the other. The threshold of a copy lies between the lowest
trial input that decided high and the highest that decided low, and the memory
is the threshold after high decisions less the threshold after low ones.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mahix.waveforms import WaveformError, crossings, read_waveforms

DATA = "comparator_memory.dat"
COPIES = {"high": "xhigh", "low": "xlow"}
STROBES = 52
PERIOD = 4

# read points, in strobe periods from the rising edge
READ_INPUT = (-0.1, -0.02)
READ_DECISION = 0.42

# a bracket wider than this does not resolve the memory row
RESOLUTION_MV = 0.02


class MemoryDataError(Exception):
    """The record is missing, garbled or does not hold a complete search."""


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def columns(copy):
    name = COPIES[copy]
    return f"v({name}.inp)", f"v({name}.inn)", f"v({name}.out)"


def load(path):
    required = ["time", "v(strobe)"] + [name for copy in COPIES for name in columns(copy)]
    try:
        return read_waveforms(path, required)
    except WaveformError as error:
        raise MemoryDataError(str(error)) from None


def strobe_edges(record):
    time, strobe = record["time"], record["v(strobe)"]
    high = float(np.max(strobe))
    if high < 1.0:
        raise MemoryDataError(f"the strobe never rises above {high:.3g} V")
    edges = crossings(time, strobe, high / 2, rising=True)
    if len(edges) != STROBES:
        raise MemoryDataError(f"{len(edges)} strobes in the record, the bench gives {STROBES}")
    period = float(np.median(np.diff(edges)))
    if time[-1] < edges[-1] + READ_DECISION * period:
        raise MemoryDataError("the record ends before the last decision")
    return edges, period


def mean_between(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return float(np.interp(0.5 * (start + stop), time, wave))
    return float(np.mean(wave[inside]))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def decisions(record, copy, edges, period):
    """Input in mV before each strobe and the decision it gave, True for high."""
    inp, inn, out = (record[name] for name in columns(copy))
    time = record["time"]
    logic = 0.5 * float(np.max(record["v(strobe)"]))
    inputs, highs = [], []
    for edge in edges:
        start, stop = (edge + offset * period for offset in READ_INPUT)
        inputs.append(1e3 * (mean_between(time, inp, start, stop)
                             - mean_between(time, inn, start, stop)))
        highs.append(float(np.interp(edge + READ_DECISION * period, time, out)) > logic)
    return np.array(inputs), np.array(highs)


def threshold(inputs, highs, copy):
    """Threshold in mV of one copy and the width of its bracket."""
    trial = np.zeros(len(inputs), dtype=bool)
    trial[PERIOD - 1::PERIOD] = True
    wanted = copy == "high"
    wrong = np.nonzero(~trial & (highs != wanted))[0]
    if wrong.size:
        raise MemoryDataError(f"copy {copy}: driving strobe {wrong[0]} decided "
                          f"{'low' if wanted else 'high'}")

    level, high = inputs[trial], highs[trial]
    if high.all() or not high.any():
        raise MemoryDataError(f"copy {copy}: every trial decided {'high' if high.all() else 'low'}, "
                          "the threshold lies outside the search range")
    lowest_high = float(level[high].min())
    highest_low = float(level[~high].max())
    if lowest_high < highest_low:
        raise MemoryDataError(f"copy {copy}: a trial at {lowest_high:.4f} mV decided high and "
                          f"one at {highest_low:.4f} mV decided low")
    width = lowest_high - highest_low
    if width > RESOLUTION_MV:
        raise MemoryDataError(f"copy {copy}: threshold bracket {width:.4f} mV wide, "
                          f"more than {RESOLUTION_MV} mV")
    return 0.5 * (lowest_high + highest_low), width


def analyse(folder):
    record = load(Path(folder) / DATA)
    edges, period = strobe_edges(record)
    results = {}
    for copy in COPIES:
        results[copy] = threshold(*decisions(record, copy, edges, period), copy)
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("memory: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = analyse(folder)
    except MemoryDataError as failure:
        print(f"memory: {failure}", file=sys.stderr)
        return 1
    after_high, width_high = results["high"]
    after_low, width_low = results["low"]
    print(f"threshold_after_high_mv = {after_high:.4f}")
    print(f"threshold_after_low_mv = {after_low:.4f}")
    print(f"memory_mv = {abs(after_high - after_low):.4f}")
    print(f"  brackets {1e3 * width_high:.1f} uV after high and {1e3 * width_low:.1f} uV after low")
    return 0


if __name__ == "__main__":
    sys.exit(main())
