# ==============================================================================
# datasheet.py  datasheet plots and electrical characteristics table
# ==============================================================================

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mahix import loopgain
from mahix import documents
from mahix.configs import load_toml
from mahix.documents import list_table, paragraph
from mahix.model import (CYCLE, FULL_SCALE, SEED, SINE_BINS, SPAN, ParameterError, decimate_rows,
                         load_parameters, nominal, simulate, sine_inputs, sine_sndr, sndr_db)

BEGIN         = ".. begin generated characteristics"
END           = ".. end generated characteristics"
HEADING       = "MAHIX datasheet"

CONFIG        = "signoff/mahix.toml"
DOC           = "doc"
DOCUMENT      = "datasheet.rst"
PARAMETERS    = Path("spec/model/tt/model_parameters.json")
CORE          = "mahix_quantizer"

VALUE_FIELDS  = ["row", "where", "value", "unit", "netlist"]
TABLE_FIELDS  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS      = ("schematic", "configured", "layout")

# source tag of each bench, core extracted and core as schematic
SOURCES = {
    "model":             ("model", "model"),
    "adc_dc":            ("extracted core", "schematic"),
    "startup":           ("extracted core", "schematic"),
    "quantizer_residue": ("extracted", "schematic"),
    "ota_add_loop":      ("extracted core as load", "schematic"),
    "residue_return":    ("extracted core", "schematic"),
    "comparator_memory": ("schematic", "schematic"),
    "ota_int_loop":      ("schematic", "schematic"),
    "ota_int_offset":    ("schematic", "schematic"),
    "seq_bench":         ("RTL", "RTL"),
    "seq_flow":          ("routed gates", "routed gates"),
}

AMPLITUDES_DBFS = np.linspace(-60.0, 0.0, 13)
SWEEP_POINTS    = 721
FIGURE_SIZE     = (6.4, 4.0)
DPI             = 100


class DatasheetError(ValueError):
    """A run folder, configuration, log or document can't be used."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def config_rows(path, root="."):
    """Rows of a configuration with their origin, the specification's first, then
    those of the other included files and of the configuration, each in order.
    The specification's file is the included file that sets the kind.
    """
    config = load_toml(path, DatasheetError)
    included = config.get("include", [])
    files = [load_toml(Path(root) / name, DatasheetError)
             for name in ([included] if isinstance(included, str) else included)]
    parts = ([(part, "specification") for part in files if "kind" in part]
             + [(part, "project") for part in files if "kind" not in part] + [(config, "project")])
    rows = [dict(row, origin=origin) for part, origin in parts for row in part.get("spec", [])]
    corners = [corner.get("name") for part, _ in parts for corner in part.get("corner", [])]
    names = [row.get("name") for row in rows]
    if len(set(names)) != len(names) or None in names:
        raise DatasheetError(f"{path}: row names missing or repeated")
    if not all(row.get("about") and row.get("figure") for row in rows):
        raise DatasheetError(f"{path}: a row lacks its about or figure")
    return rows, corners


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def config_limit(row):
    unit = row.get("unit", "")
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return "no limit"


# ------------------------------------------------------------------------------
# Run folder tables
# ------------------------------------------------------------------------------

def read_values(path):
    """Entries of values.csv grouped by row name, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_FIELDS:
            raise DatasheetError(f"{path}: columns {header}, expected {VALUE_FIELDS}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_FIELDS):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_FIELDS)}")
            name, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not name or not where or not math.isfinite(value) or netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{number}: garbled row {','.join(fields)!r}")
            values.setdefault(name, []).append({"where": where, "value": value, "unit": unit,
                                                "netlist": netlist})
    return values


def read_table(path):
    """Rows of table.md as dictionaries of its columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise DatasheetError(f"{path}: not a markdown table")
    header = [cell.strip() for cell in lines[0][1:-1].split("|")]
    if header != TABLE_FIELDS:
        raise DatasheetError(f"{path}: columns {header}, expected {TABLE_FIELDS}")
    rows = []
    for line in lines[2:]:
        # a bar inside a cell is escaped, as in \|1 - h\|
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: row of {len(cells)} cells under {len(header)} headings")
        rows.append(dict(zip(header, cells)))
    return rows


def core_view(run):
    """Whether the run simulated the quantizer core extracted or as its schematic."""
    netlists = Path(run) / "netlists"
    if (netlists / f"{CORE}.spice").is_file():
        return "extracted"
    if (netlists / f"{CORE}.schematic.spice").is_file():
        return "schematic"
    raise DatasheetError(f"{netlists} holds no netlist of {CORE}")


def source_of(row, view):
    bench = bench_of(row)
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no source is known for bench {bench}")
    extracted, schematic = SOURCES[bench]
    return extracted if view == "extracted" else schematic


def matches(text, value):
    try:
        printed = float(text)
    except ValueError:
        return False
    return abs(printed - value) <= 1e-4 * abs(value) + 1e-12


def characteristics(values, table, rows, view):
    """One line for every configured row: name, about, limit, figure, where, source, status."""
    by_about = {row["about"]: row for row in rows if "about" in row}
    known = {row["name"] for row in rows}
    stray = [name for name in values if name not in known]
    if stray:
        raise DatasheetError(f"values for rows that the configuration lacks: {', '.join(stray)}")

    found = {}
    for entry in table:
        row = by_about.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"table row {entry['Row']!r} is not in the configuration")
        entries = values.get(row["name"], [])
        if entry["Worst"]:
            if not any(matches(entry["Worst"], item["value"]) and item["where"] == entry["Where"]
                       for item in entries):
                raise DatasheetError(f"row {row['name']}: the table's {entry['Worst']} at "
                                     f"{entry['Where']!r} is not in values.csv")
        elif entries:
            raise DatasheetError(f"row {row['name']}: values.csv holds figures that the table lacks")
        found[row["name"]] = entry
    missing = [name for name in values if name not in found]
    if missing:
        raise DatasheetError(f"values.csv rows that the table lacks: {', '.join(missing)}")

    lines = []
    for row in rows:
        entry = found.get(row["name"])
        if entry is None:
            lines.append({"name": row["name"], "about": row["about"], "limit": config_limit(row),
                          "figure": "", "where": "", "source": source_of(row, view),
                          "status": "not in the run", "origin": row["origin"]})
            continue
        unit = entry["Unit"]
        limit = entry["Limit"] if entry["Limit"] == "no limit" else f"{entry['Limit']} {unit}".strip()
        lines.append({"name": row["name"], "about": row["about"], "limit": limit,
                      "figure": f"{entry['Worst']} {unit}".strip() if entry["Worst"] else "",
                      "where": entry["Where"], "source": source_of(row, view),
                      "status": entry["Status"].replace(" on the schematic", ""),
                      "origin": row["origin"]})
    return lines


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def joined(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def render(lines, run, date, source, plots=()):
    own = [line["name"] for line in lines if line["origin"] == "project"]
    absent = [line["name"] for line in lines if line["status"] == "not in the run"]
    text = [BEGIN, f".. Generated by mahix/datasheet.py from {run}; `make datasheet` rewrites it.", ""]
    text += paragraph(f"The figures below come from the sign-off run folder ``{run}``, written on {date},"
                      f" and were collected from {source}.",
                      "Each figure is the worst over the corners and mismatch samples that its row names,"
                      " and the last columns give where it occurred and what was simulated.",
                      "An extracted core is the quantizer core extracted from its layout (C only) with"
                      " every other block as a schematic.")
    text.append("")
    text += list_table(["Row", "Description", "Limit", "Figure", "At", "Source", "Status"],
                       [[f"``{line['name']}``", line["about"], line["limit"], line["figure"],
                         line["where"], line["source"], line["status"]] for line in lines])
    text.append("")
    notes = []
    if own:
        notes.append(f"The {'rows' if len(own) > 1 else 'row'} {joined(own)}"
                     f" {'are' if len(own) > 1 else 'is'} the project's own, and the others are the"
                     " specification's.")
    if absent:
        notes.append(f"The run held no figures for {joined(absent)}.")
    notes += plots
    if notes:
        text += paragraph(*notes)
        text.append("")
    text.append(END)
    return "\n".join(text)


def replace_block(text, block):
    return documents.replace_block(text, BEGIN, END, block, DatasheetError)


def write_document(path, block):
    path = Path(path)
    if not path.exists():
        rule = "=" * len(HEADING)
        path.write_text(f"{rule}\n{HEADING}\n{rule}\n\n{BEGIN}\n{END}\n")
    path.write_text(replace_block(path.read_text(), block))


def git(root, *arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}") from None
    return result.stdout.rstrip()


def provenance(root):
    """Commit at generation time, noting changes other than this script's own outputs."""
    commit = git(root, "rev-parse", "--short", "HEAD")
    changed = []
    for line in git(root, "status", "--porcelain").splitlines():
        name = line[3:].strip()
        if not (name == f"{DOC}/{DOCUMENT}" or name.startswith(f"{DOC}/datasheet_")):
            changed.append(name)
    if changed:
        return f"the working tree over commit {commit}, which held uncommitted changes"
    return f"commit {commit}"


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

X_HAT = re.compile(r"^x_hat\s+(\S+)\s+mV\s+against\s+x\s+(\S+)\s+mV\s*$", re.MULTILINE)
CYCLE_ERROR = re.compile(r"^cycle\s+.*\berror\s+(\S+)\s+mV\s*$", re.MULTILINE)
RESIDUE = re.compile(r"^residue_error_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")


def log_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def number_in(text, path):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {text!r} is not finite")
    return value


def dc_point(path):
    """Input and DC error in % of span from an adc_dc post.log."""
    found = X_HAT.findall(log_text(path))
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} 'x_hat ... against x' lines, expected one")
    x_hat, x = (number_in(text, path) * 1e-3 for text in found[0])
    return x, (x_hat - x) / SPAN * 100


def residue_errors(path):
    """Per-cycle errors and the printed residue_error_mv of a quantizer_residue post.log."""
    text = log_text(path)
    cycles = [number_in(value, path) for value in CYCLE_ERROR.findall(text)]
    worst = RESIDUE.findall(text)
    if not cycles or len(worst) != 1:
        raise DatasheetError(f"{path}: {len(cycles)} cycle lines and {len(worst)} residue_error_mv lines")
    worst = number_in(worst[0], path)
    if abs(max(abs(value) for value in cycles) - worst) > 0.002:
        raise DatasheetError(f"{path}: residue_error_mv = {worst} is not the largest cycle error")
    return cycles, worst


def split_folder(name, corners):
    """Corner and sample number of a run folder named CORNER[_CONDITION][_sample_N]."""
    sample = SAMPLE.search(name)
    number = int(sample.group(1)) if sample else None
    stem = name[:sample.start()] if sample else name
    for corner in sorted(corners, key=len, reverse=True):
        if stem == corner or stem.startswith(corner + "_"):
            return corner, number
    raise DatasheetError(f"run folder {name} names no known corner")


def bench_folders(run, bench):
    folder = Path(run) / "spec" / bench
    folders = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not folders:
        raise DatasheetError(f"{folder} holds no runs")
    return folders


def dc_points(run, corners):
    """Transistor points of the run's adc_dc folders, by corner in the configured order."""
    points = {}
    for folder in bench_folders(run, "adc_dc"):
        corner, _ = split_folder(folder.name, corners)
        points.setdefault(corner, []).append(dc_point(folder / "post.log"))
    return {corner: points[corner] for corner in corners if corner in points}


def records_points(records):
    """OSR 128 transistor points of the records, or None where the record is absent."""
    folder = Path(records) / "osr128"
    if not folder.is_dir():
        return None
    logs = sorted(folder.glob("*/spec/adc_osr128/*"))
    if not logs:
        raise DatasheetError(f"{folder} holds no adc_osr128 runs")
    return [dc_point(path / "post.log") for path in logs]


def residue_runs(run, corners):
    runs = {}
    for folder in bench_folders(run, "quantizer_residue"):
        corner, sample = split_folder(folder.name, corners)
        runs.setdefault(corner, []).append((sample, *residue_errors(folder / "post.log")))
    return runs


def worst_corner(margins):
    """Corner of the least phase margin, from {corner: (phase, margin)}."""
    if not margins:
        raise DatasheetError("no loop runs")
    return min(margins, key=lambda corner: margins[corner][1])


def loop_curve(run, bench, corners):
    margins = {}
    folders = {}
    for folder in bench_folders(run, bench):
        corner, _ = split_folder(folder.name, corners)
        try:
            margins[corner] = loopgain.analyse(folder)["pm_dm_deg"]
        except loopgain.LoopDataError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        folders[corner] = folder
    corner = worst_corner(margins)
    phase, _ = margins[corner]
    folder = folders[corner]
    try:
        freq, ratio = loopgain.return_ratio(loopgain.read_run(folder / f"{phase}_dm_v.dat"),
                                            loopgain.read_run(folder / f"{phase}_dm_i.dat"))
        margin, crossover = loopgain.phase_margin(freq, ratio)
    except loopgain.LoopDataError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    degrees = np.degrees(np.unwrap(np.angle(ratio)))
    at_crossover = np.interp(np.log10(crossover), np.log10(freq), degrees)
    degrees += 360 * np.round((margin - 180 - at_crossover) / 360)
    return {"corner": corner, "phase": phase, "freq": freq, "gain_db": 20 * np.log10(np.abs(ratio)),
            "phase_deg": degrees, "margin": margin, "crossover": crossover}


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def output_spectrum(values, period):
    """Frequencies and amplitude in dBFS of each bin of a coherent record, DC left out."""
    values = np.asarray(values, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(values)) / values.size
    freq = np.arange(amplitude.size) / (values.size * period)
    with np.errstate(divide="ignore"):
        return freq[1:], 20 * np.log10(amplitude[1:] / FULL_SCALE)


def model_spectrum(parameters, osr=128, amplitude_dbfs=-1.0, draw=0):
    x, _ = sine_inputs(osr, FULL_SCALE * 10 ** (amplitude_dbfs / 20))
    codes = simulate(parameters, x, draws=np.full(x.shape[0], draw), seed=SEED + draw)
    values = decimate_rows(codes, parameters.vref)
    freq, level = output_spectrum(values, (osr + 2) * CYCLE)
    return freq, level, sndr_db(values, SINE_BINS[osr])


def median_draw(sndr):
    """Draw of the lower middle SNDR, which is the median for an odd count."""
    order = np.argsort(np.asarray(sndr), kind="stable")
    return int(order[(len(order) - 1) // 2])


def sndr_sweep(parameters, osr, draw, amplitudes=AMPLITUDES_DBFS):
    return np.array([sine_sndr(parameters, osr, [draw], amplitude_dbfs=level)[0]
                     for level in amplitudes])


def model_dc_error(parameters, osr, x, draw=0):
    """DC error in % of span of noiseless conversions at each x (convert_dc for many inputs)."""
    x = np.asarray(x, dtype=float)
    codes = simulate(parameters, np.repeat(x[:, None], osr, axis=1), draws=np.full(x.size, draw),
                     noise=False)
    return (decimate_rows(codes, parameters.vref) - x) / SPAN * 100


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 8, "legend.framealpha": 0.9})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}")


def plot_spectrum(parameters, path):
    plt = pyplot()
    freq, level, sndr = model_spectrum(parameters)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(freq, level, lw=0.8, label=f"model, OSR 128, draw 1, SNDR {sndr:.1f} dB")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Amplitude (dBFS)")
    axes.set_ylim(max(-160, np.floor(np.min(level[np.isfinite(level)]) / 20) * 20), 10)
    axes.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)


def plot_sndr(parameters, path):
    plt = pyplot()
    devices = nominal(parameters)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for osr, colour in ((128, "C0"), (32, "C1")):
        draw = median_draw(sine_sndr(parameters, osr, range(parameters.draws)))
        axes.plot(AMPLITUDES_DBFS, sndr_sweep(devices, osr, 0), "o-", color=colour, ms=3,
                  label=f"OSR {osr}, nominal devices")
        axes.plot(AMPLITUDES_DBFS, sndr_sweep(parameters, osr, draw), "s--", color=colour, ms=3,
                  label=f"OSR {osr}, median draw ({draw + 1})")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(loc="upper left")
    save(figure, path)
    plt.close(figure)


def plot_dc_error(parameters, points, records, path):
    plt = pyplot()
    x = np.linspace(-FULL_SCALE, FULL_SCALE, SWEEP_POINTS)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for osr, colour in ((32, "C0"), (128, "C1")):
        axes.plot(x * 1e3, model_dc_error(parameters, osr, x), color=colour, lw=0.8,
                  label=f"model, OSR {osr}")
    for index, (corner, corner_points) in enumerate(points.items()):
        inputs, errors = np.array(corner_points).T
        axes.plot(inputs * 1e3, errors, "o", ms=5, mfc="none", color=f"C{index + 2}",
                  label=f"transistors, OSR 32, {corner}")
    if records is not None:
        inputs, errors = np.array(records).T
        axes.plot(inputs * 1e3, errors, "D", ms=5, color="C1", label="transistors, OSR 128, tt")
    axes.set_xlabel("Input x (mV, differential)")
    axes.set_ylabel("DC error (% of 0.9 V span)")
    axes.legend(loc="best", ncol=2)
    save(figure, path)
    plt.close(figure)


def plot_residue(runs, corners, limit, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    order = [corner for corner in corners if corner in runs]
    jitter = np.random.default_rng(SEED)
    for position, corner in enumerate(order):
        cycles = np.concatenate([np.asarray(errors) for _, errors, _ in runs[corner]])
        worst = np.array([worst for _, _, worst in runs[corner]])
        axes.plot(position + jitter.uniform(-0.25, 0.25, cycles.size), cycles, ".", ms=2,
                  color="0.6", label="each cycle" if position == 0 else None)
        axes.plot(position + jitter.uniform(-0.15, 0.15, worst.size), worst, "o", ms=4,
                  mfc="none", color="C0", label="largest of a sample" if position == 0 else None)
    if limit is not None:
        axes.axhline(limit, color="C3", lw=1, label=f"limit {limit:g} mV")
        axes.axhline(-limit, color="C3", lw=1)
    axes.set_xticks(range(len(order)), [f"{corner}\n{len(runs[corner])} runs" for corner in order])
    axes.set_ylabel("Residue error (mV, differential)")
    axes.legend(loc="lower right")
    save(figure, path)
    plt.close(figure)


def plot_loops(curves, path):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for (name, curve), colour in zip(curves.items(), ("C0", "C1")):
        label = (f"{name}, {curve['corner']} {curve['phase']}, PM {curve['margin']:.1f} deg "
                 f"at {curve['crossover'] / 1e6:.2f} MHz")
        gain.semilogx(curve["freq"], curve["gain_db"], color=colour, label=label)
        phase.semilogx(curve["freq"], curve["phase_deg"], color=colour)
        phase.plot(curve["crossover"], curve["margin"] - 180, "o", color=colour, ms=4)
    gain.axhline(0, color="0.4", lw=0.8)
    phase.axhline(-180, color="0.4", lw=0.8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend(loc="lower left")
    save(figure, path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def run_date(run):
    stamp = (Path(run) / "spec" / "values.csv").stat().st_mtime
    return datetime.date.fromtimestamp(stamp).isoformat()


def plot_sentences(made, failed, parameters, records):
    """What each plot that was made comes from, and which plots were not made."""
    model = [name for name in ("datasheet_spectrum.png", "datasheet_sndr.png", "datasheet_dc_error.png")
             if name in made]
    runs = [name for name in ("datasheet_residue.png", "datasheet_loops.png") if name in made]
    sentences = []
    if model:
        sentences.append(f"The model results in {joined([f'``{name}``' for name in model])} use the"
                         f" parameters in ``{parameters}``.")
    if "datasheet_dc_error.png" in made:
        sentences.append("The transistor points of ``datasheet_dc_error.png`` are the OSR 32"
                         " conversions of the run"
                         + (f" and the OSR 128 records in ``{records}``." if records else
                            ", without the OSR 128 records."))
    if runs:
        sentences.append(f"{joined([f'``{name}``' for name in runs])} show the"
                         f" {'runs' if len(runs) > 1 else 'run'} of the same folder.")
    if failed:
        sentences.append(f"The {joined(failed)} {'plots were' if len(failed) > 1 else 'plot was'}"
                         " not made, because its inputs could not be used.")
    return sentences


def table_lines(run, config, root):
    rows, _ = config_rows(config, root)
    spec = Path(run) / "spec"
    return characteristics(read_values(spec / "values.csv"), read_table(spec / "table.md"), rows,
                           core_view(run))


def table_step(run, config, root, doc, plots=()):
    lines = table_lines(run, config, root)
    write_document(Path(doc) / DOCUMENT, render(lines, run, run_date(run), provenance(root), plots))
    print(f"wrote {Path(doc) / DOCUMENT}")


def plot_steps(run, config, root, doc, parameters_path, records):
    """Draw every plot, returning the files written, the plots that failed and the records used."""
    rows, corners = config_rows(config, root)
    limit = next((row.get("max") for row in rows if row["name"] == "residue_error"), None)
    doc = Path(doc)
    loaded = []
    used = []

    def model():
        if not loaded:
            try:
                loaded.append(load_parameters(parameters_path))
            except ParameterError as error:
                raise DatasheetError(str(error)) from None
        return loaded[0]

    def dc_error(path):
        recorded = None
        if records is None:
            print("note: no records folder given, so the OSR 128 transistor points are left out")
        else:
            recorded = records_points(records)
            if recorded is None:
                print(f"note: {records}/osr128 is absent, so the OSR 128 transistor points are left out")
            else:
                used.append(records)
        plot_dc_error(model(), dc_points(run, corners), recorded, path)

    steps = {
        "spectrum":  ("datasheet_spectrum.png", lambda path: plot_spectrum(model(), path)),
        "SNDR":      ("datasheet_sndr.png", lambda path: plot_sndr(model(), path)),
        "DC error":  ("datasheet_dc_error.png", dc_error),
        "residue":   ("datasheet_residue.png",
                      lambda path: plot_residue(residue_runs(run, corners), corners, limit, path)),
        "loop gain": ("datasheet_loops.png",
                      lambda path: plot_loops({"integrator OTA": loop_curve(run, "ota_int_loop", corners),
                                               "adder OTA": loop_curve(run, "ota_add_loop", corners)},
                                              path)),
    }
    made, failed = [], []
    for name, (file_name, step) in steps.items():
        # A plot that fails must not leave an older picture behind that looks current.
        path = doc / file_name
        path.unlink(missing_ok=True)
        try:
            step(path)
            made.append(file_name)
        except DatasheetError as error:
            print(f"datasheet: {name} plot: {error}", file=sys.stderr)
            failed.append(name)
    return made, failed, used[0] if used else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahix.datasheet")
    parser.add_argument("--run", required=True, help="sign-off run folder holding spec/")
    parser.add_argument("--parameters", help="model_parameters.json (default: the run's model bench at tt)")
    parser.add_argument("--records", help="records folder holding osr128/")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--doc", default=DOC, help="folder of datasheet.rst and the plots")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    parameters = arguments.parameters or Path(arguments.run) / PARAMETERS

    try:
        made, failed, records = plot_steps(arguments.run, arguments.config, arguments.root, arguments.doc,
                                           parameters, arguments.records)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        made, failed, records = [], ["every"], None
    try:
        table_step(arguments.run, arguments.config, arguments.root, arguments.doc,
                   plot_sentences(made, failed, parameters, records))
    except DatasheetError as error:
        print(f"datasheet: table: {error}", file=sys.stderr)
        failed.append("table")
    if failed:
        print(f"datasheet: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
