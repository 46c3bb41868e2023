# ==============================================================================
# records.py  OSR 128 transfer and offset and gain records
# ==============================================================================
"""Tables of the long records, decimated again from the code file of each run.

The dc_error_pct that the post printed must agree with the value decimated
here, so that a frame chosen differently by the two is caught.
"""

import argparse
import csv
import datetime
import hashlib
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mahix import documents, sine
from mahix.adc_dc import FULL_SCALE, SPAN
from mahix.configs import load_toml
from mahix.decimator import VREF, decimate, read_codes, split_frames
from mahix.documents import list_table, paragraph

SHARED_KEYS     = ("spice", "library", "cell")
SHARED_BENCHES  = ("adc_dc",)
READ_BY_RUNS    = ["analog", "benches/adc_dc.sp", "benches/adc_osr128.sp", "benches/adc_sine.sp",
                   "benches/adc_stimulus.sp", "benches/adc_channel.sp", "benches/mahix_records.toml", "build/gds/mahix_quantizer.gds",
                   "build/seq/mahix_seq_cosim.vvp", "build/seq/mahix_seq_cut_cosim.vvp", "mahix/adc_dc.py", "mahix/decimator.py",
                   "mahix/sine.py", "mahix/waveforms.py"]
STAMP           = "sources.sha256"

OSR128_BENCH    = "adc_osr128"
OSR128_CODES    = "adc_osr128_codes.txt"
OSR128_INPUTS   = (-0.9, -0.45, 0.1, 0.45, 0.8)
MISMATCH_BENCH  = "adc_dc"
MISMATCH_CODES  = "adc_dc_codes.txt"
SINE_BENCH      = "adc_sine{osr}"
RECORDS_CONFIG  = "benches/mahix_records.toml"

NETLIST         = ("The quantizer core was extracted from its layout (C only), and every other block"
                   " was simulated as a schematic.")


class RecordsError(ValueError):
    """A configuration, a run folder, a code file or the document can't be used."""


# ------------------------------------------------------------------------------
# Configurations in step
# ------------------------------------------------------------------------------

def load_config(path):
    return load_toml(path, RecordsError)


def benches(config):
    return {bench.get("name"): bench for bench in config.get("bench", [])}


def check(main_path, records_path):
    main = load_config(main_path)
    records = load_config(records_path)
    unlike = [f"[{key}]" for key in SHARED_KEYS if main.get(key) != records.get(key)]
    unlike += [f"bench {name}" for name in SHARED_BENCHES
               if name not in benches(main) or benches(main)[name] != benches(records).get(name)]
    if unlike:
        raise RecordsError(f"{records_path} differs from {main_path} in " + ", ".join(unlike))


def corner_conditions(name, config_path=RECORDS_CONFIG):
    """Process, supply and temperature of a corner of the records configuration, as printed."""
    corners = {corner.get("name"): corner for corner in load_config(config_path).get("corner", [])}
    if name not in corners:
        raise RecordsError(f"{config_path} has no corner {name}")
    corner = corners[name]
    try:
        return f"{name}, {float(corner['vdd']):g} V, {float(corner['temp']):g} C"
    except (KeyError, TypeError, ValueError):
        raise RecordsError(f"{config_path}: corner {name} lacks a supply or a temperature") from None


# ------------------------------------------------------------------------------
# Files read by the runs
# ------------------------------------------------------------------------------

def git(root, *arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordsError(f"git {' '.join(arguments)}: {error}") from error


def inputs_digest(root="."):
    root = Path(root)
    files = []
    for name in READ_BY_RUNS:
        path = root / name
        if path.is_dir():
            files += sorted(item for item in path.rglob("*") if item.is_file())
        elif path.is_file():
            files.append(path)
        else:
            raise RecordsError(f"{path} is missing")
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def stamp(run_folder, root="."):
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STAMP).write_text(f"{inputs_digest(root)}\n{datetime.date.today().isoformat()}\n")


def stamp_date(run_folder):
    """Date of a stamp whose digest is not checked, for runs described by hand."""
    stamped = Path(run_folder) / STAMP
    lines = stamped.read_text().split() if stamped.is_file() else []
    if len(lines) != 2:
        raise RecordsError(f"{stamped} is missing or holds no date")
    return lines[1]


def provenance(run_folder, root="."):
    """Date and sources of a run, whose inputs must not have changed since its stamp."""
    stamped = Path(run_folder) / STAMP
    if not stamped.is_file():
        raise RecordsError(f"{stamped} is missing, so the sources of the run are unknown")
    lines = stamped.read_text().split()
    if len(lines) != 2:
        raise RecordsError(f"{stamped}: expected a digest and a date")
    digest, date = lines
    if digest != inputs_digest(root):
        raise RecordsError(f"files read by the runs changed after {stamped} was written")
    commit = git(root, "rev-parse", "--short", "HEAD")
    tracked = [name for name in READ_BY_RUNS if not name.startswith("build/")]
    if git(root, "status", "--porcelain", "--", *tracked):
        return date, f"the working tree over commit {commit}"
    return date, f"commit {commit}"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folders(run_folder, bench):
    """Run folders of a bench under one or more ``signoff sim`` output folders."""
    return sorted(path for path in Path(run_folder).rglob(f"spec/{bench}/*") if path.is_dir())


def condition(folder, name):
    match = re.search(rf"(?:^|_){name}_(-?\d+(?:\.\d+)?)(?:_|$)", Path(folder).name)
    if not match:
        raise RecordsError(f"{folder}: no {name} in the folder name")
    return float(match.group(1))


def printed_figure(path, name):
    """The last value printed as ``name = number`` in a log."""
    path = Path(path)
    if not path.is_file():
        raise RecordsError(f"{path} is missing")
    values = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(), flags=re.MULTILINE)
    if not values:
        raise RecordsError(f"{path}: no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise RecordsError(f"{path}: {name} = {values[-1]} is not a number") from None


def frames_of(path, osr, count):
    try:
        codes, marks = read_codes(path)
        frames = split_frames(codes, marks, osr)
    except ValueError as error:
        raise RecordsError(str(error)) from None
    if len(frames) != count:
        raise RecordsError(f"{path}: {len(frames)} complete frames of {osr}, expected {count}")
    return frames


def agree(folder, error_pct):
    """The post's own figure must be the error decimated here, as printed."""
    printed = printed_figure(Path(folder) / "post.log", "dc_error_pct")
    if abs(printed - abs(error_pct)) > 6e-6:
        raise RecordsError(f"{folder}: post printed dc_error_pct = {printed}, "
                           f"the code file gives {abs(error_pct):.5f}")


# ------------------------------------------------------------------------------
# OSR 128 transfer
# ------------------------------------------------------------------------------

def osr128_point(folder):
    """Input, decimated value and signed error in % of the span of one run."""
    vin_fs = condition(folder, "vin_fs")
    x = vin_fs * FULL_SCALE
    (frame,) = frames_of(Path(folder) / OSR128_CODES, 128, 1)
    x_hat = decimate(frame, VREF)
    error_pct = (x_hat - x) / SPAN * 100
    agree(folder, error_pct)
    return {"vin_fs": vin_fs, "x": x, "x_hat": x_hat, "error_pct": error_pct}


def model_values(path, inputs):
    # imported here, so that the records need the model module only with --model
    try:
        from mahix import model
    except ImportError as error:
        raise RecordsError(f"the model can't be imported: {error}") from error
    try:
        parameters = model.load_parameters(path)
        return [float(model.convert_dc(x, 128, parameters)) for x in inputs]
    except (OSError, ValueError, KeyError) as error:
        raise RecordsError(f"{path}: {error}") from error


def fit_transfer(inputs, outputs):
    """Least-squares line: offset, gain error in % and the residual of largest magnitude."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(set(inputs.tolist())) < 2:
        raise RecordsError("a line needs two inputs")
    gain, offset = np.polyfit(inputs, outputs, 1)
    residuals = outputs - (offset + gain * inputs)
    return float(offset), float((gain - 1) * 100), float(residuals[np.argmax(np.abs(residuals))])


def osr128_points(run_folder, inputs=OSR128_INPUTS, model=None):
    """One entry for each input, with the failure text where there is no figure."""
    found = {}
    for folder in run_folders(run_folder, OSR128_BENCH):
        found.setdefault(condition(folder, "vin_fs"), []).append(folder)
    points = []
    for vin_fs in inputs:
        point = {"vin_fs": vin_fs, "x": vin_fs * FULL_SCALE, "x_hat": None, "error_pct": None,
                 "model": None, "failure": None}
        folders = found.get(vin_fs, [])
        if len(folders) != 1:
            point["failure"] = "not run" if not folders else f"{len(folders)} runs"
        else:
            try:
                point.update(osr128_point(folders[0]))
            except RecordsError as error:
                point["failure"] = str(error).replace(f"{folders[0]}/", "")
        points.append(point)
    if model is not None:
        for point, value in zip(points, model_values(model, [point["x"] for point in points])):
            point["model"] = value
    return points


# ------------------------------------------------------------------------------
# Offset and gain
# ------------------------------------------------------------------------------

def fit_line(inputs, outputs):
    """Offset (the line's value at 0) and gain error in % through two points."""
    (x_first, x_second), (y_first, y_second) = inputs, outputs
    if x_first == x_second:
        raise RecordsError("two conversions at one input give no gain")
    gain = (y_second - y_first) / (x_second - x_first)
    return y_first - gain * x_first, (gain - 1) * 100


def summary(values):
    """Mean, sample standard deviation and the value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise RecordsError(f"{len(values)} samples give no spread")
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "worst": float(values[np.argmax(np.abs(values))])}


def sample_number(folder):
    match = re.search(r"(?:^|_)sample_(\d+)(?:_|$)", Path(folder).name)
    if not match:
        raise RecordsError(f"{folder}: no sample number in the folder name")
    return int(match.group(1))


def mismatch_sample(folder):
    """Both conversions of one adc_dc run, and the line through them."""
    vin_fs = condition(folder, "vin_fs")
    inputs = (-np.sign(vin_fs) * FULL_SCALE, vin_fs * FULL_SCALE)
    frames = frames_of(Path(folder) / MISMATCH_CODES, 32, 2)
    outputs = [decimate(frame, VREF) for frame in frames]
    agree(folder, (outputs[1] - inputs[1]) / SPAN * 100)
    offset, gain_error_pct = fit_line(inputs, outputs)
    return {"inputs": inputs, "outputs": outputs, "offset": offset, "gain_error_pct": gain_error_pct}


def mismatch_samples(run_folder, count):
    """One entry for each sample from 1 to count, with the failure text where there is no figure."""
    found = {}
    for folder in run_folders(run_folder, MISMATCH_BENCH):
        found.setdefault(sample_number(folder), []).append(folder)
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise RecordsError(f"{run_folder}: samples {extra} beyond the {count} expected")
    samples = []
    for number in range(1, count + 1):
        sample = {"sample": number, "inputs": None, "outputs": None, "offset": None,
                  "gain_error_pct": None, "failure": None}
        folders = found.get(number, [])
        if len(folders) != 1:
            sample["failure"] = "not run" if not folders else f"{len(folders)} runs"
        else:
            try:
                sample.update(mismatch_sample(folders[0]))
            except RecordsError as error:
                sample["failure"] = str(error).replace(f"{folders[0]}/", "")
        samples.append(sample)
    return samples


# ------------------------------------------------------------------------------
# Sine record
# ------------------------------------------------------------------------------

def sine_conversion(folder, osr):
    """Decimated value and input samples of one conversion of the record."""
    (frame,) = frames_of(Path(folder) / f"{sine.NAME}_codes.txt", osr, 1)
    x_hat = decimate(frame, VREF)
    printed = printed_figure(Path(folder) / "post.log", "x_hat_mv")
    if abs(printed - x_hat * 1e3) > 6e-5:
        raise RecordsError(f"{folder}: post printed x_hat_mv = {printed}, the code file gives {x_hat * 1e3:.5f}")
    try:
        samples = sine.read_samples(Path(folder) / f"{sine.NAME}_samples.txt", osr)
    except sine.SineError as error:
        raise RecordsError(str(error)) from None
    return x_hat, samples


def sine_conversions(run_folder, osr, length=sine.LENGTH):
    """Every conversion of the record, in its place; a missing one fails."""
    found = {}
    for folder in run_folders(run_folder, SINE_BENCH.format(osr=osr)):
        found.setdefault(int(condition(folder, "place")), []).append(folder)
    extra = sorted(set(found) - set(range(length)))
    if extra:
        raise RecordsError(f"{run_folder}: places {extra} beyond the {length} of the record")
    values, inputs, failures = [], [], []
    for place in range(length):
        folders = found.get(place, [])
        if len(folders) != 1:
            failures.append(f"place {place}: " + ("not run" if not folders else f"{len(folders)} runs"))
            continue
        try:
            x_hat, samples = sine_conversion(folders[0], osr)
        except RecordsError as error:
            failures.append(f"place {place}: {error}")
            continue
        values.append(x_hat)
        inputs.append(samples)
    if failures:
        raise RecordsError("; ".join(failures))
    return np.array(values), np.array(inputs)


def sine_figures(values, inputs, osr, parameters=None):
    try:
        model = sine.model_values(inputs, osr, parameters)
        return sine.figures(values), sine.figures(model), model
    except sine.SineError as error:
        raise RecordsError(str(error)) from None


def nominal_parameters(path, corner):
    """Block parameters of a model-bench run at the record's corner, at ideal DAC and SAR
    levels and without comparator offset, as the nominal devices of the record have them."""
    try:
        from mahix import model as loop_model
        parameters = loop_model.load_parameters(path)
    except (ImportError, ValueError) as error:
        raise RecordsError(f"{path}: {error}") from error
    if parameters.corner != corner:
        raise RecordsError(f"{path} holds parameters of corner {parameters.corner}, not {corner}")
    return loop_model.nominal(parameters).check()


def sine_name(osr, corner):
    return f"sine{osr}_{corner}"


def render_sine(run_folder, osr, corner, measured, modelled, inputs, date, source, model=None,
                model_source=None):
    record = sine_name(osr, corner)
    lines = [marker("begin", record),
             f".. Generated by mahix/records.py from {run_folder}; `make records-sine{osr}"
             f" SINE_CORNER={corner}` rewrites it.",
             ""]
    period = (osr + 2) * 8 / 8.32e6
    frequency = sine.SIGNAL_BIN / (sine.LENGTH * period)
    if model is None:
        model_sentence = "The model column is the ideal loop of ``mahix.model``, without block parameters."
    else:
        origin = f" from {model_source}" if model_source else ""
        model_sentence = (f"The model column is ``mahix.model`` with the block parameters in ``{model}``"
                          f"{origin}, at ideal DAC and SAR levels, without comparator offset and with its"
                          " noise left out.")
    lines += paragraph(*run_sentences(SINE_BENCH.format(osr=osr), date, source, corner_conditions(corner)),
                       f"The record holds {sine.LENGTH} consecutive OSR {osr} conversions of a sine of"
                       f" {frequency:.1f} Hz (bin {sine.SIGNAL_BIN}) and {np.abs(inputs).max() * 1e3:.1f} mV"
                       " peak, each conversion its own run from reset with the sine advanced by its place"
                       " in the record. The devices are noiseless in a transient, so the figures hold"
                       " quantization, settling and nonlinearity alone.",
                       model_sentence,
                       "The spectrum is the FFT of the decimated values with DC left out, and the figures"
                       " are given in the following table.")
    lines.append("")
    rows = [["SNDR (dB)", number(measured["sndr_db"], 2), number(modelled["sndr_db"], 2)],
            ["Second harmonic (dBc)", number(measured["hd2_dbc"], 2), number(modelled["hd2_dbc"], 2)],
            ["Third harmonic (dBc)", number(measured["hd3_dbc"], 2), number(modelled["hd3_dbc"], 2)],
            ["Amplitude (mV)", number(measured["amplitude_v"] * 1e3, 3),
             number(modelled["amplitude_v"] * 1e3, 3)]]
    lines += list_table(["Figure", "Transistors", "Model"], rows)
    lines += ["", marker("end", record)]
    return "\n".join(lines)


def sine_record(run_folder, document, osr, corner="tt", model=None, csv_path=None, source=None,
                model_source=None):
    date, source = (stamp_date(run_folder), source) if source else provenance(run_folder)
    values, inputs = sine_conversions(run_folder, osr)
    parameters = None if model is None else nominal_parameters(model, corner)
    measured, modelled, model_out = sine_figures(values, inputs, osr, parameters)
    write_document(document, sine_name(osr, corner),
                   render_sine(run_folder, osr, corner, measured, modelled, inputs, date, source, model,
                               model_source))
    write_csv(csv_path or Path(run_folder) / f"{sine_name(osr, corner)}.csv", ["place", "x_hat_mv", "model_mv"],
              [[place, number(value * 1e3, 6), number(other * 1e3, 6)]
               for place, (value, other) in enumerate(zip(values, model_out))])
    return measured, modelled


# ------------------------------------------------------------------------------
# Document and CSV
# ------------------------------------------------------------------------------

def marker(kind, record):
    return f".. {kind} generated {record} table"


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def run_sentences(bench, date, source, conditions="tt, 1.8 V, 27 C"):
    return (f"The runs were made on {date} with ``signoff sim`` on ``benches/mahix_records.toml``"
            f" (testbench ``{bench}``, {conditions}), from {source}.",
            NETLIST)


def render_osr128(run_folder, points, date, source, model=None):
    lines = [marker("begin", "osr128"),
             f".. Generated by mahix/records.py from {run_folder}; `make records-osr128` rewrites it.",
             ""]
    if model is None:
        model_sentence = "No model parameters were given, so the model column is empty."
    else:
        model_sentence = f"The model column is ``mahix.model.convert_dc`` with the parameters in ``{model}``."
    lines += paragraph(*run_sentences(OSR128_BENCH, date, source),
                       "Each input was converted once at OSR 128 after reset. The table below gives the"
                       " decimated value and its error, which is the decimated value less x in % of the"
                       " 0.9 V span.", model_sentence)
    lines.append("")
    rows = []
    for point in points:
        measured = ([number(point["x_hat"] * 1e3, 4), number(point["error_pct"], 5)]
                    if point["failure"] is None else [f"failed: {point['failure']}", ""])
        model_value = "" if point["model"] is None else number(point["model"] * 1e3, 4)
        rows.append([f"{point['vin_fs']:g}", number(point["x"] * 1e3, 1), *measured, model_value])
    lines += list_table(["vin_fs", "x (mV)", "Decimated (mV)", "Error (%)", "Model (mV)"], rows)
    lines.append("")
    good = [point for point in points if point["failure"] is None]
    if len(good) >= 2:
        offset, gain_error, residual = fit_transfer([point["x"] for point in good],
                                                    [point["x_hat"] for point in good])
        lines += paragraph(f"The least-squares line through the {len(good)} decimated values has an offset of"
                           f" {offset * 1e3:.4f} mV and a gain error of {gain_error:.4f} %, and the"
                           f" residual of largest magnitude is {residual * 1e3:.4f} mV.")
        lines.append("")
    lines.append(marker("end", "osr128"))
    return "\n".join(lines)


def render_offset_gain(run_folder, samples, date, source):
    good = [sample for sample in samples if sample["failure"] is None]
    lines = [marker("begin", "offset_gain"),
             f".. Generated by mahix/records.py from {run_folder}; `make records-offset-gain` rewrites it.",
             ""]
    lines += paragraph(*run_sentences(MISMATCH_BENCH, date, source),
                       "Each sample is one run with its own mismatch draw, holding two OSR 32 conversions,"
                       " the first at the opposite full scale and the second at x. The line through the"
                       " two decimated values gives the offset, which is its value at 0, and the gain"
                       " error, which is its slope less 1. The samples are listed in the following table.")
    lines.append("")
    rows = []
    for sample in samples:
        if sample["failure"] is None:
            rows.append([str(sample["sample"]), number(sample["outputs"][0] * 1e3, 4),
                         number(sample["outputs"][1] * 1e3, 4), number(sample["offset"] * 1e3, 4),
                         number(sample["gain_error_pct"], 4)])
        else:
            rows.append([str(sample["sample"]), f"failed: {sample['failure']}", "", "", ""])
    first, second = (good[0]["inputs"] if good else (None, None))
    lines += list_table(["Sample",
                         "First (mV)" if first is None else f"At {first * 1e3:.0f} mV (mV)",
                         "Second (mV)" if second is None else f"At {second * 1e3:.0f} mV (mV)",
                         "Offset (mV)", "Gain error (%)"], rows)
    lines.append("")
    if len(good) >= 2:
        offset = summary([sample["offset"] * 1e3 for sample in good])
        gain = summary([sample["gain_error_pct"] for sample in good])
        lines += paragraph(f"The statistics over the {len(good)} samples that gave a figure are given below.",
                           "Sigma is the sample standard deviation, and the worst value is the one of"
                           " largest magnitude.")
        lines.append("")
        lines += list_table(["Statistic", "Offset (mV)", "Gain error (%)"],
                            [[name.capitalize(), number(offset[name], 4), number(gain[name], 4)]
                             for name in ("mean", "sigma", "worst")])
    else:
        lines.append(f"Only {len(good)} samples gave a figure, so no statistics are given.")
    lines += ["", marker("end", "offset_gain")]
    return "\n".join(lines)


def replace_block(text, record, block):
    return documents.replace_block(text, marker("begin", record), marker("end", record), block,
                                   RecordsError)


def write_document(path, record, block):
    path = Path(path)
    path.write_text(replace_block(path.read_text(), record, block))


def write_csv(path, fields, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)


def osr128_csv(path, points):
    write_csv(path, ["vin_fs", "x_mv", "x_hat_mv", "error_pct", "model_mv", "failure"],
              [[point["vin_fs"], number(point["x"] * 1e3, 4),
                "" if point["x_hat"] is None else number(point["x_hat"] * 1e3, 6),
                number(point["error_pct"], 6),
                "" if point["model"] is None else number(point["model"] * 1e3, 6),
                point["failure"] or ""] for point in points])


def offset_gain_csv(path, samples):
    rows = []
    for sample in samples:
        if sample["failure"] is None:
            rows.append([sample["sample"], number(sample["outputs"][0] * 1e3, 6),
                         number(sample["outputs"][1] * 1e3, 6), number(sample["offset"] * 1e3, 6),
                         number(sample["gain_error_pct"], 6), ""])
        else:
            rows.append([sample["sample"], "", "", "", "", sample["failure"]])
    write_csv(path, ["sample", "first_mv", "second_mv", "offset_mv", "gain_error_pct", "failure"], rows)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def osr128_record(run_folder, document, model=None, csv_path=None, source=None):
    date, source = (stamp_date(run_folder), source) if source else provenance(run_folder)
    points = osr128_points(run_folder, model=model)
    write_document(document, "osr128", render_osr128(run_folder, points, date, source, model))
    osr128_csv(csv_path or Path(run_folder) / "osr128.csv", points)
    failed = [f"{point['vin_fs']:g}" for point in points if point["failure"]]
    if failed:
        raise RecordsError(f"no figure at vin_fs = {', '.join(failed)}")
    return points


def offset_gain_record(run_folder, document, count, csv_path=None, source=None):
    date, source = (stamp_date(run_folder), source) if source else provenance(run_folder)
    samples = mismatch_samples(run_folder, count)
    write_document(document, "offset_gain", render_offset_gain(run_folder, samples, date, source))
    offset_gain_csv(csv_path or Path(run_folder) / "offset_gain.csv", samples)
    failed = [str(sample["sample"]) for sample in samples if sample["failure"]]
    if failed:
        raise RecordsError(f"no figure from samples {', '.join(failed)}")
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahix.records")
    commands = parser.add_subparsers(dest="command", required=True)
    in_step = commands.add_parser("check")
    in_step.add_argument("main")
    in_step.add_argument("records")
    before = commands.add_parser("stamp")
    before.add_argument("run_folder")
    transfer = commands.add_parser("osr128")
    transfer.add_argument("run_folder")
    transfer.add_argument("document")
    transfer.add_argument("--model", help="model parameters file for the model column")
    transfer.add_argument("--csv")
    transfer.add_argument("--source", help="the sources of the runs, in place of the stamp's check")
    record = commands.add_parser("sine")
    record.add_argument("run_folder")
    record.add_argument("document")
    record.add_argument("--osr", type=int, choices=(32, 128), required=True)
    record.add_argument("--corner", default="tt", help="corner of the runs, a corner of the configuration")
    record.add_argument("--model", help="model parameters file of a model-bench run at that corner")
    record.add_argument("--model-source", help="the run that wrote the model parameters file")
    record.add_argument("--csv")
    record.add_argument("--source", help="the sources of the runs, in place of the stamp's check")
    spread = commands.add_parser("offset-gain")
    spread.add_argument("run_folder")
    spread.add_argument("document")
    spread.add_argument("--samples", type=int, default=20)
    spread.add_argument("--csv")
    spread.add_argument("--source", help="the sources of the runs, in place of the stamp's check")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check":
            check(arguments.main, arguments.records)
        elif arguments.command == "stamp":
            stamp(arguments.run_folder)
        elif arguments.command == "osr128":
            osr128_record(arguments.run_folder, arguments.document, arguments.model, arguments.csv,
                          arguments.source)
        elif arguments.command == "sine":
            sine_record(arguments.run_folder, arguments.document, arguments.osr, arguments.corner,
                        arguments.model, arguments.csv, arguments.source, arguments.model_source)
        else:
            offset_gain_record(arguments.run_folder, arguments.document, arguments.samples,
                               arguments.csv, arguments.source)
    except (RecordsError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
