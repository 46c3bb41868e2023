# ==============================================================================
# test_residue_return.py  residue return measurement against known answers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from mahix import residue_return as rr

CASES = Path(__file__).parent / "cases"
TICK = rr.TICK
KNOWN = {"h": 0.996, "h_held": 0.998, "h_static": 0.999, "g": 0.97, "g_static": 0.972,
         "q": 0.004, "c": 1e-3}


# ------------------------------------------------------------------------------
# Synthetic records on the bench's own timeline
# ------------------------------------------------------------------------------

def synthetic(known=KNOWN, supply=1.8):
    """Record of the bench's cycles with Va built from the given coefficients."""
    halves, _, end = rr.timeline()
    counted = [index for index, half in enumerate(halves) if half[2] != "reset" and index % 16 == 0]
    rng = np.random.default_rng(5)
    residues = rng.uniform(-0.22, 0.22, len(counted))
    integrated = np.concatenate(([0.0], rng.uniform(-0.2, 0.2, len(counted) - 1)))
    for n, first in enumerate(counted):
        if halves[first + 6][1] > TICK and n > 0:
            integrated[n] = integrated[n - 1]

    points = []

    def hold(start, stop, topen, p1, va, across, vi):
        for time in (start + 0.6e-9, stop - 0.6e-9):
            points.append([time, topen, p1, 0.9 + va / 2 + across / 2, 0.9 - va / 2 - across / 2,
                           0.9 + va / 2, 0.9 - va / 2, 0.9 + vi / 2, 0.9 - vi / 2])

    points.append([0.0, 0, 0, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9])
    residue = 0.0
    for n, first in enumerate(counted):
        start = halves[first][0]
        opening = halves[first + 7][0]
        stretched = halves[first + 6][1] > TICK
        vi, before = integrated[n], integrated[n - 1] if n else 0.0
        if n == 0:
            va = held = 0.0
        elif stretched:
            held = known["h_held"] * residue - known["g_static"] * vi + known["c"]
            va = known["h_static"] * residue - known["g_static"] * vi + known["c"]
        else:
            va = held = (known["h"] * residue - known["g"] * vi + known["q"] * (vi - before)
                         + known["c"])
        ph1 = halves[first + 9][0]
        stop = halves[first + 15][0] + halves[first + 15][1]
        hold(start, start + TICK / 2, 0, 0, 0.0, residue, before)
        if stretched:
            middle = start + 3.75 * TICK
            hold(start + TICK / 2, middle, supply, 0, held, 0.0, vi)
            hold(middle, opening, supply, 0, va, 0.0, vi)
        else:
            hold(start + TICK / 2, opening, supply, 0, va, 0.0, vi)
        hold(opening, ph1, 0, 0, va, 0.0, vi)
        residue = residues[n]
        hold(ph1, stop, 0, supply, 0.0, residue, vi)
    hold(stop, end + rr.TAIL * TICK, 0, 0, 0.0, residue, vi)
    data = np.array(points)
    order = np.argsort(data[:, 0], kind="stable")
    return data[order]


def write(path, data, names=("time",) + rr.COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return path


def analysed(tmp_path, data):
    return rr.analyse(rr.read_record(write(tmp_path / rr.DATA, data)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_slopes_and_step_term(tmp_path):
    result = analysed(tmp_path, synthetic())
    assert result["h"] == pytest.approx(KNOWN["h"], abs=2e-5)
    assert result["h_held"] == pytest.approx(KNOWN["h_held"], abs=2e-5)
    assert result["h_static"] == pytest.approx(KNOWN["h_static"], abs=2e-5)
    assert result["q"] == pytest.approx(KNOWN["q"], abs=2e-5)
    assert result["g"] == pytest.approx(KNOWN["g"], abs=2e-5)
    assert result["cycles"] == (8, 4)


def test_printed_figures(tmp_path, capsys):
    write(tmp_path / rr.DATA, synthetic())
    assert rr.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "return_error_pct = 0.4000" in text
    assert "static_error_pct = 0.1000" in text
    assert "series_settling_pct = 0.3000" in text


def test_twice_the_error_reads_twice(tmp_path):
    worse = dict(KNOWN, h=0.992)
    assert abs(1 - analysed(tmp_path, synthetic(worse))["h"]) == pytest.approx(0.008, abs=2e-5)


def test_slope_above_one_reads_as_error(tmp_path):
    above = dict(KNOWN, h=1.003)
    assert analysed(tmp_path, synthetic(above))["h"] == pytest.approx(1.003, abs=2e-5)


def test_committed_stimulus_matches_the_cycles():
    deck = Path(__file__).parent.parent / "benches" / "residue_return_stimulus.sp"
    assert deck.read_text() == rr.stimulus()


def test_schedule_spans_both_signs_and_sizes():
    assert min(rr.RESIDUES) < -0.2 and max(rr.RESIDUES) > 0.2
    assert len(set(rr.RESIDUES)) >= 3
    assert max(abs(b - a) for a, b in zip(rr.INTEGRATED, rr.INTEGRATED[1:])) >= 0.2


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_swapped_sign_of_va_fails(tmp_path):
    with pytest.raises(rr.ReturnError, match="swapped"):
        analysed(tmp_path, synthetic(dict(KNOWN, h=-0.996, h_held=-0.998, h_static=-0.999)))


def test_swapped_integrator_outputs_fail(tmp_path):
    data = synthetic()
    data[:, [7, 8]] = data[:, [8, 7]]
    with pytest.raises(rr.ReturnError, match="swapped"):
        analysed(tmp_path, data)


def test_inverted_topen_fails(tmp_path):
    data = synthetic()
    data[:, 1] = 1.8 - data[:, 1]
    with pytest.raises(rr.ReturnError):
        analysed(tmp_path, data)


def test_missing_record_fails(tmp_path, capsys):
    assert rr.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    data = synthetic()[:, :-1]
    with pytest.raises(rr.ReturnError, match="missing columns"):
        rr.read_record(write(tmp_path / rr.DATA, data, ("time",) + rr.COLUMNS[:-1]))


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path / rr.DATA, synthetic())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rr.ReturnError, match="unreadable"):
        rr.read_record(path)


def test_truncated_record_fails(tmp_path):
    data = synthetic()
    short = data[data[:, 0] < 6e-6]
    with pytest.raises(rr.ReturnError):
        analysed(tmp_path, short)
