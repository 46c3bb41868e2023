# ==============================================================================
# test_settling.py  tests of the adder settling measurement
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from mahix import settling

CASES = Path(__file__).parent / "cases"
PHASE = 360e-9
HELD = 1e-6
TAU = 60e-9


# ------------------------------------------------------------------------------
# Synthetic held runs
# ------------------------------------------------------------------------------

def exponential(step=-0.2, tau=TAU):
    since = np.linspace(-PHASE - 40e-9, HELD, 2801)
    elapsed = np.clip(since + PHASE, 0, None)
    return since, step * (1 - np.exp(-elapsed / tau))


def write_step(path, since, va):
    time = since + 4.267e-6
    np.savetxt(path, np.column_stack([time, since, time, va]))


def expected_pct(tau=TAU):
    return 100 * math.exp(-PHASE / tau) / (1 - math.exp(-(PHASE + HELD) / tau))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exponential_known_answer(tmp_path):
    write_step(tmp_path / "settle_0.2.dat", *exponential())
    error, settled = settling.analyse(tmp_path)
    assert error == pytest.approx(expected_pct(), rel=1e-3)
    assert error == pytest.approx(0.2479, rel=1e-3)
    assert settled == pytest.approx(-0.2, rel=1e-6)


def test_slower_exponential_is_worse(tmp_path):
    write_step(tmp_path / "settle_0.2.dat", *exponential(tau=2 * TAU))
    error, _ = settling.analyse(tmp_path)
    assert error == pytest.approx(expected_pct(2 * TAU), rel=1e-3)
    assert error > 15 * expected_pct()


def test_sign_of_step_does_not_change_the_error(tmp_path):
    negative = settling.settle_error_pct(*exponential(step=-0.45))
    positive = settling.settle_error_pct(*exponential(step=0.45))
    assert negative[0] == pytest.approx(positive[0])
    assert negative[0] > 0
    assert positive[1] == pytest.approx(0.45)


def test_overshoot_counts_as_error():
    since, va = exponential()
    ringing = va + 0.01 * np.exp(-np.clip(since + PHASE, 0, None) / 100e-9) * np.sin(
        2 * np.pi * np.clip(since + PHASE, 0, None) / 200e-9)
    error, _ = settling.settle_error_pct(since, ringing)
    late = np.interp(0.0, since, ringing)
    assert error == pytest.approx(100 * abs(late - ringing[-1]) / 0.2, rel=1e-3)


# ------------------------------------------------------------------------------
# Worst of several steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow_name", ["settle_0.2.dat", "settle_0.45.dat"])
def test_worst_step_in_either_order(tmp_path, slow_name):
    fast_name = ({"settle_0.2.dat", "settle_0.45.dat"} - {slow_name}).pop()
    write_step(tmp_path / slow_name, *exponential(step=-0.3, tau=2 * TAU))
    write_step(tmp_path / fast_name, *exponential(step=-0.1, tau=TAU))
    error, settled = settling.analyse(tmp_path)
    assert error == pytest.approx(expected_pct(2 * TAU), rel=1e-3)
    assert settled == pytest.approx(-0.3, rel=1e-4)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_files_fail(tmp_path):
    with pytest.raises(settling.SettlingDataError, match="no settle"):
        settling.analyse(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(settling.SettlingDataError, match="missing"):
        settling.read_step(tmp_path / "settle_0.2.dat")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "settle_garbled.dat", tmp_path / "settle_0.2.dat")
    with pytest.raises(settling.SettlingDataError, match="garbled"):
        settling.analyse(tmp_path)


def test_wrong_columns_fail(tmp_path):
    since, va = exponential()
    np.savetxt(tmp_path / "settle_0.2.dat", np.column_stack([since, va]))
    with pytest.raises(settling.SettlingDataError, match="columns"):
        settling.analyse(tmp_path)


def test_unsettled_hold_fails(tmp_path):
    write_step(tmp_path / "settle_0.2.dat", *exponential(tau=400e-9))
    with pytest.raises(settling.SettlingDataError, match="still moves"):
        settling.analyse(tmp_path)


def test_run_ending_at_the_opening_fails(tmp_path):
    since, va = exponential()
    keep = since < 100e-9
    write_step(tmp_path / "settle_0.2.dat", since[keep], va[keep])
    with pytest.raises(settling.SettlingDataError, match="too short"):
        settling.analyse(tmp_path)


def test_no_step_fails(tmp_path):
    write_step(tmp_path / "settle_0.2.dat", *exponential(step=0.001))
    with pytest.raises(settling.SettlingDataError, match="too small"):
        settling.analyse(tmp_path)


def test_main_prints_figure_and_fails_without_data(tmp_path, capsys):
    write_step(tmp_path / "settle_0.2.dat", *exponential())
    assert settling.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.splitlines()[0].startswith("settle_error_pct = 0.24")
    assert settling.main([str(tmp_path / "absent")]) == 1
