# ==============================================================================
# test_startup.py  ready time on synthetic start-up waveforms
# ==============================================================================

import numpy as np
import pytest

from mahix import startup

TICK = startup.TICK
CYCLE = startup.CYCLE
RELEASE = 5.5e-6


def record(cm_tau=(1e-6, 0.5e-6), bias_tau=0.5e-6, cm_final=(0.9, 0.9), bias_scale=1.0, stop=16e-6):
    """Exponential settling from the ramp end, P1 clocked from the release."""
    time = np.arange(0, stop, 10e-9)
    after = np.clip(time - startup.RAMP_END, 0, None)
    cycle_time = (time - RELEASE) % CYCLE
    p1 = np.where((time > RELEASE) & (cycle_time >= 4.5 * TICK), 1.8, 0.0)
    waves = {"time": time, "v(p1)": p1, "v(vcm)": np.full_like(time, 0.9)}
    for (name, (positive, negative)), tau, final in zip(startup.COMMON_MODES.items(), cm_tau, cm_final):
        mode = final - 0.3 * np.exp(-after / tau)
        waves[positive] = mode + 0.1
        waves[negative] = mode - 0.1
    for column, design in startup.BIAS.values():
        current = design * bias_scale * (1 - np.exp(-after / bias_tau))
        waves[column] = -current if "pfet" in column else current
    return waves


def settle_time(tau, band, step):
    return tau * np.log(step / band)


def write_record(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.9e")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ready_follows_the_slowest_common_mode():
    # 0.3 V step into a 20 mV band with a 1 us time constant: 2.71 us
    expected = settle_time(1e-6, startup.CM_BAND, 0.3)
    ready = startup.evaluate(record())["ready"]
    assert expected <= ready <= expected + CYCLE


def test_worst_quantity_in_either_order():
    first = startup.evaluate(record(cm_tau=(1e-6, 0.4e-6)))["ready"]
    second = startup.evaluate(record(cm_tau=(0.4e-6, 1e-6)))["ready"]
    expected = settle_time(1e-6, startup.CM_BAND, 0.3)
    assert expected <= first <= expected + CYCLE
    assert expected <= second <= expected + CYCLE


def test_slow_bias_sets_the_ready_time():
    # 5 % band: ln(20) time constants
    ready = startup.evaluate(record(cm_tau=(0.5e-6, 0.5e-6), bias_tau=1e-6))["ready"]
    expected = settle_time(1e-6, startup.BIAS_BAND, 1.0)
    assert expected <= ready <= expected + CYCLE


@pytest.mark.parametrize("finals", [(0.885, 0.9), (0.9, 0.885)])
def test_ready_against_the_design_value(finals):
    # Settling from 0.3 V below a final value 15 mV under VCM: the final band is
    # reached after ln(15) time constants, the band about VCM only after ln(60).
    result = startup.evaluate(record(cm_tau=(1e-6, 1e-6), cm_final=finals))
    expected = settle_time(1e-6, startup.CM_BAND - 0.015, 0.3)
    assert expected <= result["ready"] <= expected + CYCLE


def test_bias_ready_against_the_design_current():
    # 3 % low at the end: within 5 % of the design current after ln(0.97 / 0.02)
    # time constants, against ln(20) for the band about the final value
    result = startup.evaluate(record(cm_tau=(0.2e-6, 0.2e-6), bias_tau=1e-6, bias_scale=0.97))
    expected = 1e-6 * np.log(0.97 / 0.02)
    assert expected <= result["ready"] <= expected + CYCLE


def test_main_prints_ready(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / startup.WAVEFORMS, record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = dict(line.split(" = ") for line in lines)
    assert sorted(figures) == ["bias_error_pct", "cm_offset_mv", "ready_us"]
    assert float(figures["ready_us"]) == pytest.approx(2.71, abs=1.0)
    assert float(figures["cm_offset_mv"]) == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("finals", [(0.912, 0.895), (0.895, 0.912)])
def test_offset_is_the_worse_common_mode(finals):
    # 12 mV above VCM on one OTA and 5 mV below on the other, in both orders
    result = startup.evaluate(record(cm_final=finals))
    assert result["cm_offset"] == pytest.approx(0.012, abs=1e-4)


def test_offset_is_the_worst_of_the_last_period():
    # the integrator 4 mV high around the third sample from the end only
    waves = record()
    times = startup.sample_times(waves)
    bump = np.where(np.abs(waves["time"] - times[-3]) < 0.5 * CYCLE, 0.004, 0.0)
    positive, negative = startup.COMMON_MODES["integrator"]
    waves[positive] = waves[positive] + bump
    waves[negative] = waves[negative] + bump
    assert startup.evaluate(waves)["cm_offset"] == pytest.approx(0.004, abs=3e-4)


def test_still_moving_at_the_end_fails():
    # a 3 us time constant leaves the common mode moving by more than a tenth of
    # its band over the last four cycles
    with pytest.raises(startup.StartupError, match="still moves"):
        startup.evaluate(record(cm_tau=(3e-6, 0.5e-6)))


def test_bias_error_known_answer():
    # every branch 3 % high after full settling
    result = startup.evaluate(record(bias_scale=1.03, bias_tau=0.2e-6))
    assert result["bias_error"] == pytest.approx(0.03, abs=1e-3)


# ------------------------------------------------------------------------------
# Design point and bad input
# ------------------------------------------------------------------------------

def test_common_mode_off_vcm_fails():
    with pytest.raises(startup.StartupError):
        startup.evaluate(record(cm_final=(0.9, 0.875)))


def test_bias_off_design_fails():
    with pytest.raises(startup.StartupError):
        startup.evaluate(record(bias_scale=1.06))
    startup.evaluate(record(bias_scale=0.96))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / startup.WAVEFORMS
    write_record(path, record())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1


def test_short_record_fails():
    with pytest.raises(startup.WaveformError):
        startup.evaluate(record(stop=14e-6))


def test_sequencer_stopped_fails():
    waves = record()
    waves["v(p1)"] = np.zeros_like(waves["time"])
    with pytest.raises(startup.WaveformError):
        startup.evaluate(waves)
