# ==============================================================================
# test_blocks.py  model bench measurements against known answers
# ==============================================================================

import numpy as np
import pytest

from mahix import blocks
from mahix.model_bench import BenchError, printed

# ------------------------------------------------------------------------------
# Path fit
# ------------------------------------------------------------------------------

TRUE = {"a": 0.9991, "b": 0.871, "b3": -1.5e-3, "c0": 4e-4, "s": 0.02, "h": 0.985, "g": 0.93, "q": 0.004,
        "c1": -2e-3, "k": 0.996, "gamma": 0.733, "e0": 1.5e-3}


def synthetic_rows(values, cycles=16):
    rng = np.random.default_rng(3)
    rows = []
    vi, residue = 0.0, 0.0
    for n in range(cycles):
        x = -0.4 + 0.8 * n / cycles
        code = int(rng.integers(0, 8))
        level = (2 * code - 7) / 7 * 0.9
        previous = vi
        if n > 0:
            x_int = rows[-1]["x_int"]
            vi = (values["a"] * vi + values["b"] * (x_int - rows[-1]["level"]) + values["b3"] * x_int ** 3
                  + values["c0"])
        seen = vi - values["s"] * (vi - previous)
        va = (values["h"] * residue - values["g"] * seen + values["q"] * (vi - previous)
              + values["c1"]) if n > 0 else 0.0
        residue = values["k"] * va + values["gamma"] * (level - x) + values["e0"]
        rows.append({"code": code, "level": level, "x_int": x + 0.01, "x_ff": x, "vi": vi,
                     "vi_seen": seen, "va": va, "residue": residue})
    return rows


def test_path_fit_recovers_known_coefficients():
    fitted = blocks.fit_path(synthetic_rows(TRUE))
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, abs=1e-6), name


def test_path_fit_tells_sign_of_shortfall_and_residue_return():
    values = dict(TRUE, s=-0.03, h=1.02)
    fitted = blocks.fit_path(synthetic_rows(values))
    assert fitted["s"] == pytest.approx(-0.03, abs=1e-6)
    assert fitted["h"] == pytest.approx(1.02, abs=1e-6)


def test_path_fit_recovers_the_lag_of_the_vi_step():
    lagging = blocks.fit_path(synthetic_rows(dict(TRUE, q=0.006)))
    assert lagging["q"] == pytest.approx(0.006, abs=1e-6)
    assert lagging["h"] == pytest.approx(TRUE["h"], abs=1e-6)
    assert lagging["rms"]["adder"] < 1e-9
    assert lagging["rms"]["adder_no_step"] > 1e-4


def test_path_fit_needs_enough_cycles():
    with pytest.raises(blocks.BlockError):
        blocks.fit_path(synthetic_rows(TRUE, cycles=5))


def test_path_fit_fails_on_a_record_that_cannot_separate_terms():
    rows = synthetic_rows(TRUE)
    for row in rows:
        row["vi_seen"] = row["vi"] = 0.0
    with pytest.raises(blocks.BlockError):
        blocks.fit_path(rows)


# ------------------------------------------------------------------------------
# Unit capacitors
# ------------------------------------------------------------------------------

def cell(name, lines):
    return f".subckt {name} A B\n" + "\n".join(lines) + "\n.ends\n"


def netlist(drop=None):
    dac = [f"XC{side}{unit} TOP{side.upper()} B{side.upper()}{unit} sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1"
           for side in "pn" for unit in range(7)]
    sar = []
    for side in "pn":
        for plate, count in (("2", 4), ("1", 2), ("0", 1)):
            sar += [f"X{side}{plate}{index} top{side} b{side}{plate} sky130_fd_pr__cap_mim_m3_1 l=5 w=5"
                    for index in range(count)]
        sar.append(f"Xd{side} top{side} cdb{side} sky130_fd_pr__cap_mim_m3_1 l=5 w=5")
    sar.append("Xdummy VSSA VSSA sky130_fd_pr__cap_mim_m3_1 l=5 w=5")
    if drop:
        dac = [line for line in dac if not line.startswith(drop)]
    return cell("mahix_int_dac", dac) + cell("mahix_quantizer", sar)


def test_units_read_from_netlist():
    units = blocks.netlist_units(netlist())
    assert units[("dac", "p", 3)] == [(10.0, 10.0)]
    assert len(units[("sar", "n", 2)]) == 4
    assert units[("sar", "p", "d")] == [(5.0, 5.0)]


def test_missing_dac_unit_fails():
    with pytest.raises(blocks.BlockError):
        blocks.netlist_units(netlist(drop="XCp3"))


def test_ascii_raw_read(tmp_path):
    path = tmp_path / "caps.raw"
    omega = 2 * np.pi * blocks.CAP_FREQUENCY
    path.write_text("Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tvu1#branch\tcurrent\n\t2\tvu2#branch\tcurrent\n"
                    f"Values:\n 0\t1.0e6,0.0\n\t0.0,{-omega * 200e-15}\n\t0.0,{-omega * 50e-15}\n")
    units = blocks.measure_caps(path, [(0, "dac", "p", 0, 0), (0, "sar", "p", "d", 0)])
    assert units[(0, "dac", "p", 0)][0] == pytest.approx(200e-15)
    assert units[(0, "sar", "p", "d")][0] == pytest.approx(50e-15)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "caps.raw"
    path.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(blocks.BlockError):
        blocks.measure_caps(path, [(0, "dac", "p", 0, 0)])


# ------------------------------------------------------------------------------
# Comparator offsets
# ------------------------------------------------------------------------------

def comparator_record(path, values):
    time = np.linspace(0, 10 * blocks.TICK, 200)
    columns = ["time"] + [f"v(x{copy}.trim)" for copy in range(1, len(values) + 1)]
    data = np.column_stack([time] + [np.full_like(time, value) for value in values])
    np.savetxt(path, data, header=" ".join(columns), comments="")


def test_comparator_offsets_read_in_order(tmp_path):
    path = tmp_path / "cmp.dat"
    comparator_record(path, [3e-3, -7.5e-3])
    assert blocks.measure_comparator(path, draws=2) == pytest.approx([3e-3, -7.5e-3])


def test_comparator_search_at_its_limit_fails(tmp_path):
    path = tmp_path / "cmp.dat"
    comparator_record(path, [1e-3, 31.9e-3])
    with pytest.raises(blocks.BlockError):
        blocks.measure_comparator(path, draws=2)


def test_comparator_record_missing_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.measure_comparator(tmp_path / "absent.dat", draws=2)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_printed_figure():
    assert printed("x\nint_gain = 1.99\n", "int_gain") == 1.99


@pytest.mark.parametrize("text", ["int_gain = nan?\n", "none\n", "int_gain = 1\nint_gain = 2\n"])
def test_printed_figure_garbled_fails(text):
    with pytest.raises(BenchError):
        printed(text, "int_gain")


def test_path_fit_takes_the_drawn_feedback_levels():
    drawn = np.array([(2 * code - 7) / 7 * 0.9 for code in range(8)])
    drawn[4:] += 5e-3
    rows = synthetic_rows(TRUE)
    vi = 0.0
    for index, row in enumerate(rows):
        if index > 0:
            previous = rows[index - 1]
            vi = TRUE["a"] * vi + TRUE["b"] * (previous["x_int"] - drawn[previous["code"]]) + TRUE["c0"]
        row["vi"] = row["vi_seen"] = vi
    assert blocks.fit_path(rows, drawn)["a"] == pytest.approx(TRUE["a"], abs=1e-6)


# ------------------------------------------------------------------------------
# Input sampling
# ------------------------------------------------------------------------------

LEVELS = np.array([(2 * code - 7) / 7 * 0.9 for code in range(8)])
SAMPLING = {"a": 0.9993, "b": 0.874, "c0": 3e-4, "b3": -4.5e-3, "b5": 1.2e-2}


def sampling_record(path, values=SAMPLING, inputs=None, noise=0.0, dac_gain=1.0):
    """Waveforms of the sampling deck: P1 and the inputs on the deck's timing, Vi
    stepping in each ph2 by the integrator relation."""
    inputs = blocks.sampling_inputs() if inputs is None else inputs
    codes = blocks.sampling_codes(inputs, LEVELS)
    tick = blocks.TICK
    cycle = 8 * tick
    time = np.arange(0, (len(inputs) + 2) * cycle + 0.5 * tick, tick / 40)
    cycles, phase = np.divmod(time, cycle)
    cycles = cycles.astype(int)
    p1 = np.where((phase > 4.5 * tick) & (phase < 8.0 * tick - 1e-12), 1.8, 0.0)
    applied = np.clip(cycles - 1 - (phase < tick), 0, len(inputs) - 1)
    x = np.asarray(inputs)[applied]
    vi_end = [0.0, 0.0]
    for index, (sample, code) in enumerate(zip(inputs, codes)):
        vi_end.append(values["a"] * vi_end[-1] + values["b"] * (sample - dac_gain * LEVELS[code])
                      + values["b3"] * sample ** 3 + values["b5"] * sample ** 5 + values["c0"])
    vi_end = np.array(vi_end)
    # Vi of cycle n moves to vi_end[n] during its ph2, and holds it afterwards
    vi = np.where(phase < 2 * tick, vi_end[np.maximum(cycles - 1, 0)], vi_end[np.minimum(cycles, len(vi_end) - 1)])
    vi = vi + noise * np.random.default_rng(5).standard_normal(len(time))
    columns = {"time": time, "v(p1)": p1, "v(vinp)": 0.9 + x / 2, "v(vinn)": 0.9 - x / 2,
               "v(outp)": 0.9 + vi / 2, "v(outn)": 0.9 - vi / 2}
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return inputs, codes


def fit_record(path, inputs, codes):
    rows = blocks.sampling_cycles(path, inputs)
    return blocks.fit_sampling(rows, codes[blocks.SAMPLING_WARMUP:], LEVELS)


def test_sampling_inputs_span_the_full_scale_from_either_end():
    inputs = blocks.sampling_inputs()
    assert len(inputs) == blocks.SAMPLING_COUNT + blocks.SAMPLING_WARMUP
    assert inputs[1:3] == pytest.approx([-0.45, 0.45])
    assert sorted(inputs[1:]) == pytest.approx(np.linspace(-0.45, 0.45, blocks.SAMPLING_COUNT))


def test_sampling_codes_hold_vi_within_a_step():
    inputs = blocks.sampling_inputs()
    vi = 0.0
    for x, code in zip(inputs, blocks.sampling_codes(inputs, LEVELS)):
        vi += 7 / 8 * (x - LEVELS[code])
        assert abs(vi) <= 7 / 8 * 0.9 / 7 + 1e-12


def test_sampling_stimulus_pulses_each_code_in_the_next_ph2():
    text = blocks.sampling_stimulus([0.0, 0.3], [3, 6])
    assert ".csparam t_stop" in text
    cycle = 8 * blocks.TICK
    # code 6 of the second input drives units 0 to 5 high from tick 0.5 of cycle 3
    assert f"{3 * cycle + 0.5 * blocks.TICK:.6e} 0" in text.split("VDACP5")[1].split("VDACP6")[0]
    assert f"{3 * cycle + 0.5 * blocks.TICK:.6e}" not in text.split("VDACP6")[1].split("VDACN0")[0]


def test_sampling_fit_recovers_a_known_b3(tmp_path):
    inputs, codes = sampling_record(tmp_path / "sampling.txt")
    fitted = fit_record(tmp_path / "sampling.txt", inputs, codes)
    for name in ("a", "b", "b3", "b5"):
        assert fitted[name] == pytest.approx(SAMPLING[name], abs=2e-6), name
    # c0 is carried by the levels
    for code, level in fitted["levels"].items():
        assert level == pytest.approx(LEVELS[int(code)] - SAMPLING["c0"] / SAMPLING["b"], abs=1e-6)
    assert fitted["dac_gain"] == pytest.approx(1.0, abs=1e-6)
    assert fitted["cycles"] == blocks.SAMPLING_COUNT
    assert fitted["span"] == pytest.approx(0.45)


def test_sampling_fit_keeps_a_feedback_gain_out_of_b3(tmp_path):
    inputs, codes = sampling_record(tmp_path / "sampling.txt", dac_gain=1 + 5e-4)
    fitted = fit_record(tmp_path / "sampling.txt", inputs, codes)
    assert fitted["b3"] == pytest.approx(SAMPLING["b3"], abs=2e-6)
    assert fitted["b5"] == pytest.approx(SAMPLING["b5"], abs=2e-6)
    assert fitted["dac_gain"] == pytest.approx(1 + 5e-4, abs=1e-6)


def test_sampling_fit_tells_the_sign_of_b3_without_b5(tmp_path):
    inputs, codes = sampling_record(tmp_path / "sampling.txt", dict(SAMPLING, b3=2.5e-3, b5=0.0))
    fitted = fit_record(tmp_path / "sampling.txt", inputs, codes)
    assert fitted["b3"] == pytest.approx(2.5e-3, abs=2e-6)
    assert fitted["b5"] == pytest.approx(0.0, abs=2e-6)


def test_sampling_record_missing_or_garbled_fails(tmp_path):
    inputs = blocks.sampling_inputs()
    with pytest.raises(blocks.BlockError):
        blocks.sampling_cycles(tmp_path / "absent.txt", inputs)
    path = tmp_path / "sampling.txt"
    sampling_record(path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.sampling_cycles(path, inputs)


def test_sampling_record_cut_short_fails(tmp_path):
    path = tmp_path / "sampling.txt"
    inputs, _ = sampling_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(blocks.BlockError, match="P1 falls"):
        blocks.sampling_cycles(path, inputs)


def test_sampling_record_of_another_stimulus_fails(tmp_path):
    path = tmp_path / "sampling.txt"
    inputs, _ = sampling_record(path)
    with pytest.raises(blocks.BlockError, match="stimulus"):
        blocks.sampling_cycles(path, -inputs)


def test_sampling_fit_needs_enough_inputs_and_codes():
    rows = [{"x": 0.1 * index, "vi_before": 0.0, "vi": 0.0} for index in range(5)]
    with pytest.raises(blocks.BlockError):
        blocks.fit_sampling(rows, [3] * 5, LEVELS)
    rows = [{"x": 0.05 * index, "vi_before": 0.01 * index, "vi": 0.0} for index in range(10)]
    with pytest.raises(blocks.BlockError):
        blocks.fit_sampling(rows, [3] * 9, LEVELS)
    # one code for every input cannot tell its level from the gain
    rows = [{"x": 0.05 * index, "vi_before": 0.0, "vi": 0.01 * index} for index in range(10)]
    with pytest.raises(blocks.BlockError):
        blocks.fit_sampling(rows, list(range(8)) + [0, 1], LEVELS)


def test_path_fit_holds_a_given_b3():
    rows = synthetic_rows(TRUE)
    held = blocks.fit_path(rows, b3=TRUE["b3"])
    assert held["b3"] == TRUE["b3"] and held["b5"] == 0.0
    assert held["b3_path"] == pytest.approx(TRUE["b3"], abs=1e-6)
    assert held["b"] == pytest.approx(TRUE["b"], abs=1e-6)
    moved = blocks.fit_path(rows, b3=0.0)
    assert moved["b3"] == 0.0
    assert moved["rms"]["integrator"] > 1e-6
    assert blocks.fit_path(rows)["b5"] == 0.0


def test_path_fit_holds_a_given_b5():
    values = dict(TRUE, b3=-4.5e-3)
    rows = synthetic_rows(values)
    vi = 0.0
    for index, row in enumerate(rows):
        if index > 0:
            previous = rows[index - 1]
            x = previous["x_int"]
            vi = (values["a"] * vi + values["b"] * (x - previous["level"]) + values["b3"] * x ** 3
                  + 1.2e-2 * x ** 5 + values["c0"])
        row["vi"] = vi
    held = blocks.fit_path(rows, b3=-4.5e-3, b5=1.2e-2)
    assert held["b5"] == 1.2e-2
    assert held["b"] == pytest.approx(values["b"], abs=1e-6)
    assert held["rms"]["integrator"] < 1e-9
