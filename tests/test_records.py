# ==============================================================================
# test_records.py  OSR 128 and offset and gain records
# ==============================================================================

import csv
import sys
import types
from pathlib import Path

import pytest

import test_adc_dc
from mahix import adc_dc, records
from mahix.decimator import decimate, read_codes, write_codes

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DOCUMENT = CASES / "records_document.rst"
GARBLED = CASES / "records_garbled_codes.txt"
STEP = 2 * 0.9 / 7


def level(code):
    return (2 * code - 7) / 7 * 0.9


def flat_frame_value(code, m):
    # a frame of one code decimates to its level plus the half-step term
    return level(code) + STEP / (m * (m + 1))


def run(tmp_path, bench, name, frames, error_pct=None, codes_name=None):
    """A run folder holding a code file of the frames and the post's figure."""
    folder = tmp_path / "out" / "spec" / bench / name
    folder.mkdir(parents=True)
    codes = [code for frame in frames for code in frame]
    marks = [mark for frame in frames for mark in [1] + [0] * (len(frame) - 1)]
    write_codes(folder / (codes_name or f"{bench}_codes.txt"), [3, 3] + codes, [0, 0] + marks)
    if error_pct is not None:
        (folder / "post.log").write_text(f"x_hat 1.0 mV against x 1.0 mV\ndc_error_pct = {error_pct:.5f}\n")
    return folder


def osr128_run(tmp_path, vin_fs, code):
    error = abs(flat_frame_value(code, 128) - vin_fs * 0.45) / 0.9 * 100
    return run(tmp_path, "adc_osr128", f"tt_vin_fs_{vin_fs:g}", [[code] * 128], error)


def mismatch_run(tmp_path, sample, first, second, vin_fs=0.8):
    error = abs(flat_frame_value(second, 32) - vin_fs * 0.45) / 0.9 * 100
    return run(tmp_path, "adc_dc", f"tt_vin_fs_{vin_fs:g}_sample_{sample}",
               [[first] * 32, [second] * 32], error)


# ------------------------------------------------------------------------------
# Post of the OSR 128 bench
# ------------------------------------------------------------------------------

def post(tmp_path, monkeypatch, argv, vin_fs=-1.0):
    test_adc_dc.write_record(tmp_path / "adc_other.txt", test_adc_dc.bench_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VIN_FS", repr(vin_fs))
    return adc_dc.main(["--name", "adc_other", *argv])


def test_post_reads_the_first_conversion(tmp_path, monkeypatch, capsys):
    assert post(tmp_path, monkeypatch, ["--conversion", "1"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = abs(decimate(test_adc_dc.FIRST) + 0.45) / 0.9 * 100
    assert float(figures["dc_error_pct"]) == pytest.approx(expected, abs=1e-5)
    # 35 uA from VDDA, 1 uA from VREFP, 0.5 uA into VREFN and 3 uA from VCM
    assert float(figures["power_uw"]) == pytest.approx(1.8 * 39.5, rel=1e-3)
    codes, _ = read_codes(tmp_path / "adc_other_codes.txt")
    assert codes == test_adc_dc.FIRST + test_adc_dc.SECOND


def test_post_at_osr_128_rejects_short_frames(tmp_path, monkeypatch):
    assert post(tmp_path, monkeypatch, ["--osr", "128", "--conversion", "1"]) == 1


def test_post_past_the_record_fails(tmp_path, monkeypatch):
    assert post(tmp_path, monkeypatch, ["--conversion", "3"]) == 1


# ------------------------------------------------------------------------------
# Line fit and statistics
# ------------------------------------------------------------------------------

def test_fit_line_known_answer():
    offset, gain_error = records.fit_line((-0.45, 0.36), (0.002 + 1.01 * -0.45, 0.002 + 1.01 * 0.36))
    assert offset == pytest.approx(0.002, abs=1e-12)
    assert gain_error == pytest.approx(1.0, abs=1e-9)


def test_fit_line_either_order():
    forward = records.fit_line((-0.45, 0.36), (-0.4481, 0.3577))
    backward = records.fit_line((0.36, -0.45), (0.3577, -0.4481))
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward[0] < 0 and forward[1] < 0


def test_fit_line_one_input_fails():
    with pytest.raises(records.RecordsError):
        records.fit_line((0.36, 0.36), (0.35, 0.37))


def test_fit_transfer_known_answer():
    inputs = [-0.405, -0.2025, 0.045, 0.2025, 0.36]
    bent = [0.0, 0.0, 0.0, 0.0, 1e-4]
    outputs = [0.001 + 1.002 * x + bend for x, bend in zip(inputs, bent)]
    offset, gain_error, residual = records.fit_transfer(inputs, outputs)
    straight = records.fit_transfer(inputs[:4], outputs[:4])
    assert straight == pytest.approx((0.001, 0.2, 0.0), abs=1e-9)
    assert residual > 0 and abs(residual) < 1e-4
    assert records.fit_transfer(inputs[::-1], outputs[::-1]) == pytest.approx((offset, gain_error, residual))


def test_fit_transfer_one_input_fails():
    with pytest.raises(records.RecordsError):
        records.fit_transfer([0.1, 0.1], [0.1, 0.2])


def test_summary_known_answer():
    result = records.summary([1.0, 2.0, 3.0, -6.0])
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx((50 / 3) ** 0.5)
    assert result["worst"] == -6.0


@pytest.mark.parametrize("values, worst", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                           ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_summary_worst_in_either_order(values, worst):
    assert records.summary(values)["worst"] == worst


def test_summary_of_one_sample_fails():
    with pytest.raises(records.RecordsError):
        records.summary([1.0])


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_osr128_point_known_answer(tmp_path):
    point = records.osr128_point(osr128_run(tmp_path, 0.8, 5))
    assert point["x"] == pytest.approx(0.36)
    assert point["x_hat"] == pytest.approx(level(5) + STEP / (128 * 129), abs=1e-12)
    assert point["error_pct"] == pytest.approx((point["x_hat"] - 0.36) / 0.9 * 100)
    assert point["error_pct"] > 0


def test_osr128_error_keeps_its_sign(tmp_path):
    point = records.osr128_point(osr128_run(tmp_path, -0.8, 2))
    assert point["error_pct"] == pytest.approx((flat_frame_value(2, 128) + 0.36) / 0.9 * 100)
    assert point["error_pct"] < 0


def test_osr128_other_frame_length_fails(tmp_path):
    folder = run(tmp_path, "adc_osr128", "tt_vin_fs_0.8", [[5] * 32, [5] * 32], 1.0)
    with pytest.raises(records.RecordsError, match="holds 32 codes"):
        records.osr128_point(folder)


def test_osr128_two_frames_fail(tmp_path):
    folder = run(tmp_path, "adc_osr128", "tt_vin_fs_0.8", [[5] * 128, [5] * 128], 1.0)
    with pytest.raises(records.RecordsError, match="expected 1"):
        records.osr128_point(folder)


def test_post_figure_must_agree(tmp_path):
    folder = osr128_run(tmp_path, 0.8, 5)
    (folder / "post.log").write_text("dc_error_pct = 0.01000\n")
    with pytest.raises(records.RecordsError, match="post printed"):
        records.osr128_point(folder)


def test_missing_post_figure_fails(tmp_path):
    folder = osr128_run(tmp_path, 0.8, 5)
    (folder / "post.log").write_text("error: conversion 1 is not complete in the record\n")
    with pytest.raises(records.RecordsError, match="no dc_error_pct"):
        records.osr128_point(folder)


def test_garbled_code_file_fails(tmp_path):
    folder = osr128_run(tmp_path, 0.8, 5)
    (folder / records.OSR128_CODES).write_text(GARBLED.read_text())
    with pytest.raises(records.RecordsError, match="expected"):
        records.osr128_point(folder)


def test_missing_inputs_are_written_as_not_run(tmp_path):
    osr128_run(tmp_path, 0.8, 5)
    points = records.osr128_points(tmp_path / "out")
    assert [point["failure"] for point in points] == ["not run"] * 4 + [None]


def test_mismatch_sample_known_answer(tmp_path):
    sample = records.mismatch_sample(mismatch_run(tmp_path, 1, 1, 5))
    first, second = flat_frame_value(1, 32), flat_frame_value(5, 32)
    gain = (second - first) / (0.36 + 0.45)
    assert sample["inputs"] == pytest.approx((-0.45, 0.36))
    assert sample["outputs"] == pytest.approx([first, second], abs=1e-12)
    assert sample["offset"] == pytest.approx(first + 0.45 * gain, abs=1e-12)
    assert sample["gain_error_pct"] == pytest.approx((gain - 1) * 100)


def test_mismatch_sample_needs_two_frames(tmp_path):
    folder = run(tmp_path, "adc_dc", "tt_vin_fs_0.8_sample_1", [[5] * 32], 1.0)
    with pytest.raises(records.RecordsError, match="expected 2"):
        records.mismatch_sample(folder)


def test_missing_and_extra_samples(tmp_path):
    mismatch_run(tmp_path, 1, 1, 5)
    mismatch_run(tmp_path, 3, 1, 5)
    samples = records.mismatch_samples(tmp_path / "out", 3)
    assert [sample["failure"] for sample in samples] == [None, "not run", None]
    with pytest.raises(records.RecordsError, match="beyond"):
        records.mismatch_samples(tmp_path / "out", 2)


def test_folder_without_condition_fails(tmp_path):
    with pytest.raises(records.RecordsError):
        records.condition(tmp_path / "tt_sample_1", "vin_fs")
    with pytest.raises(records.RecordsError):
        records.sample_number(tmp_path / "tt_vin_fs_0.8")


# ------------------------------------------------------------------------------
# Document and CSV
# ------------------------------------------------------------------------------

def fixed_provenance(monkeypatch):
    monkeypatch.setattr(records, "provenance", lambda folder: ("2026-01-01", "commit 0000000"))


def document(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text(DOCUMENT.read_text())
    return path


def test_osr128_table_and_csv(tmp_path, monkeypatch):
    fixed_provenance(monkeypatch)
    for vin_fs, code in zip(records.OSR128_INPUTS, (0, 2, 4, 5, 6)):
        osr128_run(tmp_path, vin_fs, code)
    path = document(tmp_path)
    records.osr128_record(tmp_path / "out", path, csv_path=tmp_path / "osr128.csv")
    text = path.read_text()
    assert text.startswith("Records\n") and text.rstrip().endswith("Text after the tables.")
    assert "old OSR 128 table" not in text and "old offset table" in text
    assert "commit 0000000" in text and "model column is empty" in text
    assert f"     - {flat_frame_value(6, 128) * 1e3:.4f}" in text
    assert "least-squares line through the 5 decimated values" in text
    with open(tmp_path / "osr128.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["vin_fs"]) for row in rows] == list(records.OSR128_INPUTS)
    assert float(rows[0]["x_hat_mv"]) == pytest.approx(flat_frame_value(0, 128) * 1e3, abs=1e-6)
    assert all(row["model_mv"] == "" and row["failure"] == "" for row in rows)


def test_osr128_miss_is_written_then_fails(tmp_path, monkeypatch):
    fixed_provenance(monkeypatch)
    osr128_run(tmp_path, 0.8, 5)
    path = document(tmp_path)
    with pytest.raises(records.RecordsError, match="-0.9"):
        records.osr128_record(tmp_path / "out", path, csv_path=tmp_path / "osr128.csv")
    assert path.read_text().count("failed: not run") == 4


def test_model_column_filled_from_parameters(tmp_path, monkeypatch):
    fixed_provenance(monkeypatch)
    model = types.ModuleType("mahix.model")
    model.load_parameters = lambda path: {"offset": 0.001, "file": str(path)}
    model.convert_dc = lambda x, osr, parameters: x + parameters["offset"] if osr == 128 else None
    monkeypatch.setitem(sys.modules, "mahix.model", model)
    monkeypatch.setattr("mahix.model", model, raising=False)
    osr128_run(tmp_path, 0.8, 5)
    path = document(tmp_path)
    with pytest.raises(records.RecordsError):
        records.osr128_record(tmp_path / "out", path, model="params.json", csv_path=tmp_path / "osr128.csv")
    text = path.read_text()
    assert "``params.json``" in text and "     - 361.0000" in text and "     - -404.0000" in text


def test_offset_gain_table_and_csv(tmp_path, monkeypatch):
    fixed_provenance(monkeypatch)
    mismatch_run(tmp_path, 1, 1, 5)
    mismatch_run(tmp_path, 2, 1, 6)
    path = document(tmp_path)
    samples = records.offset_gain_record(tmp_path / "out", path, 2, csv_path=tmp_path / "og.csv")
    text = path.read_text()
    assert "old offset table" not in text and "old OSR 128 table" in text
    assert "At -450 mV (mV)" in text and "At 360 mV (mV)" in text
    offsets = [sample["offset"] * 1e3 for sample in samples]
    assert f"     - {max(offsets, key=abs):.4f}" in text
    with open(tmp_path / "og.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["offset_mv"]) for row in rows] == pytest.approx(offsets, abs=1e-6)


def test_offset_gain_garbled_sample_is_written_then_fails(tmp_path, monkeypatch):
    fixed_provenance(monkeypatch)
    mismatch_run(tmp_path, 1, 1, 5)
    mismatch_run(tmp_path, 2, 1, 6)
    folder = mismatch_run(tmp_path, 3, 1, 4)
    (folder / records.MISMATCH_CODES).write_text(GARBLED.read_text())
    path = document(tmp_path)
    with pytest.raises(records.RecordsError, match="samples 3"):
        records.offset_gain_record(tmp_path / "out", path, 3, csv_path=tmp_path / "og.csv")
    text = path.read_text()
    assert "     - failed:" in text and "over the 2 samples" in text


def test_document_without_markers_fails(tmp_path):
    path = tmp_path / "plain.rst"
    path.write_text("Records\n=======\n")
    with pytest.raises(records.RecordsError, match="markers"):
        records.write_document(path, "osr128", "block")


# ------------------------------------------------------------------------------
# Configurations and stamps
# ------------------------------------------------------------------------------

def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_records_configuration_in_step():
    records.check(ROOT / "signoff" / "mahix.toml", ROOT / "benches" / "mahix_records.toml")


@pytest.mark.parametrize("old, new, key", [
    ('options = "num_threads=1"', 'options = "num_threads=1 reltol=1e-4"', r"\[spice\]"),
    ('parasitics = "c"', 'parasitics = "rc"', r"\[cell\]"),
    ('post    = "python3 -m mahix.adc_dc"\n', 'post    = "python3 -m mahix.adc_dc --osr 32"\n', "bench adc_dc"),
])
def test_records_configuration_out_of_step(tmp_path, old, new, key):
    config = edited(tmp_path, ROOT / "benches" / "mahix_records.toml", old, new)
    with pytest.raises(records.RecordsError, match=key):
        records.check(ROOT / "signoff" / "mahix.toml", config)


def test_stamp_catches_a_changed_input(tmp_path):
    for name in records.READ_BY_RUNS:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(name)
    records.stamp(tmp_path / "run", tmp_path)
    (tmp_path / "mahix" / "decimator.py").write_text("changed")
    with pytest.raises(records.RecordsError, match="changed"):
        records.provenance(tmp_path / "run", tmp_path)


def test_given_source_skips_the_digest_but_keeps_the_date(tmp_path):
    osr128_run(tmp_path, 0.8, 5)
    (tmp_path / "out" / records.STAMP).write_text("0" * 64 + "\n2026-01-02\n")
    path = document(tmp_path)
    with pytest.raises(records.RecordsError, match="no figure"):
        records.osr128_record(tmp_path / "out", path, csv_path=tmp_path / "osr128.csv",
                              source="commit 1234567 as described")
    assert "on 2026-01-02" in path.read_text() and "from commit 1234567 as described" in path.read_text()
    (tmp_path / "out" / records.STAMP).unlink()
    with pytest.raises(records.RecordsError, match="no date"):
        records.osr128_record(tmp_path / "out", path, source="commit 1234567")


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(records.RecordsError, match="missing"):
        records.provenance(tmp_path, tmp_path)
