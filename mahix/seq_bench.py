# ==============================================================================
# seq_bench.py  sequencer testbench run under Icarus
# ==============================================================================
"""Writes the model's vectors, compiles tb/mahix_seq_tb.sv with the sequencer,
runs it in $SIGNOFF_DIR (default: the current folder) and prints its two
figures, failures and unknown_outputs.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from mahix.seq_vectors import VectorFileError, read_vectors, scenario, write_vectors

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/mahix_seq.sv", "tb/mahix_seq_tb.sv")
FIGURES = ("failures", "unknown_outputs")
VECTORS = "seq_vectors.txt"
IMAGE = "mahix_seq_tb.vvp"
LOG = "mahix_seq_tb.log"


class BenchError(RuntimeError):
    """The testbench did not compile, run or report."""


def figures(text):
    """The testbench's figures; each must be printed exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} is printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return values


def simulate(work, vectors, root=ROOT):
    """Compile the sequencer and testbench under root and run them on a vector file."""
    work = Path(work)
    image = work / IMAGE

    # compile
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(Path(root) / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    # simulate
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={Path(vectors).resolve()}"],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / LOG).write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise BenchError(f"vvp failed (exit {result.returncode}), see {work / LOG}:\n{text[-2000:]}")
    return text, figures(text)


def run(work, vectors=None, root=ROOT):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if vectors is None:
        vectors = work / VECTORS
        write_vectors(vectors, scenario())
    read_vectors(vectors)
    return simulate(work, vectors, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the sequencer testbench against the loop model")
    parser.add_argument("--vectors", type=Path, help="an existing vector file, in place of the model's")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text, values = run(work, args.vectors)
    except (BenchError, VectorFileError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("mismatch") or "conversions," in line:
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
