# ==============================================================================
# test_model.py  behavioural model against known answers
# ==============================================================================

import json

import numpy as np
import pytest

from mahix.decimator import bound
from mahix.model import (FULL_SCALE, ParameterError, Parameters, convert_dc, dac_levels,
                         decimate_rows, load_parameters, sampling_noise, simulate, sine_inputs,
                         sndr_db)

IDEAL_LEVELS = dac_levels([[1 / 7] * 7], 0.9)[0]


def one_unit_large(error):
    sizes = np.ones(7)
    sizes[3] += error
    return (sizes / sizes.sum()).tolist()


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("osr", [32, 128])
@pytest.mark.parametrize("x", [-0.44, -0.2, 0.0, 0.0371, 0.3, 0.449])
def test_ideal_error_within_incremental_bound(osr, x):
    assert abs(convert_dc(x, osr, Parameters()) - x) <= bound(osr) * (1 + 1e-9)


# ------------------------------------------------------------------------------
# Feedback DAC mismatch
# ------------------------------------------------------------------------------

def feedback_error(codes, error):
    """Decimated effect of the DAC level errors of the codes: each level error
    is an input error of the cycle after its decision, weighted 2 (M - n) / (M (M + 1))."""
    m = codes.shape[-1]
    weight = 2 * (m - np.arange(1, m + 1)) / (m * (m + 1))
    return -np.sum(weight * error[codes], axis=-1)


def test_large_unit_moves_dc_value_by_its_weighted_level_errors():
    weights = one_unit_large(0.01)
    error = dac_levels([weights], 0.9)[0] - IDEAL_LEVELS
    parameters = Parameters(dac_weights=[weights])
    for x in (-0.35, -0.1, 0.05, 0.2, 0.41):
        codes = simulate(parameters, np.full((1, 128), x), noise=False)[0]
        moved = convert_dc(x, 128, parameters) - x
        assert moved == pytest.approx(feedback_error(codes, error), abs=2 * bound(128))
        assert abs(moved) > 10 * bound(128)


def third_harmonic_db(values, signal_bin):
    spectrum = np.abs(np.fft.rfft(values))
    return 20 * np.log10(spectrum[3 * signal_bin] / spectrum[signal_bin])


def test_large_unit_gives_predicted_third_harmonic():
    weights = one_unit_large(0.01)
    error = dac_levels([weights], 0.9)[0] - IDEAL_LEVELS
    x, _ = sine_inputs(128, 0.4)
    codes = simulate(Parameters(), x, noise=False)
    ideal = decimate_rows(codes)
    mismatched = decimate_rows(simulate(Parameters(dac_weights=[weights]), x, noise=False))
    predicted = ideal + feedback_error(codes, error)
    assert third_harmonic_db(mismatched, 61) == pytest.approx(third_harmonic_db(predicted, 61), abs=1.0)
    assert third_harmonic_db(mismatched, 61) > third_harmonic_db(ideal, 61) + 10


# ------------------------------------------------------------------------------
# Input compression
# ------------------------------------------------------------------------------

def test_input_compression_gives_predicted_third_harmonic():
    # a per-cycle term b3 x^3 reaches the output as (b3 / b) x^3, so a sine of
    # amplitude A carries a third harmonic of (b3 / b) A^3 / 4
    x, _ = sine_inputs(128, 0.4)
    ideal = decimate_rows(simulate(Parameters(), x, noise=False))
    compressed = decimate_rows(simulate(Parameters(b3=-2e-3), x, noise=False))
    predicted = 20 * np.log10(2e-3 / (7 / 8) * 0.4 ** 2 / 4)
    assert third_harmonic_db(compressed, 61) == pytest.approx(predicted, abs=1.0)
    assert third_harmonic_db(compressed, 61) > third_harmonic_db(ideal, 61) + 20


@pytest.mark.parametrize("b3", [-2e-3, 2e-3])
def test_input_compression_moves_dc_value_with_its_sign(b3):
    moved = convert_dc(0.44, 128, Parameters(b3=b3)) - convert_dc(0.44, 128, Parameters())
    assert moved == pytest.approx(b3 / (7 / 8) * 0.44 ** 3, abs=2 * bound(128))
    assert moved * b3 > 0 and abs(moved) > 5 * bound(128)


@pytest.mark.parametrize("b5", [-1e-2, 1e-2])
def test_fifth_order_term_moves_dc_value_with_its_sign(b5):
    moved = convert_dc(0.44, 128, Parameters(b5=b5)) - convert_dc(0.44, 128, Parameters())
    assert moved == pytest.approx(b5 / (7 / 8) * 0.44 ** 5, abs=2 * bound(128))
    assert moved * b5 > 0


# ------------------------------------------------------------------------------
# Noise and leakage
# ------------------------------------------------------------------------------

def test_sampling_noise_of_known_capacitance():
    # 4 kT / (7 C) for 2 fF at 300 K
    assert sampling_noise(300 - 273.15, 2e-15) == pytest.approx(1.0878e-3, rel=1e-3)


def test_ktc_floor_after_decimation():
    m = 128
    sigma = sampling_noise(27.0, 2e-15)
    parameters = Parameters(noise_integrator=7 / 8 * sigma)
    values = decimate_rows(simulate(parameters, np.full((4000, m), 0.1234), noise=True))
    floor = sigma * np.sqrt(2 * (2 * m + 1) / (3 * m * (m + 1)))
    assert 20 * np.log10(values.std() / floor) == pytest.approx(0.0, abs=0.5)


def test_noise_off_repeats_exactly():
    parameters = Parameters(noise_integrator=1e-3, noise_adder=1e-3)
    x = np.full((2, 32), 0.2)
    codes = simulate(parameters, x, noise=False)
    assert np.array_equal(codes[0], codes[1])


def test_leakage_moves_mean_dc_error_as_predicted():
    m = 128
    leak = 0.01
    xs = np.linspace(-0.4, 0.4, 201)
    x = np.repeat(xs[:, None], m, axis=1)
    ideal = Parameters()
    moved = (decimate_rows(simulate(Parameters(a=1 - leak), x, noise=False))
             - decimate_rows(simulate(ideal, x, noise=False)))

    # first order: the leak acts as an input of -(1 - a) Vi / b, weighted by the decimator
    levels = IDEAL_LEVELS[simulate(ideal, x, noise=False)]
    state = np.cumsum(ideal.b * (xs[:, None] - levels), axis=1)
    weight = 2 * (m - np.arange(1, m + 1) + 1) / (m * (m + 1))
    predicted = -leak / ideal.b * np.sum(weight[1:] * state[:, :-1], axis=1)
    assert moved.mean() == pytest.approx(predicted.mean(), rel=0.1)
    assert moved.mean() < 0


# ------------------------------------------------------------------------------
# Sine test
# ------------------------------------------------------------------------------

def test_sndr_of_known_tone_and_noise():
    count = 1024
    tone = 0.4 * np.sin(2 * np.pi * 61 * np.arange(count) / count)
    noise = np.random.default_rng(1).normal(0, 1e-4, count)
    expected = 10 * np.log10(0.4 ** 2 / 2 / 1e-4 ** 2)
    assert sndr_db(tone + noise, 61) == pytest.approx(expected, abs=0.5)


def test_sine_is_coherent_and_below_500_hz():
    for osr in (32, 128):
        x, frequency = sine_inputs(osr, FULL_SCALE)
        assert frequency < 500
        assert x.shape == (1024, osr)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    Parameters(a=0.9995, gamma=0.73).save(path)
    assert load_parameters(path).gamma == 0.73


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ gamma: ")
    with pytest.raises(ParameterError):
        load_parameters(path)


def drop_h(data):
    del data["h"]


def gamma_out_of_range(data):
    data["gamma"] = 7.0


@pytest.mark.parametrize("spoil", [drop_h, gamma_out_of_range])
def test_missing_or_out_of_range_parameter_fails(tmp_path, spoil):
    path = tmp_path / "parameters.json"
    Parameters().save(path)
    data = json.loads(path.read_text())
    spoil(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load_parameters(path)
