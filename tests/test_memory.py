# ==============================================================================
# test_memory.py  tests of the comparator memory measurement
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from mahix import memory

CASES = Path(__file__).parent / "cases"
TICK = 961.5e-9 / 8
VDD = 1.8
DRIVE_MV = 30.0
FIRST_STEP_MV = 16.0
TRIALS = 13
DELAY = 2e-9


# ------------------------------------------------------------------------------
# Synthetic searches
# ------------------------------------------------------------------------------

def search(threshold_mv, sign, steps, invert=False):
    """Inputs and decisions of one copy, strobe by strobe, as the bench runs them."""
    inputs, highs = [], []
    level = 0.0
    trial = 0
    for strobe in range(memory.STROBES):
        if strobe % memory.PERIOD == memory.PERIOD - 1:
            value = level
            high = value > threshold_mv
            level += -steps[trial] if high else steps[trial]
            trial += 1
        else:
            value = sign * DRIVE_MV
            high = value > threshold_mv
        inputs.append(value)
        highs.append(high != invert)
    return np.array(inputs), np.array(highs)


def record(after_high, after_low, invert=False, swap=False, steps=None, strobes=None):
    steps = steps or [FIRST_STEP_MV / 2 ** k for k in range(TRIALS)]
    strobes = memory.STROBES if strobes is None else strobes
    time = np.arange(0.0, 53.5 * TICK, 0.5e-9)
    phase = time / TICK - 1
    number = np.floor(phase)
    strobe = np.where((phase - number < 0.5) & (number >= 0) & (number < strobes), VDD, 0.0)

    columns = [time, strobe]
    signs = {"high": -1 if swap else 1, "low": 1 if swap else -1}
    for copy, threshold_mv in (("high", after_high), ("low", after_low)):
        inputs, highs = search(threshold_mv, signs[copy], steps, invert)
        applied = np.clip(np.floor(time / TICK - 0.5), 0, memory.STROBES - 1).astype(int)
        held = np.floor((time - DELAY) / TICK - 1).astype(int)
        out = np.where(held >= 0, VDD * highs[np.clip(held, 0, memory.STROBES - 1)], 0.0)
        difference = 1e-3 * inputs[applied]
        columns += [0.9 + difference / 2, 0.9 - difference / 2, out]
    return np.column_stack(columns)


def write(folder, data, names=None):
    names = names or ["time", "v(strobe)", "v(xhigh.inp)", "v(xhigh.inn)", "v(xhigh.out)",
                      "v(xlow.inp)", "v(xlow.inn)", "v(xlow.out)"]
    path = Path(folder) / memory.DATA
    np.savetxt(path, data, header=" ".join(names), comments=" ")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_memory(tmp_path):
    write(tmp_path, record(after_high=-1.2, after_low=0.8))
    results = memory.analyse(tmp_path)
    assert results["high"][0] == pytest.approx(-1.2, abs=0.004)
    assert results["low"][0] == pytest.approx(0.8, abs=0.004)
    assert results["high"][1] == pytest.approx(FIRST_STEP_MV / 2 ** (TRIALS - 2), rel=1e-3)


@pytest.mark.parametrize("after_high, after_low", [(2.5, -0.75), (-0.75, 2.5)])
def test_memory_is_the_difference_in_either_order(tmp_path, capsys, after_high, after_low):
    write(tmp_path, record(after_high, after_low))
    assert memory.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["threshold_after_high_mv"]) == pytest.approx(after_high, abs=0.004)
    assert float(printed["threshold_after_low_mv"]) == pytest.approx(after_low, abs=0.004)
    assert float(printed["memory_mv"]) == pytest.approx(3.25, abs=0.008)


def test_no_memory_reads_zero(tmp_path):
    write(tmp_path, record(after_high=0.3, after_low=0.3))
    results = memory.analyse(tmp_path)
    assert abs(results["high"][0] - results["low"][0]) < 0.008


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_inverted_output_fails(tmp_path):
    write(tmp_path, record(after_high=0.2, after_low=-0.2, invert=True))
    with pytest.raises(memory.MemoryDataError, match="driving strobe 0 decided low"):
        memory.analyse(tmp_path)


def test_swapped_drive_fails(tmp_path):
    write(tmp_path, record(after_high=0.2, after_low=-0.2, swap=True))
    with pytest.raises(memory.MemoryDataError, match="driving strobe"):
        memory.analyse(tmp_path)


def test_threshold_outside_the_search_fails(tmp_path):
    steps = [FIRST_STEP_MV / 2 ** (k + 1) for k in range(TRIALS)]
    write(tmp_path, record(after_high=20.0, after_low=0.0, steps=steps))
    with pytest.raises(memory.MemoryDataError, match="every trial decided low"):
        memory.analyse(tmp_path)


def test_coarse_search_fails(tmp_path):
    steps = [FIRST_STEP_MV / 2 ** k for k in range(8)] + [0.0] * (TRIALS - 8)
    write(tmp_path, record(after_high=0.2, after_low=-0.2, steps=steps))
    with pytest.raises(memory.MemoryDataError, match="bracket"):
        memory.analyse(tmp_path)


def test_missing_strobes_fail(tmp_path):
    write(tmp_path, record(after_high=0.2, after_low=-0.2, strobes=48))
    with pytest.raises(memory.MemoryDataError, match="48 strobes"):
        memory.analyse(tmp_path)


def test_missing_record_fails(tmp_path, capsys):
    with pytest.raises(memory.MemoryDataError, match="no such waveform file"):
        memory.analyse(tmp_path)
    assert memory.main([str(tmp_path)]) == 1
    assert "memory_mv" not in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    data = record(after_high=0.2, after_low=-0.2)
    names = ["time", "v(strobe)", "v(xhigh.inp)", "v(xhigh.inn)", "v(xhigh.out)",
             "v(xlow.inp)", "v(xlow.inn)"]
    write(tmp_path, data[:, :7], names)
    with pytest.raises(memory.MemoryDataError, match="missing columns v\\(xlow.out\\)"):
        memory.analyse(tmp_path)


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "memory_garbled.dat", tmp_path / memory.DATA)
    with pytest.raises(memory.MemoryDataError, match="unreadable"):
        memory.analyse(tmp_path)
