# ==============================================================================
# test_adc_dc.py  adc_dc post-processing on synthetic waveforms
# ==============================================================================

import numpy as np
import pytest

from mahix import adc_dc
from mahix.decimator import decimate, read_codes

TICK = 1 / 8.32e6
CYCLE = 8 * TICK
SUPPLY = 1.8
EDGE = 1e-9

# ideal loop decisions for x = 0.36 V at OSR 32, and a frame of the opposite full scale
SECOND = [4, 6, 5, 5, 4, 5, 6, 4, 5, 5, 5, 5, 4, 6, 5, 4, 5, 5, 6, 4, 4, 6, 5, 5, 4, 5, 6, 4, 5, 5, 5, 5]
FIRST = [0, 1, 2, 1, 2, 1, 1, 2, 1, 2, 1, 1, 2, 1, 2, 1, 1, 2, 1, 2, 1, 1, 2, 1, 2, 1, 1, 2, 1, 2, 1, 1]
X = 0.36


# ------------------------------------------------------------------------------
# Synthetic bench output
# ------------------------------------------------------------------------------

def logic_wave(grid, events, start_level):
    """Levels with 1 ns ramps at the event times (time, new level)."""
    times = [grid[0]]
    values = [start_level]
    level = start_level
    for time, new in events:
        if new == level:
            continue
        times += [time, time + EDGE]
        values += [level, new]
        level = new
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values) * SUPPLY


def bench_record(frames=(FIRST, SECOND), swap_currents=False, end_cycles=0.3):
    """Columns of the adc_dc wrdata file for back-to-back conversions."""
    start = 2.6 * TICK
    lengths = [len(codes) + 2 for codes in frames]
    begins = start + np.concatenate(([0], np.cumsum(lengths))) * CYCLE
    cycles = sum(lengths)
    stop = start + (cycles + end_cycles) * CYCLE
    grid = np.union1d(np.arange(0, stop, 5e-9), [stop])

    p1, rstwin, frame, bits = [], [(0.0, 1)], [], {2: [], 1: [], 0: []}
    for number, codes in enumerate(frames):
        begin = begins[number]
        rstwin += [(begin, 1), (begin + 2 * CYCLE, 0)]
        for cycle in range(len(codes) + 2):
            origin = begin + cycle * CYCLE
            p1 += [(origin, 0), (origin + 4.5 * TICK, 1)]
            if cycle >= 2:
                code = codes[cycle - 2]
                for bit in bits:
                    bits[bit].append((origin + CYCLE, (code >> bit) & 1))
                frame.append((origin + CYCLE, int(cycle == 2)))
    # the next conversion starts as the last decision is taken
    end = start + cycles * CYCLE
    p1 += [(end, 0), (end + 4.5 * TICK, 1)]
    rstwin.append((end, 1))

    vdda = np.full_like(grid, SUPPLY)
    second = (grid > begins[1]) & (grid < begins[2]) if len(frames) > 1 else np.zeros_like(grid, bool)
    supply_current = np.where(second, -20e-6, -35e-6)
    sign = -1 if swap_currents else 1
    return {
        "time": grid,
        "v(p1)": logic_wave(grid, p1, 0),
        "v(code2)": logic_wave(grid, bits[2], 0),
        "v(code1)": logic_wave(grid, bits[1], 0),
        "v(code0)": logic_wave(grid, bits[0], 0),
        "v(frame)": logic_wave(grid, frame, 0),
        "v(rstwin_a)": logic_wave(grid, rstwin, 1),
        "i(vdda)": sign * supply_current,
        "i(vrefp)": np.full_like(grid, -1e-6),
        "i(vrefn)": np.full_like(grid, 0.5e-6),
        "i(vcm)": np.where(second, 0.0, 3e-6),
        "v(vdda)": vdda,
    }


def write_record(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run_main(monkeypatch, folder, vin_fs=X / 0.45):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VIN_FS", repr(vin_fs))
    return adc_dc.main()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_second_frame_and_error():
    result = adc_dc.evaluate(bench_record(), X)
    assert result["frame"] == SECOND
    assert result["x_hat"] == pytest.approx(decimate(SECOND))
    assert result["error_pct"] == pytest.approx(abs(decimate(SECOND) - X) / 0.9 * 100)
    assert result["error_pct"] < 0.02


def test_short_first_conversion():
    # the bench may end the conversion ahead of the judged one after a few decisions
    waves = bench_record(frames=(FIRST[:4], SECOND))
    result = adc_dc.evaluate(waves, X)
    assert result["frame"] == SECOND
    assert result["codes"][:4] == FIRST[:4]
    assert result["power"] == pytest.approx(SUPPLY * (20e-6 + 1e-6 + 0.5e-6), rel=1e-3)


def test_power_over_second_conversion():
    # 20 uA from VDDA, 1 uA drawn from VREFP and 0.5 uA pushed into VREFN
    result = adc_dc.evaluate(bench_record(), X)
    assert result["power"] == pytest.approx(SUPPLY * (20e-6 + 1e-6 + 0.5e-6), rel=1e-3)


def test_supply_sign():
    result = adc_dc.evaluate(bench_record(swap_currents=True), X)
    assert result["power"] == pytest.approx(SUPPLY * (-20e-6 + 1.5e-6), rel=1e-3)


def test_wrong_sign_input_is_an_error():
    result = adc_dc.evaluate(bench_record(), -X)
    assert result["error_pct"] > 70


def test_decisions_are_taken_after_the_edge():
    # a read ahead of the edge would return the previous decision in each slot
    edges, codes, marks = adc_dc.decisions(bench_record())
    assert codes[:32] == FIRST and codes[32:] == SECOND
    assert marks.count(1) == 2 and marks[0] == 1 and marks[32] == 1


def test_main_prints_and_writes_codes(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / adc_dc.WAVEFORMS, bench_record())
    assert run_main(monkeypatch, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if "=" in line]
    assert [line.split(" = ")[0] for line in figures] == ["dc_error_pct", "power_uw"]
    assert float(figures[1].split(" = ")[1]) == pytest.approx(38.7, rel=1e-3)
    codes, marks = read_codes(tmp_path / adc_dc.CODES)
    assert codes == FIRST + SECOND


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, monkeypatch):
    assert run_main(monkeypatch, tmp_path) == 1


def test_missing_condition_fails(tmp_path, monkeypatch):
    write_record(tmp_path / adc_dc.WAVEFORMS, bench_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VIN_FS", raising=False)
    assert adc_dc.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / adc_dc.WAVEFORMS
    write_record(path, bench_record())
    lines = path.read_text().splitlines()
    lines[200] = "1.0e-6 nan-ish 0.0"
    path.write_text("\n".join(lines) + "\n")
    assert run_main(monkeypatch, tmp_path) == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    waves = bench_record()
    del waves["i(vcm)"]
    write_record(tmp_path / adc_dc.WAVEFORMS, waves)
    assert run_main(monkeypatch, tmp_path) == 1


def test_unknown_code_level_fails():
    waves = bench_record()
    waves["v(code1)"] = np.full_like(waves["time"], SUPPLY / 2)
    with pytest.raises(adc_dc.WaveformError):
        adc_dc.evaluate(waves, X)


def test_short_record_fails():
    # the record ends before the second conversion's last decision is read
    waves = bench_record()
    keep = waves["time"] < waves["time"][-1] - 0.4 * CYCLE
    with pytest.raises(ValueError):
        adc_dc.evaluate({name: value[keep] for name, value in waves.items()}, X)
