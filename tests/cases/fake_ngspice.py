#!/usr/bin/env python3
# ==============================================================================
# fake_ngspice.py  stand-in for ngspice in the model bench deck tests
# ==============================================================================

import sys
import time
from pathlib import Path

deck = Path(sys.argv[-1])
lines = deck.read_text().splitlines()
options = dict(line[len("* fake "):].split("=", 1) for line in lines if line.startswith("* fake "))

log = Path("fake_runs.txt")
with open(log, "a") as handle:
    handle.write(f"start {deck.stem} {time.monotonic():.6f}\n")
time.sleep(float(options.get("seconds", "0")))
if "record" in options:
    Path(options["record"]).write_text("time v(x)\n0 0\n")
if "says" in options:
    print(options["says"])
with open(log, "a") as handle:
    handle.write(f"end {deck.stem} {time.monotonic():.6f}\n")
sys.exit(int(options.get("status", "0")))
