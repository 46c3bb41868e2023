# ==============================================================================
# test_seq_bench.py  sequencer testbench runs and figure parsing
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from mahix.seq_bench import ROOT, SOURCES, BenchError, figures, run, simulate

CASES = Path(__file__).parent / "cases"
FAULT = ROOT / "tests" / "faults" / "seq_bit1_kept_on_high.patch"


def test_figures_read_both_counts():
    text = "9 conversions\nfailures = 12\nunknown_outputs = 0\n"
    assert figures(text) == {"failures": 12, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n",
    "",
])
def test_figures_missing_twice_or_garbled_fail(text):
    with pytest.raises(BenchError):
        figures(text)


def test_bench_passes_on_the_sequencer(tmp_path):
    _, values = run(tmp_path)
    assert values == {"failures": 0, "unknown_outputs": 0}


def test_bench_counts_failures_on_the_planted_fault(tmp_path):
    copy = tmp_path / "copy"
    for source in SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, copy / source)
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy, check=True)
    _, values = run(tmp_path / "work", root=copy)
    assert values["failures"] > 0


@pytest.mark.parametrize("name", ["seq_code_range.txt", "seq_code_letter.txt", "seq_two_codes.txt",
                                  "seq_short.txt", "seq_osr.txt", "seq_header.txt", "seq_empty.txt"])
def test_testbench_rejects_garbled_vectors(tmp_path, name):
    # The testbench's own reader, without the Python check in front of it
    with pytest.raises(BenchError):
        simulate(tmp_path, CASES / name)


def test_testbench_rejects_missing_vectors(tmp_path):
    with pytest.raises(BenchError):
        simulate(tmp_path, tmp_path / "absent.txt")
