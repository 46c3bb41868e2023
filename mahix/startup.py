# ==============================================================================
# startup.py  ready time after the supply ramp
# ==============================================================================
"""Post-processing of the startup bench.

Common modes and bias currents are sampled once a cycle, at tick 3.0 of the
sequencer's cycle, on a grid that is aligned to the first falling edge of P1
after reset and runs back to the end of the supply ramp. The converter is
ready from the first sample after which every quantity stays within its band
of its design value (VCM, or the branch's design current) and within its band
of the sample nearest 15 us, the end of the record.

The offset and bias figures are the worst of the last four samples. At mid-scale
the codes repeat every four cycles, and the common modes follow that pattern,
so the worst of one period is at least the value at any later sample once the
state is periodic, and more while it still converges.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mahix.waveforms import WaveformError, read_waveforms

WAVEFORMS = "startup.txt"
TICK = 1 / 8.32e6
CYCLE = 8 * TICK
SAMPLE_TICK = 3.0
RAMP_END = 5e-6
FINAL = 15e-6
PERIOD = 4
CM_BAND = 0.020
BIAS_BAND = 0.05

# a tenth of a band in one period means the record ended too early
DRIFT = 0.1

COMMON_MODES = {
    "integrator": ("v(xdut.ioutp)", "v(xdut.ioutn)"),
    "adder":      ("v(xdut.aoutp)", "v(xdut.aoutn)"),
}

# design currents of the bias branches, amperes
BIAS = {
    "vbp":  ("@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]", 0.5e-6),
    "vbpc": ("@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]", 0.4e-6),
    "vbn":  ("@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]", 0.5e-6),
    "vbnc": ("@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]", 0.5e-6),
}


class StartupError(ValueError):
    """The converter did not reach its design state by the end of the record."""


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def required_columns():
    names = ["v(p1)", "v(vcm)"]
    for pair in COMMON_MODES.values():
        names += list(pair)
    names += [column for column, _ in BIAS.values()]
    return names


def sample_times(waves):
    """One sample a cycle at SAMPLE_TICK, from the ramp end to the final value."""
    time = waves["time"]
    if time[-1] < FINAL:
        raise WaveformError(f"the record ends at {time[-1] * 1e6:.2f} us, before {FINAL * 1e6:.0f} us")
    p1 = waves["v(p1)"]
    high = p1 > 0.5 * np.max(p1)
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    falls = falls[time[falls] > RAMP_END]
    if len(falls) == 0:
        raise WaveformError("P1 never falls after the ramp: the sequencer did not run")
    anchor = time[falls[0] + 1] + SAMPLE_TICK * TICK
    first = int(np.ceil((RAMP_END - anchor) / CYCLE))
    last = int(np.floor((FINAL - anchor) / CYCLE + 0.5))
    return anchor + CYCLE * np.arange(first, last + 1)


def quantities(waves, times):
    """Sampled common modes and bias currents, with their bands and design values."""
    time = waves["time"]
    vcm = np.interp(times, time, waves["v(vcm)"])
    sampled = {}
    for name, (positive, negative) in COMMON_MODES.items():
        mode = 0.5 * (waves[positive] + waves[negative])
        sampled[f"{name}_cm"] = (np.interp(times, time, mode), CM_BAND, None, vcm)
    for name, (column, design) in BIAS.items():
        current = np.abs(np.interp(times, time, waves[column]))
        sampled[f"{name}_current"] = (current, None, design, design)
    return sampled


def ready_time(samples, times):
    """First sample time after which every quantity stays in its bands."""
    settled = np.ones(len(times), dtype=bool)
    for values, band, design, target in samples.values():
        final = values[-1]
        inside = np.ones(len(values), dtype=bool)
        for centre in (final, target):
            width = band if band is not None else BIAS_BAND * np.abs(centre)
            inside &= np.abs(values - centre) <= width
        # a quantity is settled from the sample after its last excursion
        outside = np.nonzero(~inside)[0]
        if len(outside):
            settled[: outside[-1] + 1] = False
    return float(times[np.argmax(settled)])


def check_final(samples, vcm):
    """Final common modes at VCM, bias currents at their design values, and neither moving."""
    faults = []
    for name, (values, band, design, _) in samples.items():
        final = values[-1]
        if design is None and abs(final - vcm) > band:
            faults.append(f"{name} settles at {final:.4f} V, {1e3 * (final - vcm):+.1f} mV from VCM")
        if design is not None and abs(final - design) > BIAS_BAND * design:
            faults.append(f"{name} settles at {final * 1e9:.1f} nA against {design * 1e9:.1f} nA")
        width = band if band is not None else BIAS_BAND * design
        if len(values) <= PERIOD:
            faults.append(f"{name} has {len(values)} samples, fewer than {PERIOD + 1}")
        elif abs(final - values[-1 - PERIOD]) > DRIFT * width:
            faults.append(f"{name} still moves by {abs(final - values[-1 - PERIOD]) / width:.2f} "
                          f"of its band in the last {PERIOD} cycles")
    if faults:
        raise StartupError("; ".join(faults))


def evaluate(waves):
    times = sample_times(waves)
    samples = quantities(waves, times)
    vcm = float(np.interp(times[-1], waves["time"], waves["v(vcm)"]))
    check_final(samples, vcm)
    offsets = [np.max(np.abs(values[-PERIOD:] - vcm))
               for values, _, design, _ in samples.values() if design is None]
    errors = [np.max(np.abs(values[-PERIOD:] - design)) / design
              for values, _, design, _ in samples.values() if design is not None]
    return {
        "ready": ready_time(samples, times) - RAMP_END,
        "final": {name: values[-1] for name, (values, *_) in samples.items()},
        "final_time": times[-1],
        "cm_offset": max(offsets),
        "bias_error": max(errors),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = evaluate(read_waveforms(folder / WAVEFORMS, required_columns()))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"final values at {result['final_time'] * 1e6:.2f} us")
    for name, value in result["final"].items():
        unit, scale = ("mV", 1e3) if name.endswith("_cm") else ("nA", 1e9)
        print(f"  {name:20s} {value * scale:10.3f} {unit}")
    print(f"ready_us = {result['ready'] * 1e6:.3f}")
    print(f"cm_offset_mv = {result['cm_offset'] * 1e3:.3f}")
    print(f"bias_error_pct = {result['bias_error'] * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
