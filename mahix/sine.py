# ==============================================================================
# sine.py  sine record: post, spectrum figures and model
# ==============================================================================
"""Each run of the sine bench is one conversion of a record of consecutive
conversions. Its post keeps the frame and the input at the integrator's
sampling instants (tick 7.5 of every counted cycle, half a tick before the
decision edge), so that the model can convert the same input samples.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from mahix.adc_dc import COLUMNS, conversion_window, decisions, frame_in
from mahix.decimator import VREF, decimate, write_codes
from mahix.waveforms import read_table, read_waveforms

NAME = "adc_sine"
INPUT = "v(xsig)"
LENGTH = 32
SIGNAL_BIN = 1
HARMONICS = (2, 3)


class SineError(ValueError):
    """A sine record is incomplete, garbled or not coherent."""


# ------------------------------------------------------------------------------
# Post of one run
# ------------------------------------------------------------------------------

def conversion(waves, osr):
    """Frame of the first conversion and the input at its sampling instants."""
    start, end = conversion_window(waves, 1)
    edges, codes, marks = decisions(waves)
    frame = frame_in(edges, codes, marks, start, end, osr)
    first = [index for index, (edge, mark) in enumerate(zip(edges, marks)) if mark and start < edge < end]
    tick = float(np.median(np.diff(edges))) / 8
    instants = np.asarray(edges[first[0]:first[0] + osr]) - tick / 2
    samples = np.interp(instants, waves["time"], waves[INPUT])
    return frame, instants, samples, codes, marks


def write_samples(path, instants, samples):
    lines = ["# time_s x_v"] + [f"{time:.9e} {value:.9e}" for time, value in zip(instants, samples)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_samples(path, count):
    data = read_table(path, 2, SineError)
    if data.shape[0] != count:
        raise SineError(f"{path} holds {data.shape[0]} samples, expected {count}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SineError(f"{path}: sampling instants do not rise")
    return data[:, 1]


def post(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m mahix.sine")
    parser.add_argument("--osr", type=int, choices=(32, 128), required=True)
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_waveforms(folder / f"{NAME}.txt", COLUMNS + (INPUT,))
        frame, instants, samples, codes, marks = conversion(waves, arguments.osr)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_codes(folder / f"{NAME}_codes.txt", codes, marks)
    write_samples(folder / f"{NAME}_samples.txt", instants, samples)
    print("codes " + " ".join(str(code) for code in frame))
    print(f"input from {samples.min() * 1e3:.3f} to {samples.max() * 1e3:.3f} mV")
    print(f"x_hat_mv = {decimate(frame, VREF) * 1e3:.5f}")
    return 0


# ------------------------------------------------------------------------------
# Spectrum figures
# ------------------------------------------------------------------------------

def figures(values, signal_bin=SIGNAL_BIN, harmonics=HARMONICS):
    """SNDR and harmonics in dBc of a coherent record, DC left out."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 * max(harmonics) * signal_bin + 2:
        raise SineError(f"{values.size} values are too few for harmonic {max(harmonics)}")
    if not np.all(np.isfinite(values)):
        raise SineError("the record holds values that are not finite")
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    signal = spectrum[signal_bin]
    if signal <= 0 or signal < spectrum[1:].max():
        raise SineError(f"bin {signal_bin} is not the largest, so the record is not the sine")
    rest = spectrum[1:].sum() - signal
    result = {"sndr_db": float(10 * np.log10(signal / rest)) if rest > 0 else float("inf"),
              "amplitude_v": float(2 * np.sqrt(signal) / len(values))}
    for order in harmonics:
        power = spectrum[order * signal_bin]
        result[f"hd{order}_dbc"] = float(10 * np.log10(power / signal)) if power > 0 else float("-inf")
    return result


# ------------------------------------------------------------------------------
# Model on the same samples
# ------------------------------------------------------------------------------

def model_values(inputs, osr, parameters=None):
    """Noise-free model conversions of rows of input samples; ideal loop without parameters."""
    from mahix import model

    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    if inputs.shape[1] != osr:
        raise SineError(f"{inputs.shape[1]} samples a conversion, expected {osr}")
    parameters = parameters or model.Parameters()
    codes = model.simulate(parameters, inputs, noise=False)
    return model.decimate_rows(codes, parameters.vref)


if __name__ == "__main__":
    sys.exit(post(sys.argv[1:]))
