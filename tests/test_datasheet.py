# ==============================================================================
# test_datasheet.py  datasheet table, logs and model figures
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mahix import datasheet
from mahix.model import FULL_SCALE, Parameters, convert_dc

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"
TABLE = CASES / "datasheet_table.md"
DOCUMENT = CASES / "datasheet_document.rst"


def rows():
    return datasheet.config_rows(CONFIG, ROOT)[0]


def lines(values=VALUES, table=TABLE, view="extracted"):
    return datasheet.characteristics(datasheet.read_values(values), datasheet.read_table(table),
                                     rows(), view)


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Characteristics table
# ------------------------------------------------------------------------------

def test_known_rows():
    by_name = {line["name"]: line for line in lines()}
    assert list(by_name) == ["dc_error_corners", "pm_int_dm", "residue_error", "sndr_osr128",
                             "adder_settling"]
    assert by_name["dc_error_corners"] == {
        "name": "dc_error_corners", "about": "DC error, OSR 32, two points, every corner",
        "limit": "at most 0.4 %", "figure": "0.0595 %", "where": "ss_cold vin_fs=-0.9",
        "source": "extracted core", "status": "met", "origin": "specification"}
    assert by_name["pm_int_dm"]["figure"] == "80.61 deg"
    assert by_name["pm_int_dm"]["limit"] == "at least 55 deg"
    assert by_name["pm_int_dm"]["source"] == "schematic"
    assert by_name["residue_error"]["where"] == "ss_cold sample 1"
    assert by_name["residue_error"]["source"] == "extracted"
    assert by_name["sndr_osr128"]["status"] == "not in the run"
    assert by_name["sndr_osr128"]["limit"] == "at least 62 dB"
    assert by_name["sndr_osr128"]["source"] == "model"
    assert by_name["adder_settling"]["status"] == "not measured"
    assert by_name["adder_settling"]["source"] == "extracted core as load"
    assert by_name["adder_settling"]["origin"] == "project"


def test_project_file_included_first(tmp_path):
    config = edited(tmp_path, CONFIG, 'include = "tests/cases/datasheet_limits.toml"',
                    'include = ["tests/cases/datasheet_long.limits.toml", '
                    '"tests/cases/datasheet_limits.toml"]')
    found = datasheet.config_rows(config, ROOT)[0]
    names = [row["name"] for row in found]
    assert names == [row["name"] for row in rows()][:-1] + ["model_codes_agree", "adder_settling"]
    origins = {row["name"]: row["origin"] for row in found}
    assert origins["model_codes_agree"] == "project"
    assert origins["dc_error_corners"] == "specification"


def test_schematic_core():
    by_name = {line["name"]: line for line in lines(view="schematic")}
    assert by_name["dc_error_corners"]["source"] == "schematic"
    assert by_name["adder_settling"]["source"] == "schematic"
    assert by_name["sndr_osr128"]["source"] == "model"


def test_missing_values():
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(CASES / "datasheet_absent.csv")


def test_garbled_value():
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


@pytest.mark.parametrize("old, new, message", [
    ("pm_int_dm,tt,86.58,deg,schematic", "pm_int_dm,tt,86.58,deg", "fields"),
    ("pm_int_dm,tt,86.58,deg,schematic", "pm_int_dm,tt,86.58,deg,drawn", "garbled"),
    ("pm_int_dm,tt,86.58,deg,schematic", "pm_int_dm,tt,nan,deg,schematic", "garbled"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "columns"),
])
def test_garbled_values(tmp_path, old, new, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(edited(tmp_path, VALUES, old, new))


def test_worst_not_in_values(tmp_path):
    table = edited(tmp_path, TABLE, "| 0.0595 | % | ss_cold vin_fs=-0.9 |", "| 0.0595 | % | tt vin_fs=0.8 |")
    with pytest.raises(datasheet.DatasheetError, match="dc_error_corners"):
        lines(table=table)
    table = edited(tmp_path, TABLE, "| 80.61 | deg |", "| 86.58 | deg |")
    with pytest.raises(datasheet.DatasheetError, match="pm_int_dm"):
        lines(table=table)


def test_values_without_table_row(tmp_path):
    values = edited(tmp_path, VALUES, "row,where,value,unit,netlist\n",
                    "row,where,value,unit,netlist\nsndr_osr128,tt,70.1,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="sndr_osr128"):
        lines(values=values)
    values = edited(tmp_path, VALUES, "row,where,value,unit,netlist\n",
                    "row,where,value,unit,netlist\npower,tt,63.7,uW,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="power"):
        lines(values=values)


def test_table_row_unknown(tmp_path):
    table = edited(tmp_path, TABLE, "Phase margin, integrator OTA differential loop",
                   "Phase margin, integrator OTA common-mode loop")
    with pytest.raises(datasheet.DatasheetError, match="not in the configuration"):
        lines(table=table)


def test_table_cells_garbled(tmp_path):
    table = edited(tmp_path, TABLE, "| 80.61 | deg | ss_cold |", "| 80.61 | deg ss_cold |")
    with pytest.raises(datasheet.DatasheetError, match="cells"):
        lines(table=table)


def test_unknown_bench(tmp_path):
    config = edited(tmp_path, CONFIG, '"ota_add_loop.settle_error_pct"', '"other.settle_error_pct"')
    table_rows = datasheet.config_rows(config, ROOT)[0]
    with pytest.raises(datasheet.DatasheetError, match="other"):
        datasheet.characteristics(datasheet.read_values(VALUES), datasheet.read_table(TABLE),
                                  table_rows, "extracted")


def test_core_view(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no netlist"):
        datasheet.core_view(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "mahix_quantizer.schematic.spice").write_text("")
    assert datasheet.core_view(tmp_path) == "schematic"
    (tmp_path / "netlists" / "mahix_quantizer.spice").write_text("")
    assert datasheet.core_view(tmp_path) == "extracted"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_block_replaced_and_rest_kept(tmp_path):
    path = tmp_path / "datasheet.rst"
    shutil.copy(DOCUMENT, path)
    block = datasheet.render(lines(), "build/signoff/mahix", "2026-01-01", "commit 0000000")
    datasheet.write_document(path, block)
    text = path.read_text()
    original = DOCUMENT.read_text()
    head, tail = original.split(datasheet.BEGIN)[0], original.split(datasheet.END)[1]
    assert text.startswith(head) and text.endswith(tail)
    assert "An old table" not in text
    assert "   * - ``pm_int_dm``" in text
    assert "The row adder_settling is the project's own" in text
    assert "no figures for sndr_osr128." in text
    datasheet.write_document(path, block)
    assert path.read_text() == text


def test_document_created(tmp_path):
    path = tmp_path / "datasheet.rst"
    datasheet.write_document(path, f"{datasheet.BEGIN}\nrows\n{datasheet.END}")
    text = path.read_text()
    assert text.startswith("===============\nMAHIX datasheet\n===============\n")
    assert text.endswith(f"{datasheet.BEGIN}\nrows\n{datasheet.END}\n")


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n",
                                  f"{datasheet.BEGIN}\n{datasheet.END}\n{datasheet.BEGIN}\n"])
def test_markers_wrong(tmp_path, text):
    path = tmp_path / "datasheet.rst"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.write_document(path, f"{datasheet.BEGIN}\n{datasheet.END}")
    assert path.read_text() == text


def test_plot_sentences():
    everything = ["datasheet_spectrum.png", "datasheet_sndr.png", "datasheet_dc_error.png",
                  "datasheet_residue.png", "datasheet_loops.png"]
    text = " ".join(datasheet.plot_sentences(everything, [], "p.json", "build/records"))
    assert "``datasheet_dc_error.png`` use the parameters in ``p.json``" in text
    assert "OSR 128 records in ``build/records``" in text
    assert "not made" not in text
    text = " ".join(datasheet.plot_sentences(everything[:2] + everything[3:], ["DC error"], "p.json", None))
    assert "records" not in text
    assert "The DC error plot was not made" in text


def test_table_step(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "mahix_quantizer.spice").write_text("")
    shutil.copy(VALUES, run / "spec" / "values.csv")
    shutil.copy(TABLE, run / "spec" / "table.md")
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(DOCUMENT, doc / "datasheet.rst")
    datasheet.table_step(run, CONFIG, ROOT, doc)
    text = (doc / "datasheet.rst").read_text()
    assert "     - 5.5713 mV\n     - ss_cold sample 1\n     - extracted\n     - met\n" in text
    # the sentence is wrapped, so join its lines before looking for the commit
    words = " ".join(text.split())
    assert "from commit " in words or "over commit " in words


def test_table_step_without_values(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(TABLE, run / "spec" / "table.md")
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.table_step(run, CONFIG, ROOT, tmp_path)


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def test_dc_point():
    x, error = datasheet.dc_point(CASES / "datasheet_adc_dc_post.txt")
    assert x == pytest.approx(0.045)
    assert error == pytest.approx((43.5877 - 45.0) / 900 * 100, abs=1e-9)


def test_dc_point_garbled(tmp_path):
    source = CASES / "datasheet_adc_dc_post.txt"
    with pytest.raises(datasheet.DatasheetError, match="expected one"):
        datasheet.dc_point(edited(tmp_path, source, "x_hat 43.5877 mV", "x_hat 43.5877 V"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.dc_point(edited(tmp_path, source, "x_hat 43.5877 mV", "x_hat 43.58.77 mV"))
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.dc_point(tmp_path / "post.log")


def test_residue_log():
    cycles, worst = datasheet.residue_errors(CASES / "datasheet_residue_post.txt")
    assert len(cycles) == 15
    assert cycles[0] == pytest.approx(2.234) and cycles[-1] == pytest.approx(-0.178)
    assert worst == pytest.approx(2.4479)


def test_residue_log_wrong_worst():
    with pytest.raises(datasheet.DatasheetError, match="largest cycle error"):
        datasheet.residue_errors(CASES / "datasheet_residue_wrong.txt")


def test_residue_log_without_figure(tmp_path):
    path = edited(tmp_path, CASES / "datasheet_residue_post.txt", "residue_error_mv = 2.4479\n", "")
    with pytest.raises(datasheet.DatasheetError, match="residue_error_mv"):
        datasheet.residue_errors(path)


@pytest.mark.parametrize("name, expected", [
    ("tt", ("tt", None)), ("ss_cold_vin_fs_-0.9", ("ss_cold", None)),
    ("ss_hot_sample_13", ("ss_hot", 13)), ("tt_vin_fs_0.8_sample_2", ("tt", 2)),
])
def test_split_folder(name, expected):
    assert datasheet.split_folder(name, ["tt", "ss_cold", "ss_hot", "ff_cold"]) == expected


def test_split_folder_unknown_corner():
    with pytest.raises(datasheet.DatasheetError, match="no known corner"):
        datasheet.split_folder("ff_hot_sample_1", ["tt", "ss_cold", "ss_hot", "ff_cold"])


def test_worst_corner_both_orders():
    assert datasheet.worst_corner({"tt": ("ph1", 80.0), "ss_cold": ("ph2", 60.0)}) == "ss_cold"
    assert datasheet.worst_corner({"tt": ("ph1", 60.0), "ss_cold": ("ph2", 80.0)}) == "tt"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_corner({})


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def test_spectrum_level_and_frequency():
    period = 1e-4
    bins = 61
    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    values = amplitude * np.sin(2 * np.pi * bins * np.arange(1024) / 1024) + 0.01
    freq, level = datasheet.output_spectrum(values, period)
    assert freq[bins - 1] == pytest.approx(bins / (1024 * period))
    assert level[bins - 1] == pytest.approx(-6.0, abs=0.01)
    assert np.argmax(level) == bins - 1


def test_median_draw_both_orders():
    assert datasheet.median_draw([70.0, 60.0, 65.0]) == 2
    assert datasheet.median_draw([65.0, 60.0, 70.0]) == 0
    assert datasheet.median_draw([62.0, 61.0, 64.0, 63.0]) == 0


def test_model_dc_error_matches_convert_dc():
    parameters = Parameters()
    inputs = np.array([-0.3, 0.0123, 0.4])
    errors = datasheet.model_dc_error(parameters, 32, inputs)
    expected = [(convert_dc(x, 32, parameters) - x) / 0.9 * 100 for x in inputs]
    assert errors == pytest.approx(expected, abs=1e-12)


def test_model_dc_error_ideal_bound():
    bound = (2 * 0.9 / 7) / (32 * 33) / 0.9 * 100
    errors = datasheet.model_dc_error(Parameters(), 32, np.linspace(-0.45, 0.45, 2001))
    assert 0.9 * bound < np.max(np.abs(errors)) <= bound * 1.001


def test_table_row_with_a_bar_in_its_description(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| Error, \\|1 - h\\| of the fit | at most 0.5 | 2.054 | % | ff_cold | 0.7 | 2.054 | open |\n")
    row = datasheet.read_table(path)[0]
    assert row["Row"] == "Error, |1 - h| of the fit"
    assert row["Worst"] == "2.054"


def test_provenance_ignores_only_its_own_outputs(tmp_path):
    # the first line of git's short status starts with a space when only the work tree changed
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    git("config", "user.email", "test@example.com")
    git("config", "user.name", "test")
    (tmp_path / "doc").mkdir()
    for name in ("doc/datasheet.rst", "doc/datasheet_loops.png", "analog.sp"):
        (tmp_path / name).write_text("one\n")
    git("add", ".")
    git("commit", "-qm", "start")
    for name in ("doc/datasheet.rst", "doc/datasheet_loops.png"):
        (tmp_path / name).write_text("two\n")
    assert datasheet.provenance(tmp_path).startswith("commit ")
    (tmp_path / "analog.sp").write_text("two\n")
    assert "uncommitted" in datasheet.provenance(tmp_path)
