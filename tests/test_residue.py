# ==============================================================================
# test_residue.py  residue measurement against synthetic records
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from mahix import residue

CASES = Path(__file__).parent / "cases"
TICK = 961.5e-9 / 8
CYCLE = 8 * TICK
EDGE = 1e-9
VREF = 0.9
VDD = 1.8


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def level(code):
    return (2 * code - 7) / 7.0 * VREF


def sar(top_of):
    """Ideal SAR: a trial bit is cleared when the top plates are positive."""
    code, trials = 0, []
    for bit in (2, 1, 0):
        trial = code | 1 << bit
        trials.append(trial)
        if top_of(trial) <= 0:
            code = trial
    return code, trials


class Waves:
    def __init__(self):
        self.points = {key: [] for key in residue.COLUMNS if key != "time"}

    def hold(self, key, start, stop, value):
        self.points[key] += [(start + EDGE / 2, value), (stop - EDGE / 2, value)]

    def record(self, stop):
        time = np.arange(0.0, stop, TICK / 40)
        waves = {"time": time}
        for key, points in self.points.items():
            points = sorted(points)
            waves[key] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
        return waves


def build(conversions, gamma=0.875, unit=0.0, sign=1.0, calibrate=True):
    """conversions: (x, va, planted error). unit: bit-0 deviation of the DAC."""
    weights = np.array([4.0, 2.0, 1.0 + unit])

    def dac(code):
        bits = np.array([code >> 2 & 1, code >> 1 & 1, code & 1])
        share = np.sum(weights * bits) / np.sum(weights)
        return (2 * share - 1) * VREF

    waves = Waves()
    cycles = ([("cal", 0.0, 0.0, 0.0)] if calibrate else []) + [("run",) + c for c in conversions]
    for index, (kind, x, va, error) in enumerate(cycles):
        start = index * CYCLE

        def at(ticks):
            return start + ticks * TICK

        def top_of(code):
            return va + gamma * (dac(code) - x)

        if kind == "cal":
            steps = [(4.5, 0b000), (5.5, 0b110), (6.5, 0b111), (7.5, 0b110)]
        else:
            code, trials = sar(top_of)
            steps = [(4.5, trials[0]), (5.5, trials[1]), (6.5, trials[2]), (7.5, code)]
            for ticks in (5.0, 6.0, 7.0):
                waves.hold("strobe", at(ticks), at(ticks + 0.5), VDD)
                waves.hold("strobe", at(ticks + 0.5), at(ticks + 1.0), 0.0)
        waves.hold("strobe", at(0.0), at(5.0), 0.0)

        # codes from 4.5 until SAMP rises at 0.5 of the next cycle
        for bit in (2, 1, 0):
            waves.hold(f"qp{bit}", at(0.5), at(4.5), 0.0)
            waves.hold(f"qn{bit}", at(0.5), at(4.5), 0.0)
        bounds = [s[0] for s in steps] + [8.5]
        for (begin, code), end in zip(steps, bounds[1:]):
            for bit in (2, 1, 0):
                high = code >> bit & 1
                waves.hold(f"qp{bit}", at(begin), at(end), VDD * high)
                waves.hold(f"qn{bit}", at(begin), at(end), VDD * (1 - high))
            top = top_of(code)
            waves.hold("topp", at(begin), at(min(end, 8.0)), 0.9 + top / 2)
            waves.hold("topn", at(begin), at(min(end, 8.0)), 0.9 - top / 2)

        # ph2, then the held residue after 8.0
        waves.hold("topp", at(0.5), at(4.5), 0.9 + va / 2)
        waves.hold("topn", at(0.5), at(4.5), 0.9 - va / 2)
        held = sign * (va + gamma * (level(steps[-1][1]) - x)) + error
        waves.hold("topp", at(8.0), at(8.5), 0.9 + held / 2)
        waves.hold("topn", at(8.0), at(8.5), 0.9 - held / 2)
        for key in ("cdbp", "cdbn"):
            waves.hold(key, at(0.5), at(8.5), 0.9)

        waves.hold("cdvcm", at(0.5), at(4.5), 0.0)
        waves.hold("cdvcm", at(4.5), at(8.0), VDD)
        waves.hold("cdvcm", at(8.0), at(8.5), 0.0)
        for key, value in (("vinp", 0.9 + x / 2), ("vinn", 0.9 - x / 2),
                           ("vap", 0.9 + va / 2), ("van", 0.9 - va / 2),
                           ("vrefp", 0.9 + VREF / 2), ("vrefn", 0.9 - VREF / 2)):
            waves.hold(key, at(0.5), at(8.5), value)
    return waves.record(len(cycles) * CYCLE + 0.45 * TICK)


def write(path, record):
    keys = list(residue.COLUMNS)
    header = " ".join(residue.COLUMNS[key] for key in keys)
    np.savetxt(path, np.column_stack([record[key] for key in keys]), header=header, comments="")
    return path


def every_code(error_at=None, error=0.0):
    """Inputs 120 mV above every level, Va = 0, and one planted error."""
    conversions = []
    for code in range(8):
        x = level(code) + 0.12
        conversions.append((x, 0.0, error if code == error_at else 0.0))
    return conversions


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_record_gives_zero():
    result = residue.measure(build(every_code()))
    assert result["worst"] < 1e-6
    assert abs(result["systematic"]) < 1e-6
    assert result["gamma"] == pytest.approx(0.875, rel=1e-6)
    assert abs(result["unit_dev"]) < 1e-4


def test_planted_error_is_found():
    result = residue.measure(build(every_code(error_at=5, error=0.004)))
    assert result["worst"] == pytest.approx(0.004, abs=1e-6)
    assert result["systematic"] == pytest.approx(0.004 / 8, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.003, -0.004), (-0.004, 0.003)])
def test_worst_in_both_orders(first, second):
    conversions = every_code()
    conversions[1] = conversions[1][:2] + (first,)
    conversions[6] = conversions[6][:2] + (second,)
    result = residue.measure(build(conversions))
    assert result["worst"] == pytest.approx(0.004, abs=1e-6)


def test_gamma_and_nonzero_va():
    conversions = []
    for code in range(8):
        va = 0.2 * (-1) ** code
        conversions.append((level(code) + 0.12 + va / 0.8, va, 0.0))
    result = residue.measure(build(conversions, gamma=0.8))
    assert result["gamma"] == pytest.approx(0.8, rel=1e-6)
    assert result["worst"] < 1e-6


def test_swapped_residue_sign_is_caught():
    result = residue.measure(build(every_code(), sign=-1.0))
    assert result["worst"] == pytest.approx(2 * 0.875 * 0.12, rel=1e-4)


def test_unit_deviation():
    result = residue.measure(build(every_code(), unit=0.01))
    assert result["unit_dev"] == pytest.approx(600 * 0.01 / 7.01, rel=1e-3)


def test_wrong_decision_is_counted_and_judged():
    conversions = every_code()
    record = build(conversions)
    # mirror the input of the code-5 cycle, so its code no longer fits x
    cycle = 6
    window = (record["time"] > cycle * CYCLE + 0.6 * TICK) & (record["time"] < (cycle + 1) * CYCLE)
    record["vinp"][window], record["vinn"][window] = (record["vinn"][window].copy(),
                                                      record["vinp"][window].copy())
    result = residue.measure(record)
    x = level(5) + 0.12
    assert result["misses"] == 1
    assert result["worst"] == pytest.approx(2 * 0.875 * x, rel=1e-3)


def test_ideal_record_has_no_misses():
    assert residue.measure(build(every_code()))["misses"] == 0


def test_decision_against_top_plates_fails():
    record = build(every_code())
    cycle = 3
    window = ((record["time"] > cycle * CYCLE + 5.6 * TICK)
              & (record["time"] < cycle * CYCLE + 6.4 * TICK))
    record["topp"][window], record["topn"][window] = (record["topn"][window].copy(),
                                                      record["topp"][window].copy())
    with pytest.raises(residue.ResidueError, match="top plates"):
        residue.measure(record)


def test_no_calibration_fails():
    with pytest.raises(residue.ResidueError, match="calibration"):
        residue.measure(build(every_code(), calibrate=False))


def test_missing_code_fails():
    with pytest.raises(residue.ResidueError, match="never chosen"):
        residue.measure(build(every_code()[:7]))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_round_trip_through_file(tmp_path):
    write(tmp_path / residue.DATA, build(every_code(error_at=2, error=-0.004)))
    result = residue.measure(residue.load(tmp_path / residue.DATA))
    assert result["worst"] == pytest.approx(0.004, abs=2e-6)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / residue.DATA, build(every_code(error_at=2, error=0.004)))
    assert residue.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "residue_error_mv = 4.00" in printed
    assert "unit_cap_dev_pct = " in printed


def test_missing_file_fails(tmp_path, capsys):
    assert residue.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_truncated_record_fails(tmp_path):
    record = build(every_code())
    keep = record["time"] < 9 * CYCLE + 0.1 * TICK
    short = {key: wave[keep] for key, wave in record.items()}
    with pytest.raises(residue.ResidueError, match="outside the record"):
        residue.measure(short)


@pytest.mark.parametrize("name, message", [("garbled.dat", "unreadable"),
                                           ("missing_column.dat", "columns missing"),
                                           ("empty.dat", "rows")])
def test_bad_files_fail(name, message):
    with pytest.raises(residue.ResidueError, match=message):
        residue.load(CASES / name)
