# ==============================================================================
# loopgain.py  loop gain and phase margin from Tian probe runs
# ==============================================================================
"""Phase margin of the OTA loops from the two AC runs of a Tian probe.

The loop testbenches write, for each phase (ph1, ph2) and each loop (dm, cm),
one run with the probe's voltage source driven (``*_v.dat``) and one with its
current source driven (``*_i.dat``). Each file is ngspice wrdata output of four
complex vectors: vx, the probe node on the OTA side; ip, the probe current
flowing from the OTA side into the network; vo and vi, the OTA output and input
(differential for dm, common mode for cm).

With S = vx(voltage run) + ip(current run), the return ratio is T = -S/(1 + S).
The printed unity-gain frequency is the crossover of the differential loop.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mahix.waveforms import read_table

PHASES = ("ph1", "ph2")
LOOPS = ("dm", "cm")
COLUMNS = 12
OP_DIFF_LIMIT_MV = 1.0
OP_DIFF_FILE = "op_diff.txt"


class LoopDataError(Exception):
    """A run file is missing, garbled or describes no usable loop."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_run(path):
    """Frequency and the complex vectors vx, ip, vo, vi of one AC run."""
    data = read_table(path, COLUMNS, LoopDataError)
    freq = data[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(data[:, column], freq):
            raise LoopDataError(f"{path} has inconsistent frequency columns")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopDataError(f"{path} frequencies are not positive and rising")
    vectors = {name: data[:, 1 + 3 * index] + 1j * data[:, 2 + 3 * index]
               for index, name in enumerate(("vx", "ip", "vo", "vi"))}
    return freq, vectors


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def return_ratio(voltage_run, current_run):
    """Tian's return ratio from the voltage-driven and current-driven runs."""
    freq_v, v_run = voltage_run
    freq_i, i_run = current_run
    if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
        raise LoopDataError("the two probe runs are on different frequency grids")
    s = v_run["vx"] + i_run["ip"]
    return freq_v, -s / (1 + s)


def unity_crossing(freq, gain):
    """Frequency where |gain| falls through 1 above its peak, interpolated in log-log.

    The search starts at the peak because the operating-point holds shape the
    lowest frequencies of some loops into a high-pass.
    """
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise LoopDataError(f"|gain| never exceeds 1 (peak {magnitude[peak]:.3g} "
                            f"at {freq[peak]:.3g} Hz)")
    below = peak + np.nonzero(magnitude[peak:] < 1)[0]
    if below.size == 0:
        raise LoopDataError(f"|gain| stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    return 10 ** x, k, (x - x0) / (x1 - x0)


def phase_margin(freq, loop):
    """Phase margin in degrees and crossover frequency in Hz of a return ratio."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    peak = int(np.argmax(np.abs(loop)))
    wrapped = (phase[peak] + 180) % 360 - 180
    if abs(wrapped) > 90:
        raise LoopDataError(f"loop phase is {wrapped:.1f} deg at {freq[peak]:.3g} Hz, "
                            "where the loop gain peaks, so the feedback is not negative")
    phase += wrapped - phase[peak]
    crossover, k, fraction = unity_crossing(freq, loop)
    at_crossover = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + at_crossover, crossover


def dc_gain_db(voltage_run):
    """OTA gain in dB at the lowest frequency of the voltage-driven run.

    Only the low end is used: higher up the probe source drives the OTA output
    through the network, so vo/vi no longer describes the amplifier.
    """
    _, run = voltage_run
    if run["vi"][0] == 0:
        raise LoopDataError("the OTA input is exactly zero in the voltage run")
    return 20 * np.log10(np.abs(run["vo"][0] / run["vi"][0]))


def worst(values, pick=min):
    """The worse of per-phase values, as a (phase, value) pair."""
    if not values:
        raise LoopDataError("no phase gave a value")
    phase = pick(values, key=values.get)
    return phase, values[phase]


def in_mhz(pair):
    phase, hertz = pair
    return phase, hertz / 1e6


# ------------------------------------------------------------------------------
# Operating-point check
# ------------------------------------------------------------------------------

def read_op_diff(folder):
    """Worst op difference in mV over the phases, from the testbench's record."""
    path = Path(folder) / OP_DIFF_FILE
    if not path.exists():
        raise LoopDataError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PHASES:
            raise LoopDataError(f"{path} has an unreadable line: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise LoopDataError(f"{path} has an unreadable line: {line!r}") from None
        if not np.isfinite(values[fields[0]]):
            raise LoopDataError(f"{path} has an unreadable line: {line!r}")
    missing = [phase for phase in PHASES if phase not in values]
    if missing:
        raise LoopDataError(f"{path} lacks {', '.join(missing)}")
    return worst(values, pick=max)


# ------------------------------------------------------------------------------
# Whole testbench
# ------------------------------------------------------------------------------

def analyse(folder):
    """All printed figures of one loop testbench run, with the phase of each."""
    folder = Path(folder)
    margins = {loop: {} for loop in LOOPS}
    crossovers, gains = {}, {}
    for phase in PHASES:
        for loop in LOOPS:
            voltage_run = read_run(folder / f"{phase}_{loop}_v.dat")
            current_run = read_run(folder / f"{phase}_{loop}_i.dat")
            freq, ratio = return_ratio(voltage_run, current_run)
            margin, crossover = phase_margin(freq, ratio)
            margins[loop][phase] = margin
            if loop == "dm":
                crossovers[phase] = crossover
                gains[phase] = dc_gain_db(voltage_run)
    return {
        "pm_dm_deg":    worst(margins["dm"]),
        "pm_cm_deg":    worst(margins["cm"]),
        "a0_dm_db":     worst(gains),
        "ugf_mhz":      in_mhz(worst(crossovers)),
        "op_diff_mv":   read_op_diff(folder),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopgain: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = analyse(folder)
    except LoopDataError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, (phase, value) in figures.items():
        print(f"{name} = {value:.4g}")
        print(f"  worst in {phase}")
    phase, op_diff = figures["op_diff_mv"]
    if op_diff > OP_DIFF_LIMIT_MV:
        print(f"loopgain: the frozen {phase} operating point is {op_diff:.3g} mV from the "
              f"clocked one, more than {OP_DIFF_LIMIT_MV} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
