# ==============================================================================
# test_layout.py  quantizer core layout script
# ==============================================================================

import importlib.util
from collections import Counter
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "mahix_quantizer.py"


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("mahix_quantizer_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def written(script, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "core.gds"
    script.build(str(path))
    return gdstk.read_gds(str(path))


# ------------------------------------------------------------------------------
# Written file
# ------------------------------------------------------------------------------

def test_top_cell(written):
    assert [cell.name for cell in written.top_level()] == ["mahix_quantizer"]


def test_units_and_dummies(written):
    top = written.top_level()[0]
    capm = [p for p in top.polygons if (p.layer, p.datatype) == (89, 44)]
    assert len(capm) == 36
    sides = set()
    for polygon in capm:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        sides.add((round(x1 - x0, 3), round(y1 - y0, 3)))
    assert sides == {(5.0, 5.0)}


def test_labels(written, script):
    top = written.top_level()[0]
    texts = Counter(label.text for label in top.labels)
    for name in script.PORTS + ["topp", "topn", "cdbp", "cdbn"]:
        assert texts[name] == 1, name
    assert all((label.layer, label.texttype) == (69, 5) for label in top.labels)


def test_bad_path_fails(script, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(OSError):
        script.build(str(blocker / "core.gds"))


# ------------------------------------------------------------------------------
# Unit map
# ------------------------------------------------------------------------------

def test_unit_counts(script):
    counts = Counter(script.UNITS.values())
    assert counts == {"bp2": 4, "bp1": 2, "bp0": 1, "cdbp": 1,
                      "bn2": 4, "bn1": 2, "bn0": 1, "cdbn": 1}


def test_sides_mirrored_and_interleaved(script):
    p_side = ["bp2", "bp1", "bp0", "cdbp"]
    n_side = ["bn2", "bn1", "bn0", "cdbn"]
    mirror = dict(zip(p_side + n_side, n_side + p_side))
    for (row, column), net in script.UNITS.items():
        assert script.UNITS[(row, 3 - column)] == mirror[net]
        assert ((row + column) % 2 == 0) == (net in p_side)


def test_multi_unit_bits_centred(script):
    for net in ("bp2", "bp1", "bn2", "bn1"):
        places = [place for place, name in script.UNITS.items() if name == net]
        assert sum(r for r, _ in places) / len(places) == 1.5, net
        assert sum(c for _, c in places) / len(places) == 1.5, net
