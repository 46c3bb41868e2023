# ==============================================================================
# waveforms.py  wrdata records and edge times
# ==============================================================================

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A bench record is missing, garbled or not what the bench gives."""


def read_waveforms(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Names are lower-cased, and every name in required must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable data ({error})") from None
    if not names or names[0].lower() != "time":
        raise WaveformError(f"{path}: header does not start with 'time'")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(names)} names")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in waves]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(waves["time"]) < 0):
        raise WaveformError(f"{path}: non-finite values or time running backwards")
    return waves


def read_table(path, columns, error):
    """Rows of a headerless wrdata file with exactly columns values each.

    Every fault is raised as the caller's own error class.
    """
    path = Path(path)
    if not path.exists():
        raise error(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise error(f"{path} is garbled: {failure}") from None
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise error(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, "
                    f"expected at least 10 rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds values that are not finite")
    return data


def crossings(time, value, threshold, rising):
    """Interpolated times where value crosses threshold in one direction."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])
