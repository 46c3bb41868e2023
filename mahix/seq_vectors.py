# ==============================================================================
# seq_vectors.py  model decisions for the sequencer testbench
# ==============================================================================
"""Decisions of the ideal loop for the conversions that tb/mahix_seq_tb.sv runs.

The vector file holds one line for each conversion, followed by its M codes,
one a line, in counted-cycle order:

    conversion <m> <reset_cycle> <reset_half>

A conversion with reset_cycle -1 runs to its end. Otherwise rst_n is asserted
in the middle of half tick reset_half (0 to 15) of cycle reset_cycle (0 to
m + 1, the two reset cycles first), and the codes after that point are not
used.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mahix.decimator import LEVELS
from mahix.loop import Loop

HALVES = 16
OSRS = (32, 128)


class VectorFileError(ValueError):
    """A vector file is missing or cannot be read."""


@dataclass
class Conversion:
    name: str
    m: int
    x: np.ndarray
    reset_cycle: int = -1
    reset_half: int = 0


def dc(value, m):
    return np.full(m, value)


def sine(amplitude, period, m, phase=0.0):
    return amplitude * np.sin(2 * np.pi * np.arange(m) / period + phase)


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def scenario():
    """The testbench's conversions, in order."""
    return [
        Conversion("dc +0.30 V", 32, dc(0.30, 32)),
        Conversion("sine 0.42 V, 200 cycles", 128, sine(0.42, 200, 128)),
        Conversion("dc -0.48 V, past full scale to reach code 0", 32, dc(-0.48, 32)),
        Conversion("dc +0.45 V, reset in counted cycle 20", 32, dc(0.45, 32), 21, 11),
        Conversion("dc -0.1234 V", 128, dc(-0.1234, 128)),
        Conversion("dc +0.1 V, reset in the second reset cycle", 32, dc(0.1, 32), 1, 6),
        Conversion("dc 0 V, reset in the first counted cycle", 128, dc(0.0, 128), 2, 14),
        Conversion("sine 0.44 V, 40 cycles", 32, sine(0.44, 40, 32, 0.3)),
        Conversion("dc +0.2 V", 32, dc(0.2, 32)),
    ]


def decisions(conversion):
    return Loop().run(conversion.x)


# ------------------------------------------------------------------------------
# Vector files
# ------------------------------------------------------------------------------

def write_vectors(path, conversions):
    lines = ["# mahix_seq vectors from mahix.seq_vectors (the ideal loop model)",
             "# conversion <m> <reset_cycle> <reset_half>, then m codes"]
    for conversion in conversions:
        codes = decisions(conversion)
        lines.append(f"# {conversion.name}")
        lines.append(f"conversion {conversion.m} {conversion.reset_cycle} {conversion.reset_half}")
        lines.extend(str(code) for code in codes)
    Path(path).write_text("\n".join(lines) + "\n")


def read_vectors(path):
    """Conversions as (m, reset_cycle, reset_half, codes)."""
    path = Path(path)
    if not path.is_file():
        raise VectorFileError(f"{path}: no such vector file")
    conversions = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if fields[0] == "conversion":
            if conversions and len(conversions[-1][3]) != conversions[-1][0]:
                raise VectorFileError(f"{path}:{number}: the conversion before holds too few codes")
            try:
                m, reset_cycle, reset_half = (int(field) for field in fields[1:])
            except ValueError:
                raise VectorFileError(f"{path}:{number}: expected 'conversion <m> <reset_cycle> "
                                      f"<reset_half>', read {text!r}") from None
            if m not in OSRS or not -1 <= reset_cycle <= m + 1 or not 0 <= reset_half < HALVES:
                raise VectorFileError(f"{path}:{number}: conversion fields out of range: {text!r}")
            conversions.append((m, reset_cycle, reset_half, []))
            continue
        if not conversions:
            raise VectorFileError(f"{path}:{number}: a code before the first conversion line")
        if len(fields) != 1 or not fields[0].isdigit() or int(fields[0]) >= LEVELS:
            raise VectorFileError(f"{path}:{number}: expected one code 0 to {LEVELS - 1}, read {text!r}")
        if len(conversions[-1][3]) == conversions[-1][0]:
            raise VectorFileError(f"{path}:{number}: more codes than the conversion's m")
        conversions[-1][3].append(int(fields[0]))
    if not conversions:
        raise VectorFileError(f"{path}: no conversions")
    if len(conversions[-1][3]) != conversions[-1][0]:
        raise VectorFileError(f"{path}: the last conversion holds too few codes")
    return conversions


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the sequencer testbench's vector file")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    write_vectors(args.output, scenario())
    conversions = read_vectors(args.output)
    print(f"{len(conversions)} conversions written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
