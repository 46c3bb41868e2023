# ==============================================================================
# test_sine.py  sine record post, spectrum figures and record
# ==============================================================================

import numpy as np
import pytest

import test_adc_dc
from mahix import records, sine
from mahix.decimator import decimate, read_codes, write_codes
from mahix.model import Parameters

TICK = test_adc_dc.TICK
CYCLE = test_adc_dc.CYCLE


def tone(length=32, amplitude=0.4, hd2=0.0, hd3=0.0, bin=1):
    phase = 2 * np.pi * bin * np.arange(length) / length + 0.3
    return amplitude * (np.sin(phase) + hd2 * np.sin(2 * phase) + hd3 * np.sin(3 * phase))


# ------------------------------------------------------------------------------
# Spectrum figures
# ------------------------------------------------------------------------------

def test_harmonics_known_answer():
    result = sine.figures(tone(hd2=10 ** (-90 / 20), hd3=10 ** (-80 / 20)))
    assert result["hd3_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert result["hd2_dbc"] == pytest.approx(-90.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(1e-8 + 1e-9), abs=0.01)
    assert result["amplitude_v"] == pytest.approx(0.4, rel=1e-9)


def test_orders_are_not_swapped():
    result = sine.figures(tone(hd2=10 ** (-80 / 20), hd3=10 ** (-90 / 20)))
    assert result["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(-90.0, abs=0.01)


def test_sign_of_the_input_does_not_matter():
    assert sine.figures(-tone(hd3=1e-4))["hd3_dbc"] == pytest.approx(-80.0, abs=0.01)


def test_record_that_is_not_the_sine_fails():
    with pytest.raises(sine.SineError):
        sine.figures(tone(bin=5))


def test_short_or_garbled_record_fails():
    with pytest.raises(sine.SineError):
        sine.figures(tone(length=6))
    values = tone()
    values[4] = np.nan
    with pytest.raises(sine.SineError):
        sine.figures(values)


def test_ideal_model_converts_each_row():
    inputs = np.array([[0.3] * 32, [-0.2] * 32])
    values = sine.model_values(inputs, 32, Parameters())
    assert values == pytest.approx([0.3, -0.2], abs=0.3e-3)
    with pytest.raises(sine.SineError):
        sine.model_values(inputs, 128)


# ------------------------------------------------------------------------------
# Post of one run
# ------------------------------------------------------------------------------

def sine_record_waves(x_of_time):
    waves = test_adc_dc.bench_record(frames=(test_adc_dc.SECOND,))
    waves[sine.INPUT] = x_of_time(waves["time"])
    return waves


def test_post_keeps_frame_and_samples(tmp_path, monkeypatch, capsys):
    waves = sine_record_waves(lambda time: 1e4 * time)
    test_adc_dc.write_record(tmp_path / f"{sine.NAME}.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine.post(["--osr", "32"]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == [f"x_hat_mv = {decimate(test_adc_dc.SECOND) * 1e3:.5f}"]
    samples = sine.read_samples(tmp_path / f"{sine.NAME}_samples.txt", 32)
    # half a tick before each decision edge at tick 8.0, within the 5 ns grid
    first = 2.6 * TICK + 2 * CYCLE + CYCLE - TICK / 2
    assert samples[0] == pytest.approx(1e4 * first, abs=1e4 * 5e-9)
    assert np.diff(samples) == pytest.approx(1e4 * CYCLE, abs=1e4 * 5e-9)
    codes, _ = read_codes(tmp_path / f"{sine.NAME}_codes.txt")
    assert codes == test_adc_dc.SECOND


def test_post_without_input_column_fails(tmp_path, monkeypatch):
    test_adc_dc.write_record(tmp_path / f"{sine.NAME}.txt", test_adc_dc.bench_record(frames=(test_adc_dc.SECOND,)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine.post(["--osr", "32"]) == 1


def test_samples_file_faults(tmp_path):
    path = tmp_path / "samples.txt"
    with pytest.raises(sine.SineError):
        sine.read_samples(path, 4)
    path.write_text("1 0.1\n2 0.2\n3 garbled\n4 0.4\n")
    with pytest.raises(sine.SineError):
        sine.read_samples(path, 4)
    path.write_text("1 0.1\n3 0.2\n2 0.3\n4 0.4\n")
    with pytest.raises(sine.SineError):
        sine.read_samples(path, 4)


# ------------------------------------------------------------------------------
# Record over run folders
# ------------------------------------------------------------------------------

def ideal_record(tmp_path, osr=32, skip=None, misprint=None):
    """Run folders whose codes are the ideal loop's for each place's samples."""
    from mahix import model

    places = np.arange(sine.LENGTH)[:, None] * osr + np.arange(osr)[None, :]
    inputs = 0.4 * np.sin(2 * np.pi * places / (sine.LENGTH * osr) + 0.2)
    codes = model.simulate(Parameters(), inputs, noise=False)
    for place in range(sine.LENGTH):
        if place == skip:
            continue
        folder = tmp_path / "out" / "spec" / f"adc_sine{osr}" / f"tt_osr_{osr}_place_{place}"
        folder.mkdir(parents=True)
        frame = codes[place].tolist()
        write_codes(folder / f"{sine.NAME}_codes.txt", [3, 3] + frame, [0, 0, 1] + [0] * (osr - 1))
        value = decimate(frame) * 1e3 + (0.01 if place == misprint else 0.0)
        (folder / "post.log").write_text(f"x_hat_mv = {value:.5f}\n")
        lines = [f"{index * 1e-6:.9e} {x:.9e}" for index, x in enumerate(inputs[place])]
        (folder / f"{sine.NAME}_samples.txt").write_text("\n".join(lines) + "\n")
    return inputs


def test_record_matches_its_model(tmp_path):
    inputs = ideal_record(tmp_path)
    values, read_inputs = records.sine_conversions(tmp_path, 32)
    assert read_inputs == pytest.approx(inputs)
    measured, modelled, _ = records.sine_figures(values, read_inputs, 32)
    assert measured == pytest.approx(modelled)
    assert measured["amplitude_v"] == pytest.approx(0.4, rel=2e-3)


def test_record_with_a_missing_place_fails(tmp_path):
    ideal_record(tmp_path, skip=7)
    with pytest.raises(records.RecordsError, match="place 7"):
        records.sine_conversions(tmp_path, 32)


def test_record_with_a_misprinted_value_fails(tmp_path):
    ideal_record(tmp_path, misprint=3)
    with pytest.raises(records.RecordsError, match="place 3"):
        records.sine_conversions(tmp_path, 32)


# ------------------------------------------------------------------------------
# Records at a corner
# ------------------------------------------------------------------------------

def corner_document(path, record):
    path.write_text(f"Head\n\n.. begin generated {record} table\n.. end generated {record} table\n\nTail\n")


def test_record_at_a_corner_writes_its_own_table(tmp_path):
    ideal_record(tmp_path)
    (tmp_path / records.STAMP).write_text("0" * 64 + "\n2026-12-21\n")
    document = tmp_path / "records.rst"
    corner_document(document, "sine32_ff_cold")
    records.sine_record(tmp_path, document, 32, corner="ff_cold", source="commit abc1234")
    text = document.read_text()
    assert "ff_cold, 1.9 V, 0 C" in text and "from commit abc1234" in text
    assert text.startswith("Head") and text.rstrip().endswith("Tail")
    assert (tmp_path / "sine32_ff_cold.csv").is_file()
    with pytest.raises(records.RecordsError):
        records.sine_record(tmp_path, document, 32, corner="tt", source="commit abc1234")


def test_unknown_corner_fails():
    with pytest.raises(records.RecordsError, match="no corner"):
        records.corner_conditions("ss_hot")


def test_model_column_takes_ideal_levels_of_its_corner(tmp_path):
    path = tmp_path / "model_parameters.json"
    Parameters(corner="ff_cold", b3=-1e-3, dac_weights=[[0.145] + [0.855 / 6] * 6] * 2,
               sar_weights=[[4 / 7, 2 / 7, 1 / 7]] * 2, offsets=[4e-3, -2e-3]).save(path)
    nominal = records.nominal_parameters(path, "ff_cold")
    assert nominal.b3 == -1e-3
    assert nominal.dac_weights == [[1 / 7] * 7] and nominal.offsets == [0.0]
    with pytest.raises(records.RecordsError, match="corner ff_cold"):
        records.nominal_parameters(path, "tt")
    path.write_text("{garbled")
    with pytest.raises(records.RecordsError):
        records.nominal_parameters(path, "ff_cold")
