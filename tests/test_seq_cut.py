# ==============================================================================
# test_seq_cut.py  cut input of the DC bench's sequencer wrapper
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/mahix_seq.sv", "tb/mahix_seq_cosim.sv", "tb/mahix_seq_cut_cosim.sv",
           "tests/cases/seq_cut_tb.sv"]
RESET, FIRST, COUNTED = 1, 2, 3


@pytest.fixture(scope="module")
def cycles(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path_factory.mktemp("seq_cut") / "seq_cut_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "seq_cut_tb", "-o", str(image)]
                   + [str(ROOT / source) for source in SOURCES], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("cycle ")]
    return [(int(kind), int(count), int(code), int(mark), int(window))
            for kind, count, code, mark, window in rows]


def test_cut_ends_the_first_conversion(cycles):
    kinds = [row[0] for row in cycles]
    first = kinds.index(FIRST)
    # D[1] and three more decisions, then the sequencer's own two reset cycles
    assert kinds[first:first + 8] == [FIRST, COUNTED, COUNTED, COUNTED, RESET, RESET, FIRST, COUNTED]


def test_last_code_is_held_through_reset(cycles):
    kinds = [row[0] for row in cycles]
    start = kinds.index(RESET, kinds.index(FIRST))
    # the code loaded as the cut cycle ends stays until D[1] of the next conversion
    last = cycles[start][2]
    assert [row[2] for row in cycles[start:start + 3]] == [last] * 3
    assert [row[0] for row in cycles[start:start + 3]] == [RESET, RESET, FIRST]


def test_second_conversion_is_whole(cycles):
    # a cut that rises outside a counted cycle changes nothing
    kinds = [row[0] for row in cycles]
    second = kinds.index(FIRST, kinds.index(RESET, kinds.index(FIRST)))
    assert kinds[second + 1:second + 32] == [COUNTED] * 31
    assert kinds[second + 32:second + 35] == [RESET, RESET, FIRST]
    assert [row[3] for row in cycles[second + 1:second + 33]] == [1] + [0] * 31
