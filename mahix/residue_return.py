# ==============================================================================
# residue_return.py  adder residue return at the top-plate opening
# ==============================================================================
"""Slope h of Va against the held residue E, from the residue_return bench.

The bench runs the integrator, the adder and the quantizer core under the
converter's phases, with the codes and the input of every cycle chosen here,
so that E and the integrator's step are set apart from each other:

    Va[n] = h E[n-1] - g Vi[n] + q (Vi[n] - Vi[n-1]) + c

Va is read on the top plates at the fall of TOPEN, E across Cd after plate B
has opened, and Vi at the end of ph1. Some cycles hold Vi (no step) and stretch
ph2 by STRETCH; there Va is read at the opening that a normal cycle would have
(tick 3.5, the held part) and at the late opening (the static part).

The figures are the return error |1 - h| of the normal cycles, where Vi
arrives as the integrator delivers it, the static error |1 - h_static| of the
stretched cycles read late, and the series-settling part h_static - h, which
is what the three ticks of ph2 leave unsettled of the returned residue.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mahix.waveforms import WaveformError, crossings, read_waveforms

TICK = 961.5e-9 / 8
EDGE = 1e-9
STRETCH = 0.6e-6
VREF = 0.9
GAMMA = 0.74
GAIN = 7 / 8
VCM = 0.9

DATA = "residue_return.dat"
COLUMNS = ("v(topen)", "v(p1)", "v(xdut.xq.topp)", "v(xdut.xq.topn)", "v(xdut.xq.cdbp)",
           "v(xdut.xq.cdbn)", "v(xdut.ioutp)", "v(xdut.ioutn)")

# read points, in ticks from the TOPEN rise (tick 0.5) or from the end of ph1 (8.0)
READ_RESIDUE = -0.3
READ_VI = -0.1
WINDOW = 0.1
LONG_PHASE = 5 * TICK
TAIL = 0.3

# a slope further than this from 1 means a swapped node or a broken record
SLOPE_RANGE = 0.2
MIN_CYCLES = 8
MIN_STATIC = 4


class ReturnError(Exception):
    """The record is missing, garbled or does not hold the bench's cycles."""


# ------------------------------------------------------------------------------
# Cycles of the bench
# ------------------------------------------------------------------------------
# Every counted cycle takes the same code and the same input on the SAR bottom
# plates, because the drawn core couples the bottom plates of bits 0 and 1 into
# plate B of the other side (0.25 fF each): their move at tick 0.5 would add a
# code-dependent charge that is no part of h. E then follows E[n] = E[n-1] - Vi[n],
# and the integrator steps (0, 0.05 to 0.2 V either way) set it. The order was
# picked from seeded random draws so that E is nearly uncorrelated with Vi and
# its step in both groups of cycles (variance inflation of h at most 1.3), with
# E of both signs and six sizes. Stretched cycles hold Vi.

CODE       = 4
RESIDUES   = (0.06, 0.21, 0.16, 0.16, 0.16, 0.06, -0.04, -0.04, -0.04, -0.14, -0.24, -0.14,
              -0.14)
INTEGRATED = (0.0, -0.15, 0.05, 0.0, 0.0, 0.1, 0.1, 0.0, 0.0, 0.1, 0.1, -0.1, 0.0)
STRETCHED  = (4, 6, 8, 10)


def levels(code, vref=VREF):
    return vref * (2 * code - 7) / 7


def schedule():
    """(code, x in ph2, x in ph1, stretched) for every counted cycle, the first one included.

    Va of each cycle is predicted from the ideal relations and the extracted
    core's gamma, which places E within a few millivolts of its target.
    """
    cycles = []
    va = 0.0
    for n, residue in enumerate(RESIDUES):
        last = n + 1 == len(RESIDUES)
        step = 0.0 if last else INTEGRATED[n + 1] - INTEGRATED[n]
        sampled = levels(CODE) + (va - residue) / GAMMA
        integrated = levels(CODE) + step / GAIN
        if max(abs(sampled), abs(integrated)) > 0.44 or abs(step) > 0.23:
            raise ReturnError(f"counted cycle {n + 1} needs inputs of {sampled:.3f} and "
                              f"{integrated:.3f} V")
        cycles.append((CODE, sampled, integrated, n in STRETCHED))
        if not last:
            va = RESIDUES[n] - INTEGRATED[n + 1]
            if abs(va) > 0.45 or abs(INTEGRATED[n + 1]) > 0.23:
                raise ReturnError(f"counted cycle {n + 2}: Va {va:.3f} V out of range")
    return cycles


# ------------------------------------------------------------------------------
# Stimulus file
# ------------------------------------------------------------------------------

CONTROLS = ("p1", "p1e", "p2", "p2e", "rsti", "cmrst", "c2vi", "c2vcm", "arst", "topen",
            "cdvg", "cdvcm", "cdrst", "samp", "qp2", "qp1", "qp0", "qn2", "qn1", "qn0",
            *(f"dacp{unit}" for unit in range(6, -1, -1)),
            *(f"dacn{unit}" for unit in range(6, -1, -1)))
# One reset cycle, where the converter has two. The second one moved
# return_error_pct by at most 0.0034 % and cost a sixteenth of the run.
RESET_CYCLES = 1


def bus(kind, half, sar, decision):
    """Control levels for half tick `half` of a cycle, as the sequencer sets them."""
    ph2 = 1 <= half <= 7
    ph2e = 1 <= half <= 6
    ph1 = half >= 9
    ph1e = 9 <= half <= 14
    level = dict.fromkeys(CONTROLS, 0)
    level.update(p1e=1, rsti=1, cmrst=1, c2vcm=1, arst=1, cdvcm=1, cdrst=1)
    if kind == "reset":
        level.update(p1=ph1, p2=ph2, samp=ph2)
        return level
    level.update(p1=ph1, p2=ph2, cmrst=0, cdrst=0, c2vi=ph2, c2vcm=ph1, arst=ph1, topen=ph2e,
                 cdvg=ph2e, cdvcm=ph1, samp=ph2)
    if ph1 or (kind == "counted" and half == 0):
        for bit in range(3):
            level[f"qp{bit}"] = sar >> bit & 1
            level[f"qn{bit}"] = 1 - (sar >> bit & 1)
    if kind == "first":
        level.update(p1e=half <= 14, rsti=half <= 7)
    else:
        level.update(p1e=ph1e, p2e=ph2e, rsti=0)
        for unit in range(7):
            level[f"dacp{unit}"] = ph2 and unit < decision
            level[f"dacn{unit}"] = ph2 and not unit < decision
    return {name: int(bool(value)) for name, value in level.items()}


def sar_register(half, code, previous):
    """SAR register in half tick `half`: the trial codes of ph1, the last code before."""
    if half < 9:
        return previous
    bits = [code >> 2 & 1, code >> 1 & 1, code & 1]
    if half <= 10:
        return 0b100
    if half <= 12:
        return bits[0] << 2 | 0b010
    if half <= 14:
        return bits[0] << 2 | bits[1] << 1 | 0b001
    return code


def timeline():
    """Half ticks of the whole run: (start, duration, kind, sar, decision) and the input steps."""
    halves = []
    inputs = [(0.0, 0.0)]
    start = 0.0
    previous = 0
    kinds = ["reset"] * RESET_CYCLES + ["first"] + ["counted"] * (len(RESIDUES) - 1)
    cycles = [None] * RESET_CYCLES + schedule()
    for index, kind in enumerate(kinds):
        cycle = cycles[index]
        code, sampled, integrated, stretched = cycle if cycle else (0, 0.0, 0.0, False)
        following = cycles[index + 1][1] if index + 1 < len(cycles) and cycles[index + 1] else 0.0
        decision = previous
        for half in range(16):
            duration = TICK / 2 + (STRETCH if stretched and half == 6 else 0.0)
            if half == 15:
                inputs.append((start + TICK / 4, following))
            if half == 9 and cycle:
                inputs.append((start - TICK / 4, integrated))
            register = sar_register(half, code, previous) if cycle else 0
            halves.append((start, duration, kind, register, decision))
            start += duration
        if cycle:
            previous = code
    return halves, inputs, start


def pwl(points):
    """PWL continuation lines, four points a line; values are already text."""
    fields = [f"{time * 1e9:.5f}n {value}" for time, value in points]
    return "\n".join("+ " + " ".join(fields[index:index + 4]) for index in range(0, len(fields), 4))


def steps(changes, initial):
    """PWL points of a value that changes at the given times, with 1 ns edges."""
    points = [(0.0, initial)]
    last = initial
    for time, value in changes:
        if value != last:
            points += [(time - EDGE / 2, last), (time + EDGE / 2, value)]
            last = value
    return points


def stimulus():
    """Text of benches/residue_return_stimulus.sp."""
    halves, inputs, end = timeline()
    rule = "* " + "=" * 78
    out = [rule, "* residue_return_stimulus.sp  controls and input of residue_return", rule,
           "* Written by python3 -m mahix.residue_return --stimulus, which holds the cycles.",
           f".csparam t_end = {(end + TAIL * TICK) * 1e9:.5f}n", ""]
    for name in CONTROLS:
        changes = [(start, bus(kind, index % 16, register, decision)[name])
                   for index, (start, _, kind, register, decision) in enumerate(halves)]
        text = {0: "0", 1: "{vdd}"}
        points = steps(changes, changes[0][1])
        out += [f"V{name:<7} {name:<6} 0 PWL(", pwl([(t, text[v]) for t, v in points]), "+ )"]
    out += ["", "* differential input, changed between the sampling windows",
            "VX       x_s    0 PWL(",
            pwl([(t, f"{v:.5f}") for t, v in steps(inputs[1:], 0.0)]), "+ )",
            "", "* the comparator is not strobed", "Vstrobe  strobe 0 0"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def average(waves, name, time, window=WINDOW * TICK):
    series = waves["time"]
    if not series[0] <= time - window or not time <= series[-1]:
        raise ReturnError(f"t = {time * 1e9:.1f} ns lies outside the record")
    inside = (series > time - window) & (series < time)
    points = np.concatenate(([time - window], series[inside], [time]))
    return float(np.trapezoid(np.interp(points, series, waves[name]), points) / window)


def differential(waves, positive, negative):
    return waves[f"v({positive})"] - waves[f"v({negative})"]


def cycles(waves):
    """Per counted cycle: E held before its ph2, Va at the opening and at tick 3.5, Vi."""
    time = waves["time"]
    supply = max(np.max(waves["v(topen)"]), np.max(waves["v(p1)"]))
    if supply < 1.0:
        raise ReturnError(f"the controls reach only {supply:.3f} V")
    rises = crossings(time, waves["v(topen)"], supply / 2, rising=True)
    falls = crossings(time, waves["v(topen)"], supply / 2, rising=False)
    p1_falls = crossings(time, waves["v(p1)"], supply / 2, rising=False)
    if len(rises) < MIN_CYCLES or len(falls) != len(rises):
        raise ReturnError(f"{len(rises)} TOPEN rises and {len(falls)} falls in the record")
    if np.any(falls <= rises) or np.any(falls[:-1] >= rises[1:]):
        raise ReturnError("TOPEN edges are out of order")

    va = differential(waves, "xdut.xq.topp", "xdut.xq.topn")
    waves = dict(waves, va=va,
                 across=(differential(waves, "xdut.xq.topp", "xdut.xq.cdbp")
                         - differential(waves, "xdut.xq.topn", "xdut.xq.cdbn")),
                 vi=differential(waves, "xdut.ioutp", "xdut.ioutn"))
    rows = []
    for rise, fall in zip(rises, falls):
        length = fall - rise
        if abs(length - 3 * TICK) > 0.05 * TICK and length < LONG_PHASE:
            raise ReturnError(f"TOPEN is high for {length * 1e9:.1f} ns at {rise * 1e9:.1f} ns")
        end = fall + 4.5 * TICK
        if end + READ_VI * TICK > time[-1]:
            break
        later = p1_falls[p1_falls > fall]
        if len(later) and abs(later[0] - end) > 0.05 * TICK:
            raise ReturnError(f"P1 falls {(later[0] - fall) / TICK:.2f} ticks after the opening "
                              f"at {fall * 1e9:.1f} ns")
        rows.append({
            "start": float(rise),
            "stretched": bool(length >= LONG_PHASE),
            "va": float(np.interp(fall, time, va)),
            "va_nominal": float(np.interp(rise + 3 * TICK, time, va)),
            "residue": average(waves, "across", rise + READ_RESIDUE * TICK),
            "vi": average(waves, "vi", end + READ_VI * TICK),
        })
    return rows


def read_record(path):
    try:
        return cycles(read_waveforms(path, COLUMNS))
    except WaveformError as error:
        raise ReturnError(str(error)) from None


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit(columns, target, names):
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, np.asarray(target), rcond=None)
    if rank < matrix.shape[1]:
        raise ReturnError(f"the cycles cannot separate {', '.join(names)}")
    left = np.asarray(target) - matrix @ coefficients
    return dict(zip(names, coefficients.tolist())), float(np.sqrt(np.mean(left ** 2)))


def checked(name, slope, group):
    if abs(1 - slope) > SLOPE_RANGE:
        raise ReturnError(f"{name} = {slope:.4f} in the {group} cycles, so a node or a sign "
                          "is swapped or the record is broken")
    return slope


def analyse(rows):
    """Return slopes of the normal and stretched cycles, and the fit residuals."""
    pairs = list(zip(rows, rows[1:]))
    normal = [(b, a) for b, a in pairs if not a["stretched"]]
    held = [(b, a) for b, a in pairs if a["stretched"]]
    if len(normal) < MIN_CYCLES or len(held) < MIN_STATIC:
        raise ReturnError(f"{len(normal)} normal and {len(held)} stretched cycles, "
                          f"fewer than {MIN_CYCLES} and {MIN_STATIC}")

    def column(group, key, which):
        return np.array([pair[which][key] for pair in group])

    dynamic, dynamic_rms = fit(
        [column(normal, "residue", 1), -column(normal, "vi", 1),
         column(normal, "vi", 1) - column(normal, "vi", 0), np.ones(len(normal))],
        column(normal, "va", 1), ["h", "g", "q", "c"])
    static, static_rms = fit(
        [column(held, "residue", 1), -column(held, "vi", 1), np.ones(len(held))],
        column(held, "va", 1), ["h", "g", "c"])
    nominal, nominal_rms = fit(
        [column(held, "residue", 1), -column(held, "vi", 1), np.ones(len(held))],
        column(held, "va_nominal", 1), ["h", "g", "c"])
    return {
        "h": checked("h", dynamic["h"], "normal"),
        "h_static": checked("h", static["h"], "stretched"),
        "h_held": checked("h", nominal["h"], "stretched"),
        "g": checked("g", dynamic["g"], "normal"),
        "g_static": checked("g", static["g"], "stretched"),
        "q": dynamic["q"],
        "rms": {"normal": dynamic_rms, "static": static_rms, "held": nominal_rms},
        "residues": column(pairs, "residue", 1),
        "steps": column(normal, "vi", 1) - column(normal, "vi", 0),
        "cycles": (len(normal), len(held)),
    }


def report(result):
    low, high = result["residues"].min(), result["residues"].max()
    steps = np.abs(result["steps"]).max()
    print(f"cycles: {result['cycles'][0]} normal, {result['cycles'][1]} stretched; "
          f"E from {low * 1e3:.1f} to {high * 1e3:.1f} mV, Vi steps up to {steps * 1e3:.1f} mV")
    print(f"h {result['h']:.6f} at the opening, {result['h_held']:.6f} with Vi held, "
          f"{result['h_static']:.6f} static")
    print(f"g {result['g']:.6f}, static {result['g_static']:.6f}; step term q {result['q']:+.6f}")
    for name, value in result["rms"].items():
        print(f"fit rms {name} {value * 1e3:.4f} mV")
    print(f"return_error_pct = {abs(1 - result['h']) * 100:.4f}")
    print(f"static_error_pct = {abs(1 - result['h_static']) * 100:.4f}")
    print(f"series_settling_pct = {(result['h_static'] - result['h']) * 100:.4f}")
    print(f"vi_lag_pct = {result['q'] / result['g'] * 100:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--stimulus"]:
        sys.stdout.write(stimulus())
        return 0
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("residue_return: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        report(analyse(read_record(Path(folder) / DATA)))
    except ReturnError as error:
        print(f"residue_return: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
