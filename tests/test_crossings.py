# ==============================================================================
# test_crossings.py  crossing configuration check and table
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from mahix import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
MAIN = CASES / "main.toml"
CONFIG = CASES / "crossings.toml"
RUN = CASES / "run"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def rendered(run=RUN, config=CONFIG):
    corners, limits, results = crossings.collect(crossings.load_config(config), run)
    return crossings.render(config, run, corners, limits, results, "commit 0000000"), corners, results


def columns(block, name):
    lines = block.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 4]]


# ------------------------------------------------------------------------------
# Configurations in step
# ------------------------------------------------------------------------------

def test_shared_entries_in_step():
    crossings.check(MAIN, CONFIG, CASES)


def test_layout_key_on_one_side_only(tmp_path):
    main = edited(tmp_path, MAIN, 'name      = "mahix_quantizer"\n',
                  'name      = "mahix_quantizer"\nlayout    = "build/quantizer/mahix_quantizer.gds"\n')
    with pytest.raises(crossings.CrossingsError, match=r"\[cell\]"):
        crossings.check(main, CONFIG, CASES)
    config = edited(tmp_path / "crossings", CONFIG, 'name      = "mahix_quantizer"\n',
                    'name      = "mahix_quantizer"\nlayout    = "build/quantizer/mahix_quantizer.gds"\n')
    with pytest.raises(crossings.CrossingsError, match=r"\[cell\]"):
        crossings.check(MAIN, config, CASES)


def test_other_bench_deck(tmp_path):
    config = edited(tmp_path, CONFIG, "benches/quantizer_residue.sp", "benches/other.sp")
    with pytest.raises(crossings.CrossingsError, match=r"\[bench\]"):
        crossings.check(MAIN, config, CASES)


def test_eased_limit(tmp_path):
    config = edited(tmp_path, CONFIG, "max    = 6\n", "max    = 7\n")
    with pytest.raises(crossings.CrossingsError, match="residue_error"):
        crossings.check(MAIN, config, CASES)


def test_row_unknown_to_main(tmp_path):
    config = edited(tmp_path, CONFIG, 'name   = "residue_error"', 'name   = "residue_error_hot"')
    with pytest.raises(crossings.CrossingsError, match="residue_error_hot"):
        crossings.check(MAIN, config, CASES)


def test_garbled_configuration(tmp_path):
    config = edited(tmp_path, CONFIG, "[spice]", "[spice")
    with pytest.raises(crossings.CrossingsError):
        crossings.check(MAIN, config, CASES)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_each_figure_under_its_crossing():
    block, corners, results = rendered()
    assert corners == ["ff_hot_lowv", "ss_hot_lowpass"]
    assert columns(block, "residue_error") == [
        "at most 6 mV", "7.25 mV (missed on the schematic)", "2.03 mV (met on the schematic)"]
    assert columns(block, "dc_error_corners") == [
        "at most 0.4 %",
        "0.0121 % at vin_fs=-0.9, 0.0379 % at vin_fs=0.8 (met on the schematic)",
        "0.0456 % at vin_fs=-0.9, 0.0222 % at vin_fs=0.8 (met on the schematic)"]
    assert crossings.complete(corners, results)


def test_crossing_not_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN / "ff_hot_lowv", run / "ff_hot_lowv")
    block, corners, results = rendered(run)
    assert columns(block, "residue_error")[2] == "not run"
    assert not crossings.complete(corners, results)


def test_garbled_values(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "ss_hot_lowpass" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.03", "nan?"))
    with pytest.raises(crossings.CrossingsError, match="no number"):
        rendered(run)


def test_missing_status_column(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    table = run / "ff_hot_lowv" / "spec" / "table.md"
    table.write_text(table.read_text().replace("Status", "Verdict"))
    with pytest.raises(crossings.CrossingsError, match="Status"):
        rendered(run)


def test_block_replaced_between_markers(tmp_path):
    text = (CASES / "document.rst").read_text()
    updated = crossings.replace_block(text, f"{crossings.BEGIN}\nnew table\n{crossings.END}")
    assert "old table" not in updated and "new table" in updated
    assert updated.startswith("Crossings") and updated.rstrip().endswith("Text after the table.")
    with pytest.raises(crossings.CrossingsError, match="markers"):
        crossings.replace_block("no markers here", "block")


# ------------------------------------------------------------------------------
# Sources of a run
# ------------------------------------------------------------------------------

def repository(tmp_path):
    root = tmp_path / "project"
    (root / "analog").mkdir(parents=True)
    (root / "analog" / "mahix_bias.sp").write_text("* bias\n")
    for command in (["init", "-q"], ["add", "."],
                    ["-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-q", "-m", "bias"]):
        crossings.git(root, *command)
    return root


def test_sources_unchanged_since_stamp(tmp_path):
    root = repository(tmp_path)
    run = tmp_path / "run"
    crossings.stamp(run, root)
    assert crossings.provenance(run, root).startswith("commit ")
    (root / "analog" / "mahix_bias.sp").write_text("* bias, resized\n")
    crossings.stamp(run, root)
    assert crossings.provenance(run, root).startswith("the working tree of ")


def test_sources_edited_during_run(tmp_path):
    root = repository(tmp_path)
    run = tmp_path / "run"
    crossings.stamp(run, root)
    (root / "analog" / "mahix_new.sp").write_text("* new cell\n")
    with pytest.raises(crossings.CrossingsError, match="changed"):
        crossings.provenance(run, root)


def test_run_without_stamp(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="missing"):
        crossings.provenance(tmp_path / "run", repository(tmp_path))
