# ==============================================================================
# model.py  behavioural model of the MAHIX loop with measured block parameters
# ==============================================================================
"""The loop of ``mahix.loop`` with one term for each effect that the block
benches measure. For counted cycle n of a conversion (Vi = E = 0 before it):

    Vi[n] = a Vi[n-1] + b (x[n-1] - Di[n-1]) + b3 x[n-1]^3    integrator, leakage a,
            + b5 x[n-1]^5 + c0 + ni[n]                       input compression b3, b5
    Vs[n] = Vi[n] - s (Vi[n] - Vi[n-1])                        Vi at the top-plate opening
    Va[n] = h E[n-1] - g Vs[n] + q (Vi[n] - Vi[n-1])           adder, returns h = 1 - eps of E,
            + c1 + na[n]                                       lags the step of Vi by q
    u[n]  = x[n] - k Va[n] / gamma                             SAR input
    D[n]  = floor of u[n] + offset / gamma on the SAR levels   comparator offset
    E[n]  = k Va[n] + gamma (Ds[D[n]] - x[n]) + e0 + nd[n]     held residue
    Di[k] = VREF sum_j w_j (+1 if j < k else -1)                feedback DAC, unit weights w_j

Ds are the SAR's own levels, from its bit weights, so its mismatch shows in the
residue. The noise terms are white and Gaussian, drawn from one seeded
generator: ni holds the integrator OTA's sampled noise and the kT/C of the
input and reference sampling, na the adder OTA's and the kT/C of the top
plates and of the adder reset, nd the kT/C of the residue hold. The OTA terms
are estimates from .noise in each OTA's ph2 network, because ngspice has no
periodic noise analysis and its devices are silent in transient.
"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np

from mahix.decimator import LEVELS, VREF, step

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.45
SPAN = 2 * FULL_SCALE
CYCLE = 961.5e-9
SEED = 20261221
UNITS = LEVELS - 1


def sampling_noise(temperature, capacitance, units=UNITS):
    """Differential kT/C of sampling VIN and the references on units of C each, volts.

    Both sides sample in both phases, so the input-referred variance is 4 kT / (units C).
    """
    return float(np.sqrt(4 * BOLTZMANN * (temperature + 273.15) / (units * capacitance)))


class ParameterError(ValueError):
    """A parameter file is missing, garbled or out of range."""


@dataclass
class Parameters:
    corner: str = "ideal"
    temperature: float = 27.0
    a: float = 1.0
    b: float = 7 / 8
    b3: float = 0.0
    b5: float = 0.0
    c0: float = 0.0
    s: float = 0.0
    h: float = 1.0
    g: float = 1.0
    q: float = 0.0
    c1: float = 0.0
    k: float = 1.0
    gamma: float = 7 / 8
    e0: float = 0.0
    vref: float = VREF
    dac_weights: list = field(default_factory=lambda: [[1 / UNITS] * UNITS])
    sar_weights: list = field(default_factory=lambda: [[4 / 7, 2 / 7, 1 / 7]])
    offsets: list = field(default_factory=lambda: [0.0])
    noise_integrator: float = 0.0
    noise_adder: float = 0.0
    noise_residue: float = 0.0
    notes: dict = field(default_factory=dict)

    @property
    def draws(self):
        return len(self.dac_weights)

    def check(self):
        ranges = {"a": (0.9, 1.01), "b": (0.5, 1.2), "b3": (-0.05, 0.05), "b5": (-0.5, 0.5), "s": (-0.2, 0.5),
                  "h": (0.8, 1.2), "g": (0.5, 1.5), "q": (-0.2, 0.2), "k": (0.8, 1.2),
                  "gamma": (0.5, 1.0)}
        for name, (low, high) in ranges.items():
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and low <= value <= high):
                raise ParameterError(f"{name} = {value!r} lies outside {low} to {high}")
        for name in ("noise_integrator", "noise_adder", "noise_residue"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and 0 <= value < 0.05):
                raise ParameterError(f"{name} = {value!r} is not a noise in volts")
        dac = np.asarray(self.dac_weights, dtype=float)
        sar = np.asarray(self.sar_weights, dtype=float)
        offsets = np.asarray(self.offsets, dtype=float)
        if dac.ndim != 2 or dac.shape[1] != UNITS or np.any(np.abs(dac * UNITS - 1) > 0.05):
            raise ParameterError("feedback DAC weights must be rows of seven near 1/7")
        if sar.shape != (dac.shape[0], 3) or offsets.shape != (dac.shape[0],):
            raise ParameterError("SAR weights and offsets must have one row for each DAC draw")
        if np.any(np.abs(sar * 7 / np.array([4, 2, 1]) - 1) > 0.05) or np.any(np.abs(offsets) > 0.05):
            raise ParameterError("SAR weights or comparator offsets out of range")
        return self

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    known = Parameters.__dataclass_fields__
    unknown = set(data) - set(known)
    missing = set(known) - set(data)
    if unknown or missing:
        raise ParameterError(f"{path}: unknown {sorted(unknown)}, missing {sorted(missing)}")
    return Parameters(**data).check()


def nominal(parameters, drawn=None):
    """The same parameters with nominal devices: drawn unit weights, no offset."""
    values = dict(vars(parameters))
    values.update(dac_weights=[drawn or [1 / UNITS] * UNITS],
                  sar_weights=[[4 / 7, 2 / 7, 1 / 7]], offsets=[0.0])
    return Parameters(**values)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def dac_levels(weights, vref):
    """Feedback levels Di[k], k = 0..7, for rows of unit weights."""
    weights = np.atleast_2d(weights)
    signs = np.array([[1.0 if unit < code else -1.0 for unit in range(UNITS)]
                      for code in range(LEVELS)])
    return vref * weights @ signs.T


def sar_levels(weights, vref):
    """SAR levels Ds[k] for rows of bit weights (bit 2, 1, 0)."""
    weights = np.atleast_2d(weights)
    bits = np.array([[(code >> bit & 1) * 2 - 1 for bit in (2, 1, 0)] for code in range(LEVELS)])
    return vref * weights @ bits.T / weights.sum(axis=1, keepdims=True)


def simulate(parameters, x, draws=None, ideal_dac=False, noise=True, seed=SEED):
    """Codes of conversions run side by side.

    x holds one row of M input values a conversion; draws gives each row its
    mismatch draw (default: draw 0 for all).
    """
    p = parameters
    x = np.atleast_2d(np.asarray(x, dtype=float))
    rows, m = x.shape
    draws = np.zeros(rows, dtype=int) if draws is None else np.asarray(draws, dtype=int)
    weights = np.asarray(p.dac_weights)[draws]
    if ideal_dac:
        weights = np.full_like(weights, 1 / UNITS)
    feedback = dac_levels(weights, p.vref)
    sar = sar_levels(np.asarray(p.sar_weights)[draws], p.vref)
    offset = np.asarray(p.offsets)[draws]
    generator = np.random.default_rng(seed)
    scale = 1.0 if noise else 0.0

    integrator = np.zeros(rows)
    previous = np.zeros(rows)
    residue = np.zeros(rows)
    codes = np.zeros((rows, m), dtype=int)
    lanes = np.arange(rows)
    for n in range(m):
        seen = integrator - p.s * (integrator - previous)
        adder = (p.h * residue - p.g * seen + p.q * (integrator - previous) + p.c1
                 + scale * p.noise_adder * generator.standard_normal(rows))
        sample = x[:, n]
        u = sample - p.k * adder / p.gamma
        code = np.sum(sar[:, 1:] <= (u + offset / p.gamma)[:, None], axis=1)
        residue = (p.k * adder + p.gamma * (sar[lanes, code] - sample) + p.e0
                   + scale * p.noise_residue * generator.standard_normal(rows))
        previous = integrator
        integrator = (p.a * integrator + p.b * (sample - feedback[lanes, code])
                      + p.b3 * sample ** 3 + p.b5 * sample ** 5 + p.c0
                      + scale * p.noise_integrator * generator.standard_normal(rows))
        codes[:, n] = code
    return codes


def decimate_rows(codes, vref=VREF):
    """Decimated value of each row of codes."""
    codes = np.atleast_2d(codes)
    m = codes.shape[1]
    levels = (2 * codes - (LEVELS - 1)) / (LEVELS - 1) * vref
    second = np.cumsum(np.cumsum(levels, axis=1), axis=1)[:, -1]
    return 2 * second / (m * (m + 1)) + step(vref) / (m * (m + 1))


def convert_dc(x, osr, parameters, draw=0, noise=False):
    """Decimated value of one conversion of a DC input, volts."""
    codes = simulate(parameters, np.full((1, osr), float(x)), draws=[draw], noise=noise)
    return float(decimate_rows(codes, parameters.vref)[0])


# ------------------------------------------------------------------------------
# Sine test
# ------------------------------------------------------------------------------

SINE_BINS = {128: 61, 32: 13}
CONVERSIONS = 1024


def sine_inputs(osr, amplitude, conversions=CONVERSIONS):
    """Input of every counted cycle for a coherent sine, and its frequency."""
    period = (osr + 2) * CYCLE
    frequency = SINE_BINS[osr] / (conversions * period)
    starts = np.arange(conversions)[:, None] * period
    cycles = (2 + np.arange(osr))[None, :] * CYCLE
    return amplitude * np.sin(2 * np.pi * frequency * (starts + cycles)), frequency


def sndr_db(values, signal_bin):
    """SNDR over the whole Nyquist band of the output rate, DC left out."""
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    return float(10 * np.log10(signal / rest))


def sine_sndr(parameters, osr, draws, ideal_dac=False, noise=True, amplitude_dbfs=-1.0,
              conversions=CONVERSIONS):
    """SNDR of a -1 dBFS sine for each draw, dB."""
    x, _ = sine_inputs(osr, FULL_SCALE * 10 ** (amplitude_dbfs / 20), conversions)
    results = []
    for draw in draws:
        codes = simulate(parameters, x, draws=np.full(conversions, draw), ideal_dac=ideal_dac,
                         noise=noise, seed=SEED + draw)
        results.append(sndr_db(decimate_rows(codes, parameters.vref), SINE_BINS[osr]))
    return np.array(results)


def schreier_fom_db(sndr, osr, power):
    """SNDR + 10 log10(bandwidth / power), bandwidth half the output rate."""
    bandwidth = 1 / ((osr + 2) * CYCLE) / 2
    return sndr + 10 * np.log10(bandwidth / power)
