# ==============================================================================
# adc_dc.py  DC error and power of a transistor conversion
# ==============================================================================
"""Post-processing of the adc_dc bench.

The deck writes the bridged sequencer outputs and the supply and reference
currents with wrdata. A decision is taken at each falling edge of P1 (tick 8.0)
that ends a counted cycle, which is one where RSTWIN was low a tick earlier.
The code bits and the frame mark are read two ticks after that edge, well
clear of their own transition. Conversion N runs from rising edge N of RSTWIN
to edge N + 1, counting the high level at the start of the record as the
first. The adc_dc bench judges its second conversion, and the OSR 128 record
its first (``--osr 128 --conversion 1 --name adc_osr128``).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from mahix.decimator import VREF, decimate, split_frames, write_codes
from mahix.waveforms import WaveformError, crossings, read_waveforms

NAME = "adc_dc"
WAVEFORMS = f"{NAME}.txt"
CODES = f"{NAME}_codes.txt"
FULL_SCALE = 0.45
SPAN = 2 * FULL_SCALE
OSR = 32
COLUMNS = ("v(p1)", "v(code2)", "v(code1)", "v(code0)", "v(frame)", "v(rstwin_a)", "v(vdda)",
           "i(vdda)", "i(vrefp)", "i(vrefn)", "i(vcm)")
REFERENCES = ("i(vrefp)", "i(vrefn)", "i(vcm)")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def logic_at(waves, name, times, supply):
    """Logic levels of a bridged output; a level between the rails is an error."""
    level = np.interp(times, waves["time"], waves[name]) / supply
    if np.any((level > 0.2) & (level < 0.8)):
        bad = times[(level > 0.2) & (level < 0.8)][0]
        raise WaveformError(f"{name} is neither low nor high at {bad * 1e6:.4f} us")
    return (level > 0.5).astype(int)


# ------------------------------------------------------------------------------
# Decisions and conversions
# ------------------------------------------------------------------------------

def decisions(waves):
    """Edge times, codes and frame marks of every counted cycle in the record."""
    time = waves["time"]
    supply = float(np.median(waves["v(vdda)"]))
    if supply <= 0:
        raise WaveformError("no supply voltage")
    edges = crossings(time, waves["v(p1)"], supply / 2, rising=False)
    if len(edges) < 3:
        raise WaveformError(f"only {len(edges)} P1 edges in the record")
    tick = float(np.median(np.diff(edges))) / 8
    edges = edges[(edges - tick > time[0]) & (edges + 2 * tick < time[-1])]
    counted = logic_at(waves, "v(rstwin_a)", edges - tick, supply) == 0
    edges = edges[counted]
    sample = edges + 2 * tick
    bits = [logic_at(waves, f"v(code{bit})", sample, supply) for bit in (2, 1, 0)]
    codes = 4 * bits[0] + 2 * bits[1] + bits[2]
    marks = logic_at(waves, "v(frame)", sample, supply)
    return edges, codes.tolist(), marks.tolist()


def conversion_window(waves, number=2):
    """Start and end of a conversion, from the rising edges of RSTWIN."""
    time = waves["time"]
    supply = float(np.median(waves["v(vdda)"]))
    rstwin = waves["v(rstwin_a)"]
    starts = list(crossings(time, rstwin, supply / 2, rising=True))
    if rstwin[0] > supply / 2:
        starts.insert(0, time[0])
    if len(starts) < number + 1:
        raise WaveformError(f"conversion {number} is not complete in the record")
    return starts[number - 1], starts[number]


def frame_in(edges, codes, marks, start, end, m=OSR):
    """The frame whose first decision falls inside a conversion.

    Decisions ahead of the conversion are left out, because the DC bench may
    end its first conversion before its frame is complete.
    """
    inside = [index for index, edge in enumerate(edges) if edge > start]
    edges = [edges[index] for index in inside]
    codes = [codes[index] for index in inside]
    marks = [marks[index] for index in inside]
    frames = split_frames(codes, marks, m)
    firsts = [edge for edge, mark in zip(edges, marks) if mark]
    chosen = [frame for frame, first in zip(frames, firsts) if start < first < end]
    if len(chosen) != 1:
        raise WaveformError(f"{len(chosen)} complete frames start inside the conversion")
    return chosen[0]


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def average(time, value, start, end):
    """Time average of a sampled waveform over [start, end]."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def power(waves, start, end):
    """VDDA power plus reference and common-mode currents priced at VDDA, watts.

    A source's current is positive into its positive terminal, so a source
    that delivers current reads negative.
    """
    time = waves["time"]
    supply = average(time, waves["v(vdda)"], start, end)
    total = average(time, -waves["v(vdda)"] * waves["i(vdda)"], start, end)
    for name in REFERENCES:
        total += supply * abs(average(time, -waves[name], start, end))
    return total


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def evaluate(waves, x, m=OSR, number=2):
    """Decimated value, error in % of the span, power in watts and the frame."""
    start, end = conversion_window(waves, number)
    edges, codes, marks = decisions(waves)
    frame = frame_in(edges, codes, marks, start, end, m)
    estimate = decimate(frame, VREF)
    return {
        "codes": codes,
        "marks": marks,
        "frame": frame,
        "x_hat": estimate,
        "error_pct": abs(estimate - x) / SPAN * 100,
        "power": power(waves, start, end),
    }


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m mahix.adc_dc")
    parser.add_argument("--osr", type=int, choices=(32, 128), default=OSR)
    parser.add_argument("--conversion", type=int, default=2, help="the conversion at vin_fs, from 1")
    parser.add_argument("--name", default=NAME, help="stem of the waveform and code files")
    arguments = parser.parse_args(argv)
    if arguments.conversion < 1:
        parser.error("conversions are counted from 1")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VIN_FS is not set to a number", file=sys.stderr)
        return 1
    x = vin_fs * FULL_SCALE
    try:
        waves = read_waveforms(folder / f"{arguments.name}.txt", COLUMNS)
        result = evaluate(waves, x, arguments.osr, arguments.conversion)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_codes(folder / f"{arguments.name}_codes.txt", result["codes"], result["marks"])
    print(f"conversion {arguments.conversion} codes " + " ".join(str(code) for code in result["frame"]))
    print(f"x_hat {result['x_hat'] * 1e3:.4f} mV against x {x * 1e3:.4f} mV")
    print(f"dc_error_pct = {result['error_pct']:.5f}")
    print(f"power_uw = {result['power'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
