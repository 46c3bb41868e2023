# ==============================================================================
# model_bench.py  model bench: block decks, parameters and figures
# ==============================================================================
"""Command bench `model`. At its corner it simulates, through the sign-off
header and netlist:

    benches/model_sampling.sp    integrator on DC inputs, nominal devices: input compression
    benches/model_path.sp        signal path, nominal devices: the loop coefficients
    benches/model_caps.sp        DAC and SAR unit capacitors, mismatch on, 20 draws
    benches/model_comparator.sp  comparator offsets, mismatch on, 20 draws
    benches/model_noise.sp       OTA output noise in the ph2 networks

and prints the model's SNDR figures. With SIGNOFF_VIN_FS set it runs only the
sampling and path decks beside benches/adc_dc.sp, two ngspice runs at once,
and prints the agreement of the model with that transistor conversion.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mahix import blocks
from mahix.adc_dc import COLUMNS as ADC_COLUMNS, FULL_SCALE, SPAN, WAVEFORMS, evaluate
from mahix.decimator import VREF
from mahix.model import (BOLTZMANN, ParameterError, Parameters, dac_levels, decimate_rows,
                         nominal, sampling_noise, simulate, sine_sndr)
from mahix.waveforms import WaveformError, read_waveforms

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = "model_parameters.json"


class BenchError(RuntimeError):
    """A deck failed or left no record."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def expand(text):
    """Bench files included from benches/ are written in place, because the
    sequencer model inside them names its image under $ROOT, which ngspice
    does not fill in."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/benches/"):
            lines.append(expand((ROOT / words[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def deck_body(name):
    """A bench deck without its title line, with $ROOT filled in."""
    text = (ROOT / "benches" / name).read_text()
    return expand(text.split("\n", 1)[1])


class Deck:
    """One ngspice run of a bench deck, started at once and read by wait()."""

    def __init__(self, folder, name, body, header, netlist=None, mismatch=False, params=(),
                 record=None):
        deck = [f"MAHIX model bench, {name}", f".include {header}"]
        if mismatch:
            # after the header, so that this value wins
            deck.append(".param MC_MM_SWITCH=1")
        deck += [f".param {key}={value}" for key, value in params]
        if netlist:
            deck.append(f".include {netlist}")
        deck.append(body)
        path = folder / f"{name}.sp"
        path.write_text("\n".join(deck))
        self.folder, self.name, self.record = folder, name, record
        self.log = folder / f"{name}.log"
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                            stdout=handle, stderr=subprocess.STDOUT)

    def wait(self):
        status = self.process.wait()
        text = self.log.read_text(errors="replace")
        if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{self.name}: ngspice failed (exit {status}), see {self.log}")
        if self.record and not (self.folder / self.record).is_file():
            raise BenchError(f"{self.name}: ngspice wrote no {self.record}, see {self.log}")
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_deck(folder, name, body, header, netlist=None, mismatch=False, params=(), record=None):
    deck = Deck(folder, name, body, header, netlist, mismatch, params, record)
    try:
        return deck.wait()
    finally:
        deck.stop()


def printed(text, name):
    match = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
    if len(match) != 1:
        raise BenchError(f"expected one '{name} = value' line, found {len(match)}")
    try:
        return float(match[0])
    except ValueError:
        raise BenchError(f"{name} = {match[0]} is not a number") from None


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def drawn_weights(units):
    """Feedback-DAC unit weights that the drawn sizes give, P and N sides averaged."""
    areas = np.array([np.mean([sum(w * l for w, l in units[("dac", side, unit)]) for side in "pn"])
                      for unit in range(blocks.UNITS)])
    return (areas / areas.sum()).tolist()


def path_parameters(folder, header, netlist, drawn, held=None):
    run_deck(folder, "model_path", deck_body("model_path.sp"), header, netlist,
             record="model_path.txt")
    rows = blocks.path_cycles(folder / "model_path.txt")
    # the path runs with nominal devices, so its DAC returns the drawn levels
    feedback = dac_levels([drawn], VREF)[0]
    return blocks.fit_path(rows, feedback, **(held or {}))


def sampling_compression(folder, header, netlist, drawn):
    """Input compression b3 and b5 from the integrator alone on DC inputs, nominal devices."""
    feedback = dac_levels([drawn], VREF)[0]
    inputs = blocks.sampling_inputs()
    codes = blocks.sampling_codes(inputs, feedback)
    (folder / "model_sampling_stimulus.sp").write_text(blocks.sampling_stimulus(inputs, codes))
    run_deck(folder, "model_sampling", deck_body("model_sampling.sp"), header, netlist,
             record="model_sampling.txt")
    rows = blocks.sampling_cycles(folder / "model_sampling.txt", inputs)
    return blocks.fit_sampling(rows, codes[blocks.SAMPLING_WARMUP:], feedback)


def report_compression(compression, path):
    print(f"input sampling b3 {compression['b3']:+.4e}, b5 {compression['b5']:+.4e} over "
          f"{compression['cycles']} inputs to {compression['span'] * 1e3:.0f} mV, "
          f"fit rms {compression['rms'] * 1e6:.2f} uV")
    # not carried by the model: a feedback gain apart from the input gain moves the
    # converter's gain only
    print(f"input sampling feedback gain against input gain {compression['dac_gain'] - 1:+.3e}")
    print(f"path record b3 {path['b3_path']:+.4e}, held at the sampling values")


def unit_draws(folder, header, units):
    text, keys = blocks.caps_units_file(units)
    (folder / "model_caps_units.sp").write_text(text)
    run_deck(folder, "model_caps", deck_body("model_caps.sp"), header, mismatch=True,
             record="model_caps.raw")
    return blocks.measure_caps(folder / "model_caps.raw", keys)


def comparator_draws(folder, header, netlist):
    run_deck(folder, "model_comparator", deck_body("model_comparator.sp"), header, netlist,
             mismatch=True, record="model_comparator.dat")
    return blocks.measure_comparator(folder / "model_comparator.dat")


def ota_noise(folder, header, netlist):
    text = run_deck(folder, "model_noise", deck_body("model_noise.sp"), header, netlist)
    return {name: printed(text, name)
            for name in ("int_noise_v", "int_gain", "add_noise_v", "add_gain")}


def weights(units, block, bits):
    """Unit weights of each draw, P and N sides averaged."""
    rows = []
    for draw in range(blocks.DRAWS):
        sizes = np.array([np.mean([sum(units[(draw, block, side, bit)]) for side in "pn"])
                          for bit in bits])
        rows.append((sizes / sizes.sum()).tolist())
    return rows


def mean_unit(units, block, bit):
    return float(np.mean([value for (draw, name, side, key), values in units.items()
                          if name == block and key == bit for value in values]))


def assemble(path, temperature, corner, units=None, offsets=None, noise=None, drawn=None):
    """Model parameters from the block results; the drawn DAC where no draws are given."""
    parameters = Parameters(corner=corner, temperature=temperature,
                            **{key: path[key] for key in
                               ("a", "b", "b3", "b5", "c0", "s", "h", "g", "q", "c1", "k", "gamma",
                                "e0")})
    if drawn is not None:
        parameters.dac_weights = [drawn]
    notes = {"fit_rms_v": path["rms"], "path_cycles": path["cycles"]}
    if units is not None:
        parameters.dac_weights = weights(units, "dac", range(blocks.UNITS))
        parameters.sar_weights = weights(units, "sar", (2, 1, 0))
        parameters.offsets = [float(value) for value in offsets]
    if noise is not None:
        kt = BOLTZMANN * (temperature + 273.15)
        unit = mean_unit(units, "dac", 0)
        cq = mean_unit(units, "sar", "d")
        top = 7 * cq / path["gamma"]
        beta = 1 / noise["int_gain"]
        integrator_ota = noise["int_noise_v"] * (1 - beta)
        sampling = (path["b"] * sampling_noise(temperature, unit)) ** 2
        adder_reset = 2 * kt * (2 * cq) / cq ** 2
        parameters.noise_integrator = float(np.sqrt(integrator_ota ** 2 + sampling))
        # The adder relation leaves a residual that depends on the signal; it is
        # carried as white noise on Va.
        residual = path["rms"]["adder"]
        parameters.noise_adder = float(np.sqrt(noise["add_noise_v"] ** 2 + 2 * kt / top
                                               + adder_reset + residual ** 2))
        parameters.noise_residue = float(np.sqrt(2 * kt / cq))
        notes.update({
            "integrator_ota_v": integrator_ota, "integrator_ktc_v": float(np.sqrt(sampling)),
            "adder_ota_v": noise["add_noise_v"], "top_plate_ktc_v": float(np.sqrt(2 * kt / top)),
            "adder_reset_ktc_v": float(np.sqrt(adder_reset)), "adder_fit_residual_v": residual,
            "unit_f": unit, "sar_unit_f": cq, "beta_integrator": beta,
            "ota_noise": "estimate from .noise in each OTA's ph2 network, integrated "
                         "from 1 kHz to 1 GHz; ngspice has no periodic noise analysis"})
    parameters.notes = notes
    return parameters.check()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def report_parameters(parameters):
    for name in ("a", "b", "b3", "b5", "c0", "s", "h", "g", "q", "c1", "k", "gamma", "e0"):
        print(f"parameter {name} {getattr(parameters, name):+.6f}")
    for name, value in parameters.notes.get("fit_rms_v", {}).items():
        print(f"fit rms {name} {value * 1e3:.4f} mV")
    print(f"coefficient c = {parameters.g * parameters.b / parameters.gamma:.4f}")


def sndr_figures(parameters, drawn=None):
    draws = range(parameters.draws)
    with_dac = sine_sndr(parameters, 128, draws)
    ideal_dac = sine_sndr(parameters, 128, draws, ideal_dac=True)
    short = sine_sndr(parameters, 32, draws)
    nominal_128 = sine_sndr(nominal(parameters, drawn), 128, [0])[0]
    offsets = np.asarray(parameters.offsets)
    print("OTA noise terms are estimates from .noise (no periodic noise analysis in ngspice)")
    print(f"noise per cycle: integrator {parameters.noise_integrator * 1e6:.1f} uV, "
          f"adder {parameters.noise_adder * 1e6:.1f} uV, residue {parameters.noise_residue * 1e6:.1f} uV")
    print(f"comparator offset sigma {offsets.std() * 1e3:.3f} mV, worst {np.abs(offsets).max() * 1e3:.3f} mV")
    for index, (value, ideal) in enumerate(zip(with_dac, ideal_dac)):
        print(f"draw {index + 1:2d}: OSR 128 {value:.2f} dB, ideal DAC {ideal:.2f} dB, OSR 32 {short[index]:.2f} dB")
    # Inside the converter the Vi step is nearly collinear with E, so this h trades
    # against q. The residue_return bench measures h directly.
    print(f"path fit h {parameters.h:.5f}, q {parameters.q:+.5f}")
    median = float(np.median(with_dac))
    median_ideal = float(np.median(ideal_dac))
    print(f"sndr_osr128_ideal_dac_db = {median_ideal:.3f}")
    print(f"dac_mismatch_share_db = {median_ideal - median:.3f}")
    print(f"sndr_osr128_worst_db = {with_dac.min():.3f}")
    print(f"sndr_osr128_db = {median:.3f}")
    print(f"sndr_osr32_db = {float(np.median(short)):.3f}")
    print(f"sndr_osr128_nominal_db = {nominal_128:.3f}")


def start_conversion(folder, header, netlist, vin_fs):
    """The adc_dc deck with nominal devices, running while the path is simulated."""
    return Deck(folder, "adc_dc", deck_body("adc_dc.sp"), header, netlist,
                params=[("vin_fs", vin_fs)], record=WAVEFORMS)


def agreement(folder, conversion, parameters, vin_fs):
    """The model's second conversion against the adc_dc deck's."""
    conversion.wait()
    x = vin_fs * FULL_SCALE
    result = evaluate(read_waveforms(folder / WAVEFORMS, ADC_COLUMNS), x)
    frame = np.array(result["frame"])
    codes = simulate(parameters, np.full((1, len(frame)), x), noise=False)[0]
    model = float(decimate_rows(codes[None, :], parameters.vref)[0])
    print("transistor codes " + " ".join(map(str, frame)))
    print("model codes      " + " ".join(map(str, codes)))
    print(f"x_hat transistors {result['x_hat'] * 1e3:.4f} mV, model {model * 1e3:.4f} mV, "
          f"input {x * 1e3:.4f} mV")
    print(f"codes_agree = {int(np.sum(codes == frame))}")
    print(f"dc_agreement_pct = {abs(model - result['x_hat']) / SPAN * 100:.5f}")


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1
    vin_fs = os.environ.get("SIGNOFF_VIN_FS")
    conversion = None
    try:
        if vin_fs is not None:
            vin_fs = float(vin_fs)
        units = blocks.netlist_units(Path(netlist).read_text())
        drawn = drawn_weights(units)
        # The conversion does not depend on the path, so the two decks run at once.
        if vin_fs is not None:
            conversion = start_conversion(folder, header, netlist, vin_fs)
        compression = sampling_compression(folder, header, netlist, drawn)
        path = path_parameters(folder, header, netlist, drawn,
                               {name: compression[name] for name in ("b3", "b5")})
        if vin_fs is not None:
            parameters = assemble(path, temperature, corner, drawn=drawn)
            parameters.notes["input_sampling"] = compression
            parameters.save(folder / PARAMETERS)
            report_compression(compression, path)
            report_parameters(parameters)
            agreement(folder, conversion, parameters, vin_fs)
            return 0
        draws = unit_draws(folder, header, units)
        offsets = comparator_draws(folder, header, netlist)
        noise = ota_noise(folder, header, netlist)
        parameters = assemble(path, temperature, corner, draws, offsets, noise)
        parameters.notes["input_sampling"] = compression
        parameters.save(folder / PARAMETERS)
        report_compression(compression, path)
        report_parameters(parameters)
        sndr_figures(parameters, drawn)
    except (BenchError, blocks.BlockError, ParameterError, WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if conversion is not None:
            conversion.stop()
    return 0


if __name__ == "__main__":
    sys.exit(main())
