# ==============================================================================
# test_model_bench.py  model bench decks run beside each other
# ==============================================================================

import os
import stat
from pathlib import Path

import pytest

from mahix import model_bench
from mahix.model_bench import BenchError, Deck, run_deck

FAKE = Path(__file__).parent / "cases" / "fake_ngspice.py"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text(FAKE.read_text())
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "run"
    work.mkdir()
    return work


def body(**options):
    return "\n".join(f"* fake {key}={value}" for key, value in options.items())


def runs(folder):
    events = {}
    for line in (folder / "fake_runs.txt").read_text().splitlines():
        kind, name, when = line.split()
        events[(kind, name)] = float(when)
    return events


# ------------------------------------------------------------------------------
# Two decks at once
# ------------------------------------------------------------------------------

def test_conversion_overlaps_the_path(folder):
    conversion = Deck(folder, "adc_dc", body(seconds=0.6, record="adc_dc.txt"), "header.spice",
                      record="adc_dc.txt")
    run_deck(folder, "model_path", body(seconds=0.6, record="model_path.txt"), "header.spice",
             record="model_path.txt")
    conversion.wait()
    events = runs(folder)
    assert events[("start", "model_path")] < events[("end", "adc_dc")]
    assert events[("start", "adc_dc")] < events[("end", "model_path")]


def test_deck_has_header_parameters_and_netlist(folder):
    run_deck(folder, "model_caps", body(), "/kit/header.spice", "/run/netlist.spice",
             mismatch=True, params=[("vin_fs", 0.8)])
    lines = (folder / "model_caps.sp").read_text().splitlines()
    assert lines[:5] == ["MAHIX model bench, model_caps", ".include /kit/header.spice",
                         ".param MC_MM_SWITCH=1", ".param vin_fs=0.8",
                         ".include /run/netlist.spice"]


def test_stopped_deck_leaves_no_process(folder):
    conversion = Deck(folder, "adc_dc", body(seconds=30), "header.spice")
    conversion.stop()
    assert conversion.process.poll() is not None


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    ({"status": 1}, "exit 1"),
    ({"says": "Error: no such vector v(p1)"}, "ngspice failed"),
    ({}, "wrote no adc_dc.txt"),
])
def test_failed_deck_raises(folder, options, message):
    with pytest.raises(BenchError, match=message):
        Deck(folder, "adc_dc", body(**options), "header.spice", record="adc_dc.txt").wait()


def test_agreement_fails_when_the_conversion_failed(folder):
    conversion = Deck(folder, "adc_dc", body(status=1), "header.spice", record="adc_dc.txt")
    with pytest.raises(BenchError):
        model_bench.agreement(folder, conversion, None, 0.8)
