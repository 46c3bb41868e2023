# ==============================================================================
# blocks.py  block decks of the model bench and their measurements
# ==============================================================================
"""Unit files and measurements for the decks that give the model its
parameters. Each deck is in benches/, and this module writes what the deck
includes and reads what it records.
"""

import numpy as np

from mahix.decimator import level
from mahix.waveforms import WaveformError, crossings, read_waveforms

TICK = 961.5e-9 / 8
DRAWS = 20
UNITS = 7


class BlockError(ValueError):
    """A block record is missing, garbled or out of the range it must be in."""


def average(waves, name, time, window=0.1 * TICK):
    """Mean of a column over the window that ends at time."""
    series = waves["time"]
    if not series[0] <= time - window and time <= series[-1]:
        raise BlockError(f"t = {time * 1e9:.1f} ns lies outside the record")
    inside = (series > time - window) & (series < time)
    points = np.concatenate(([time - window], series[inside], [time]))
    values = np.interp(points, series, waves[name])
    return float(np.trapezoid(values, points) / window)


# ------------------------------------------------------------------------------
# Comparator offsets, 20 draws
# ------------------------------------------------------------------------------
# Eight strobes search each offset by successive approximation, in steps from
# 16 mV down to 0.125 mV (benches/model_comparator.sp).

SEARCH_STEPS = 8
SEARCH_LIMIT = 0.032
READ_OFFSET = 9.5


def measure_comparator(path, draws=DRAWS):
    """Input difference at which each comparator decides, volts."""
    names = [f"v(x{copy}.trim)" for copy in range(1, draws + 1)]
    try:
        waves = read_waveforms(path, names)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    offsets = []
    for copy, name in enumerate(names, start=1):
        value = average(waves, name, READ_OFFSET * TICK)
        if abs(value) > SEARCH_LIMIT - 0.25e-3:
            raise BlockError(f"comparator {copy}: the search ended at its limit, "
                             f"{value * 1e3:+.3f} mV")
        offsets.append(value)
    return np.array(offsets)


# ------------------------------------------------------------------------------
# Unit capacitors, 20 draws
# ------------------------------------------------------------------------------
# The units are read from the netlist: the feedback DAC's between TOPP or TOPN
# and a bottom plate, the quantizer's between a top plate and a bit's bottom
# plate or plate B of Cd (benches/model_caps.sp).

MIM = "sky130_fd_pr__cap_mim_m3_1"
DAC_PLATES = {f"b{side}{unit}": (side, unit) for side in "pn" for unit in range(UNITS)}
SAR_PLATES = {"bp2": ("p", 2), "bp1": ("p", 1), "bp0": ("p", 0), "cdbp": ("p", "d"),
              "bn2": ("n", 2), "bn1": ("n", 1), "bn0": ("n", 0), "cdbn": ("n", "d")}
SAR_COUNTS = {2: 4, 1: 2, 0: 1, "d": 1}
CAP_FREQUENCY = 1e6


def subcircuit(text, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise BlockError(f"no subcircuit {name} in the netlist")


def mim_size(words):
    size = {}
    for word in words[4:]:
        if "=" in word:
            key, value = word.split("=", 1)
            size[key.lower()] = value
    try:
        return float(size["w"]), float(size["l"])
    except (KeyError, ValueError):
        raise BlockError(f"MIM device without W and L: {' '.join(words)}") from None


def netlist_units(text):
    """Kit MIM units of the feedback DAC and the SAR: {(block, side, bit): [(w, l)]}."""
    units = {}
    for block, cell, tops, plates in (("dac", "mahix_int_dac", ("topp", "topn"), DAC_PLATES),
                                      ("sar", "mahix_quantizer", ("topp", "topn"), SAR_PLATES)):
        for line in subcircuit(text, cell):
            words = line.split()
            if len(words) < 4 or words[3].lower() != MIM:
                continue
            top, bottom = words[1].lower(), words[2].lower()
            if top in tops and bottom in plates:
                side, bit = plates[bottom]
                units.setdefault((block, side, bit), []).append(mim_size(words))
    for side in "pn":
        for unit in range(UNITS):
            if len(units.get(("dac", side, unit), [])) != 1:
                raise BlockError(f"feedback DAC unit {side}{unit} is not one MIM device")
        for bit, count in SAR_COUNTS.items():
            if len(units.get(("sar", side, bit), [])) != count:
                raise BlockError(f"SAR bit {bit} of side {side} does not hold {count} units")
    return units


def caps_units_file(units, draws=DRAWS):
    """Instance file for benches/model_caps.sp and the key of each source."""
    cards = []
    keys = []
    for draw in range(draws):
        for (block, side, bit), sizes in sorted(units.items(), key=str):
            for index, (width, length) in enumerate(sizes):
                number = len(keys) + 1
                cards.append(f"Vu{number} u{number} 0 DC 0 AC 1")
                cards.append(f"Xu{number} u{number} 0 {MIM} W={width:g} L={length:g} MF=1")
                keys.append((draw, block, side, bit, index))
    return "\n".join(cards) + "\n", keys


def read_ascii_raw(path):
    """Complex vectors of a one-point ASCII rawfile, by lower-case name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
        fields = [lines[values_at].split()[1]] + [line.strip() for line in lines[values_at + 1:values_at + count]]
        values = [complex(*map(float, field.split(","))) for field in fields]
    except (StopIteration, ValueError, IndexError) as error:
        raise BlockError(f"{path}: unreadable rawfile ({error})") from None
    if len(values) != count:
        raise BlockError(f"{path}: {len(values)} values for {count} vectors")
    return dict(zip(names, values))


def measure_caps(path, keys):
    """Unit capacitances in farads: {(draw, block, side, bit): [C of each unit]}."""
    vectors = read_ascii_raw(path)
    units = {}
    for number, (draw, block, side, bit, index) in enumerate(keys, start=1):
        name = f"i(vu{number})"
        if name not in vectors:
            name = f"vu{number}#branch"
        if name not in vectors:
            raise BlockError(f"{path}: no current for unit {number}")
        capacitance = abs(vectors[name].imag) / (2 * np.pi * CAP_FREQUENCY)
        if not 1e-15 < capacitance < 1e-12:
            raise BlockError(f"unit {number} reads {capacitance * 1e15:.2f} fF")
        units.setdefault((draw, block, side, bit), []).append(capacitance)
    return units


# ------------------------------------------------------------------------------
# Signal path, nominal devices
# ------------------------------------------------------------------------------
# Read points in ticks from the end of each counted cycle, the fall of P1 at
# tick 8.0 (benches/model_path.sp).

PATH_COLUMNS = ("v(p1)", "v(code2)", "v(code1)", "v(code0)", "v(frame)", "v(rstwin_a)",
                "v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)", "v(xdut.ioutp)", "v(xdut.ioutn)",
                "v(xdut.xq.topp)", "v(xdut.xq.topn)", "v(xdut.xq.cdbp)", "v(xdut.xq.cdbn)",
                "v(vdda)")
# The inputs are read at the instants the capacitors leave them (P1E falls at
# tick 7.5, SAMP at 4.0), in a short window, because the ramp moves 6 mV a
# tick and an early read shows up as an integrator offset. Vi is read at the
# top-plate opening, tick 3.5, which is what the adder hands on.
READ_X_INTEGRATOR = -0.5
READ_X_FEEDFORWARD = -4.0
READ_VI_END = -0.1
READ_VI_SEEN = -4.5
READ_VA_HELD = -4.1
READ_HELD_RESIDUE = 0.2
INSTANT = 0.02 * TICK
PATH_MIN_CYCLES = 10


def path_cycles(path):
    """Per counted cycle: decision level, both input samples, Vi, Va and E."""
    from mahix.adc_dc import decisions

    try:
        waves = read_waveforms(path, PATH_COLUMNS)
        edges, codes, marks = decisions(waves)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    if not any(marks):
        raise BlockError(f"{path}: no frame mark, so no first counted cycle")
    first = marks.index(1)
    edges, codes = edges[first:], codes[first:]
    edges = [edge for edge in edges if edge + READ_HELD_RESIDUE * TICK + 0.1 * TICK < waves["time"][-1]]
    codes = codes[:len(edges)]
    if len(edges) < PATH_MIN_CYCLES:
        raise BlockError(f"{path}: {len(edges)} counted cycles, fewer than {PATH_MIN_CYCLES}")

    def diff(positive, negative, time, window=0.1 * TICK):
        return average(waves, positive, time, window) - average(waves, negative, time, window)

    rows = []
    for edge, code in zip(edges, codes):
        vref = diff("v(vrefp)", "v(vrefn)", edge)
        rows.append({
            "code": code,
            "level": level(code, vref),
            "x_int": diff("v(vinp)", "v(vinn)", edge + READ_X_INTEGRATOR * TICK, INSTANT),
            "x_ff": diff("v(vinp)", "v(vinn)", edge + READ_X_FEEDFORWARD * TICK, INSTANT),
            "vi": diff("v(xdut.ioutp)", "v(xdut.ioutn)", edge + READ_VI_END * TICK),
            "vi_seen": diff("v(xdut.ioutp)", "v(xdut.ioutn)", edge + READ_VI_SEEN * TICK, INSTANT),
            "va": diff("v(xdut.xq.topp)", "v(xdut.xq.topn)", edge + READ_VA_HELD * TICK),
            "residue": (diff("v(xdut.xq.topp)", "v(xdut.xq.cdbp)", edge + READ_HELD_RESIDUE * TICK)
                        - diff("v(xdut.xq.topn)", "v(xdut.xq.cdbn)", edge + READ_HELD_RESIDUE * TICK)),
        })
    return rows


def fit(columns, target, names):
    """Least-squares coefficients by name, and the rms of what they leave."""
    matrix = np.column_stack(columns)
    target = np.asarray(target)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise BlockError(f"the path record cannot separate {', '.join(names)}")
    left = target - matrix @ coefficients
    return dict(zip(names, coefficients.tolist())), float(np.sqrt(np.mean(left ** 2)))


def held_compression(get, returned, b3, b5, b3_path):
    """Integrator relation of the path record with b3 and b5 given by the sampling bench."""
    earlier, later = slice(None, -1), slice(1, None)
    x = get["x_int"][earlier]
    integrator, rms = fit([get["vi"][earlier], x - returned[earlier], np.ones(len(x))],
                          get["vi"][later] - b3 * x ** 3 - b5 * x ** 5, ["a", "b", "c0"])
    return {**integrator, "b3": float(b3), "b5": float(b5), "b3_path": b3_path}, rms


def fit_path(rows, feedback=None, b3=None, b5=0.0):
    """Stage coefficients of the loop from one record of the signal path.

    feedback gives the integrator's own level for each code, as the drawn unit
    sizes set it, in place of the ideal level of the row. A given b3 is held
    with b5, and the record's own reading of b3 is kept as b3_path. Without
    one, b3 is fitted here and b5 is 0.
    """
    if len(rows) < PATH_MIN_CYCLES:
        raise BlockError(f"{len(rows)} cycles are too few to fit the path")
    get = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    returned = get["level"] if feedback is None else np.asarray(feedback)[get["code"].astype(int)]
    ones = np.ones(len(rows) - 1)
    later = slice(1, None)
    earlier = slice(None, -1)

    # b3 carries the compression of the input sampling, the one odd-order term
    # of the integrator that the records show
    integrator, integrator_rms = fit(
        [get["vi"][earlier], get["x_int"][earlier] - returned[earlier], ones,
         get["x_int"][earlier] ** 3],
        get["vi"][later], ["a", "b", "c0", "b3"])
    integrator["b5"] = 0.0
    if b3 is not None:
        integrator, integrator_rms = held_compression(get, returned, b3, b5, integrator["b3"])
    step = get["vi"][later] - get["vi"][earlier]
    shortfall, shortfall_rms = fit([-step], get["vi_seen"][later] - get["vi"][later], ["s"])
    # The adder settles in series with the integrator, so Va at the opening
    # also lags the step of Vi within the phase; q carries that lag.
    adder, adder_rms = fit(
        [get["residue"][earlier], -get["vi_seen"][later], step, ones],
        get["va"][later], ["h", "g", "q", "c1"])
    _, adder_no_step_rms = fit(
        [get["residue"][earlier], -get["vi_seen"][later], ones],
        get["va"][later], ["h", "g", "c1"])
    quantizer, quantizer_rms = fit(
        [get["va"], get["level"] - get["x_ff"], np.ones(len(rows))],
        get["residue"], ["k", "gamma", "e0"])
    return {**integrator, **shortfall, **adder, **quantizer,
            "rms": {"integrator": integrator_rms, "shortfall": shortfall_rms,
                    "adder": adder_rms, "adder_no_step": adder_no_step_rms,
                    "quantizer": quantizer_rms},
            "cycles": len(rows)}


# ------------------------------------------------------------------------------
# Input sampling, nominal devices
# ------------------------------------------------------------------------------
# The integrator alone on one DC input a cycle (benches/model_sampling.sp).
# Input j is sampled in the ph1 of cycle j + 1 and integrated in the ph2 of
# cycle j + 2, with the code chosen for it. The inputs span the full scale,
# alternately from either end, so that x^3 does not follow the time since reset
# and every code used meets inputs on both sides of its level.

SAMPLING_RANGE = 0.45
SAMPLING_COUNT = 16
SAMPLING_WARMUP = 1
SAMPLING_COLUMNS = ("v(p1)", "v(vinp)", "v(vinn)", "v(outp)", "v(outn)")
SAMPLING_MIN_CYCLES = 8
SAMPLING_READ_LIMIT = 5e-3


def sampling_inputs(count=SAMPLING_COUNT, span=SAMPLING_RANGE, warmup=SAMPLING_WARMUP):
    ramp = np.linspace(-span, span, count)
    order = [index for pair in zip(range(count // 2), range(count - 1, count // 2 - 1, -1))
             for index in pair]
    if count % 2:
        order.append(count // 2)
    return np.concatenate((np.zeros(warmup), ramp[order]))


def sampling_codes(inputs, feedback, b=7 / 8):
    """Feedback codes that hold an ideal integrator within one level step."""
    feedback = np.asarray(feedback, dtype=float)
    vi = 0.0
    codes = []
    for x in inputs:
        code = int(np.argmin(np.abs(x + vi / b - feedback)))
        vi += b * (x - feedback[code])
        codes.append(code)
    return codes


def pwl_source(name, node, words):
    """PWL source lines, four points a line; words are the points as text."""
    return ([f"{name} {node} 0 PWL("]
            + ["+ " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
            + ["+ )"])


def pulses(name, node, times, low, high, edge=1e-9):
    """PWL source that is high over each (start, end) of times."""
    points = [(0.0, low)]
    for start, end in times:
        points += [(start, low), (start + edge, high), (end, high), (end + edge, low)]
    return pwl_source(name, node, [f"{time:.6e} {value}" for time, value in points])


def sampling_stimulus(inputs, codes, tick=TICK, edge=1e-9):
    """Include file of benches/model_sampling.sp: input, DAC lines and stop time."""
    cycle = 8 * tick
    points = [(0.0, inputs[0])]
    for index, x in enumerate(inputs[1:], start=1):
        start = (1 + index) * cycle + tick
        points += [(start, inputs[index - 1]), (start + edge, x)]
    lines = pwl_source("VX", "x", [f"{time:.6e} {value:.6f}" for time, value in points])
    for side, active in (("p", lambda unit, code: unit < code), ("n", lambda unit, code: unit >= code)):
        for unit in range(UNITS):
            times = [((2 + index) * cycle + 0.5 * tick, (2 + index) * cycle + 4.0 * tick)
                     for index, code in enumerate(codes) if active(unit, code)]
            lines += pulses(f"VDAC{side.upper()}{unit}", f"dac{side}{unit}", times, "0", "{vdd}", edge)
    # half a tick past the last fall of P1, which ends the last integration
    lines.append(f".csparam t_stop = {(len(inputs) + 2) * cycle + 0.5 * tick:.6e}")
    return "\n".join(lines) + "\n"


def sampling_cycles(path, inputs, warmup=SAMPLING_WARMUP):
    """Source input, Vi before and Vi after its integration, one row for each input."""
    try:
        waves = read_waveforms(path, SAMPLING_COLUMNS)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    high = float(np.max(waves["v(p1)"]))
    if high <= 0:
        raise BlockError(f"{path}: P1 never rises")
    # P1 falls at tick 8.0 of every cycle, so edge n ends cycle n
    edges = crossings(waves["time"], waves["v(p1)"], high / 2, rising=False)
    if len(edges) < len(inputs) + 2:
        raise BlockError(f"{path}: {len(edges)} P1 falls, expected {len(inputs) + 2}")

    def diff(positive, negative, time, window=0.1 * TICK):
        return average(waves, positive, time, window) - average(waves, negative, time, window)

    # The input nodes ring from one time point to the next after each switching
    # kick, by up to 0.5 mV at the trapezoidal default, which the sampled charge
    # does not follow. The fit therefore takes the source value, as the model
    # does, and the reading only checks that the deck applied it.
    rows = []
    for index in range(warmup, len(inputs)):
        sampled, integrated = edges[index + 1], edges[index + 2]
        read = diff("v(vinp)", "v(vinn)", sampled + READ_X_INTEGRATOR * TICK, INSTANT)
        if abs(read - inputs[index]) > SAMPLING_READ_LIMIT:
            raise BlockError(f"{path}: input {index} reads {read * 1e3:+.3f} mV, "
                             f"the stimulus gives {inputs[index] * 1e3:+.3f} mV")
        rows.append({
            "x": float(inputs[index]),
            "vi_before": diff("v(outp)", "v(outn)", sampled + READ_VI_END * TICK),
            "vi": diff("v(outp)", "v(outn)", integrated + READ_VI_END * TICK),
        })
    return rows


def fit_sampling(rows, codes, drawn):
    """Integrator relation with its x^3 and x^5 terms over the DC inputs.

    Each code used gets its own feedback level, because the reference sampling
    does not have the gain of the input sampling at every corner, and a level
    held at its drawn value would be read as compression. codes gives the code
    that each row's input was integrated with, and drawn the drawn level of
    every code.
    """
    if len(rows) < SAMPLING_MIN_CYCLES:
        raise BlockError(f"{len(rows)} sampled inputs are too few to fit the compression")
    get = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    codes = np.asarray(codes, dtype=int)
    if codes.shape != get["x"].shape:
        raise BlockError(f"{len(codes)} codes for {len(rows)} inputs")
    used = sorted(set(codes.tolist()))
    names = ["a", "b"] + [f"level_{code}" for code in used] + ["b3", "b5"]
    columns = ([get["vi_before"], get["x"]] + [(codes == code).astype(float) for code in used]
               + [get["x"] ** 3, get["x"] ** 5])
    coefficients, rms = fit(columns, get["vi"], names)
    levels = {code: -coefficients[f"level_{code}"] / coefficients["b"] for code in used}
    reference = np.array([drawn[code] for code in used])
    measured = np.array([levels[code] for code in used])
    centred = reference - reference.mean()
    dac_gain = float(centred @ (measured - measured.mean()) / (centred @ centred))
    return {"a": coefficients["a"], "b": coefficients["b"], "b3": coefficients["b3"],
            "b5": coefficients["b5"], "levels": {str(code): float(value) for code, value in levels.items()},
            "dac_gain": dac_gain, "rms": rms, "cycles": len(rows),
            "span": float(np.max(np.abs(get["x"])))}
