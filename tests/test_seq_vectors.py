# ==============================================================================
# test_seq_vectors.py  model vectors for the sequencer testbench
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from mahix.decimator import bound, decimate
from mahix.seq_vectors import (Conversion, VectorFileError, dc, decisions, read_vectors,
                               scenario, write_vectors)

CASES = Path(__file__).parent / "cases"
GARBLED = ["seq_code_range.txt", "seq_code_letter.txt", "seq_two_codes.txt", "seq_short.txt",
           "seq_osr.txt", "seq_header.txt", "seq_empty.txt"]


def test_known_codes_for_dc_input(tmp_path):
    # By hand at 0.2 V: u = 0.2, 0.343 and 0.557 V in the first three cycles.
    path = tmp_path / "vectors.txt"
    write_vectors(path, [Conversion("dc", 32, dc(0.2, 32))])
    [(m, reset_cycle, reset_half, codes)] = read_vectors(path)
    assert (m, reset_cycle, reset_half) == (32, -1, 0)
    assert codes[:3] == [4, 4, 5]
    assert abs(decimate(codes) - 0.2) <= bound(32)


def test_negative_input_gives_mirrored_first_code(tmp_path):
    path = tmp_path / "vectors.txt"
    write_vectors(path, [Conversion("dc", 32, dc(-0.2, 32))])
    codes = read_vectors(path)[0][3]
    assert codes[0] == 2
    assert abs(decimate(codes) + 0.2) <= bound(32)


def test_scenario_round_trip(tmp_path):
    path = tmp_path / "vectors.txt"
    conversions = scenario()
    write_vectors(path, conversions)
    read = read_vectors(path)
    assert len(read) == len(conversions)
    for conversion, (m, reset_cycle, reset_half, codes) in zip(conversions, read):
        assert (m, reset_cycle, reset_half) == (conversion.m, conversion.reset_cycle,
                                                 conversion.reset_half)
        assert len(codes) == m
        if np.ptp(conversion.x) == 0:
            assert abs(decimate(codes) - conversion.x[0]) <= bound(m) * (1 + 1e-9)


def test_scenario_covers_codes_osrs_and_resets():
    conversions = scenario()
    codes = set()
    for conversion in conversions:
        codes.update(decisions(conversion))
    assert codes == set(range(8))
    assert {conversion.m for conversion in conversions} == {32, 128}
    assert any(conversion.reset_cycle > 2 for conversion in conversions)
    changes = [a.m != b.m for a, b in zip(conversions, conversions[1:])]
    assert any(changes)
    assert conversions[-1].reset_cycle == -1


def test_missing_file_fails(tmp_path):
    with pytest.raises(VectorFileError):
        read_vectors(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(name):
    with pytest.raises(VectorFileError):
        read_vectors(CASES / name)
