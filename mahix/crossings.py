# ==============================================================================
# crossings.py  crossing configuration check and datasheet table
# ==============================================================================
"""The figures and the verdicts come from ``signoff sim``: each crossing is
simulated alone, so the status in its spec/table.md is that crossing's own.
This module only lays them out as reStructuredText.
"""

import argparse
import csv
import datetime
import hashlib
import subprocess
import sys
from pathlib import Path

from mahix import documents
from mahix.configs import load_toml

SHARED_KEYS = ("spice", "library", "cell", "bench")
ROW_KEYS = ("figure", "min", "max", "unit")
BEGIN = ".. begin generated crossings table"
END = ".. end generated crossings table"
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
SOURCES = ["analog", "benches", "layout", "mahix", "rtl", "tb", "signoff"]
STAMP = "sources.sha256"


class CrossingsError(ValueError):
    """A configuration, a run folder or the document can't be used."""


# ------------------------------------------------------------------------------
# Configurations in step
# ------------------------------------------------------------------------------

def load_config(path):
    return load_toml(path, CrossingsError)


def differences(main, crossings):
    return [key for key in SHARED_KEYS if main.get(key) != crossings.get(key)]


def main_rows(main_path, root="."):
    """Rows of a configuration and of the files that it includes."""
    config = load_config(main_path)
    rows = list(config.get("spec", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(Path(root) / name).get("spec", [])
    return {row["name"]: row for row in rows}


def row_differences(rows, crossings):
    """Crossing rows whose figure, limits or unit are not those of the main rows."""
    unlike = []
    for row in crossings.get("spec", []):
        reference = rows.get(row["name"])
        if reference is None or any(row.get(key) != reference.get(key) for key in ROW_KEYS):
            unlike.append(row["name"])
    return unlike


def check(main_path, crossings_path, root="."):
    crossings = load_config(crossings_path)
    keys = differences(load_config(main_path), crossings)
    if keys:
        raise CrossingsError(f"{crossings_path} differs from {main_path} in "
                             + ", ".join(f"[{key}]" for key in keys))
    rows = row_differences(main_rows(main_path, root), crossings)
    if rows:
        raise CrossingsError(f"{crossings_path} rows unlike those of {main_path}: " + ", ".join(rows))


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def markdown_rows(path):
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not all(line.startswith("|") for line in lines):
        raise CrossingsError(f"{path}: not a markdown table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingsError(f"{path}: row of {len(cells)} cells under {len(header)} headings")
        rows.append(dict(zip(header, cells)))
    return rows


def read_table(path):
    """Limit and status of each row, by its description."""
    table = {}
    for row in markdown_rows(path):
        if not {"Row", "Limit", "Unit", "Status"} <= row.keys():
            raise CrossingsError(f"{path}: no Row, Limit, Unit or Status column")
        table[row["Row"]] = (f"{row['Limit']} {row['Unit']}".strip(), row["Status"])
    return table


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_FIELDS:
            raise CrossingsError(f"{path}: columns {reader.fieldnames}, expected {VALUE_FIELDS}")
        values = list(reader)
    for entry in values:
        try:
            float(entry["value"])
        except (TypeError, ValueError):
            raise CrossingsError(f"{path}: {entry['row']} has no number ({entry['value']})") from None
    return values


def condition(where, corner):
    rest = where[len(corner):] if where.startswith(corner) else where
    return rest.strip(" ,;_")


def collect(config, run_folder):
    """Figures and status of each row at each crossing, None where not run."""
    corners = [corner["name"] for corner in config["corner"]]
    results = {row["name"]: {} for row in config["spec"]}
    limits = {}
    for corner in corners:
        spec = Path(run_folder) / corner / "spec"
        if not (spec / "table.md").is_file() or not (spec / "values.csv").is_file():
            continue
        table = read_table(spec / "table.md")
        values = read_values(spec / "values.csv")
        for row in config["spec"]:
            if row["about"] not in table:
                continue
            limit, status = table[row["about"]]
            limits[row["name"]] = limit
            figures = [(condition(entry["where"], corner), entry["value"], entry["unit"], entry["netlist"])
                       for entry in values if entry["row"] == row["name"]]
            results[row["name"]][corner] = {"status": status, "figures": figures}
    return corners, limits, results


def complete(corners, results):
    return all(corner in cells and cells[corner]["figures"] for cells in results.values() for corner in corners)


# ------------------------------------------------------------------------------
# Sources and their state
# ------------------------------------------------------------------------------

def git(root, *arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingsError(f"git {' '.join(arguments)}: {error}") from error


def sources_digest(root="."):
    digest = hashlib.sha256()
    for name in sorted(git(root, "ls-files", "-co", "--exclude-standard", "--", *SOURCES).splitlines()):
        path = Path(root) / name
        if path.is_file():
            digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def stamp(run_folder, root="."):
    folder = Path(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STAMP).write_text(sources_digest(root) + "\n")


def provenance(run_folder, root="."):
    """The sources of the run, which must not have changed since its stamp."""
    stamped = Path(run_folder) / STAMP
    if not stamped.is_file():
        raise CrossingsError(f"{stamped} is missing, so the sources of the run are unknown")
    if stamped.read_text().strip() != sources_digest(root):
        raise CrossingsError("the sources changed while the crossings ran")
    commit = git(root, "rev-parse", "--short", "HEAD")
    if not git(root, "status", "--porcelain", "--", *SOURCES):
        return f"commit {commit}"
    return f"the working tree of {datetime.date.today().isoformat()} over commit {commit}"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def figure_text(cell):
    if cell is None:
        return "not run"
    parts = []
    for where, value, unit, _ in cell["figures"]:
        text = f"{value} {unit}".strip()
        parts.append(f"{text} at {where}" if where else text)
    figures = ", ".join(parts) if parts else "no figure"
    return f"{figures} ({cell['status']})"


def render(config_path, run_folder, corners, limits, results, source):
    rows = [row["name"] for row in load_config(config_path)["spec"]]
    lines = [
        BEGIN,
        f".. Generated by mahix/crossings.py from {run_folder}; `make crossings` rewrites it.",
        "",
        f"The figures below come from ``signoff sim`` on ``{config_path}``, run on {source}.",
        "Each entry gives the figure, with its input where there are several, and the verdict of",
        "``signoff sim`` at that crossing.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in corners]
    for name in rows:
        lines.append(f"   * - {name}")
        lines.append(f"     - {limits.get(name, 'not run')}")
        lines += [f"     - {figure_text(results[name].get(corner))}" for corner in corners]
    lines.append("")
    lines.append(END)
    return "\n".join(lines)


def replace_block(text, block):
    return documents.replace_block(text, BEGIN, END, block, CrossingsError)


def table(config_path, run_folder, document, source=None):
    config = load_config(config_path)
    corners, limits, results = collect(config, run_folder)
    block = render(config_path, run_folder, corners, limits, results, source or provenance(run_folder))
    path = Path(document)
    path.write_text(replace_block(path.read_text(), block))
    if not complete(corners, results):
        raise CrossingsError(f"{run_folder}: some rows have no figure at some crossings")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahix.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    in_step = commands.add_parser("check")
    in_step.add_argument("main")
    in_step.add_argument("crossings")
    before = commands.add_parser("stamp")
    before.add_argument("run_folder")
    write = commands.add_parser("table")
    write.add_argument("config")
    write.add_argument("run_folder")
    write.add_argument("document")
    write.add_argument("--source", help="the sources of a run made outside this tree, such as a commit")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check":
            check(arguments.main, arguments.crossings)
        elif arguments.command == "stamp":
            stamp(arguments.run_folder)
        else:
            table(arguments.config, arguments.run_folder, arguments.document, arguments.source)
    except (CrossingsError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
