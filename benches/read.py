#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# read.py    three typical reads side by side, with progress
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tempsense.toml"
RUN = ROOT / "build" / "signoff" / "tempsense.sim.transfer" / "spec" / "transfer" / "tt"
TEMPS = ("-40", "27", "85")
LABELS = {"-40": "m40", "27": "27", "85": "85"}
POLL = 5.0


def state(temp):
    folder = RUN / f"read_{LABELS[temp]}"
    if (folder / "transfer_read.txt").is_file():
        return "done"
    if (folder / "run.log").is_file():
        return "running"
    return "waiting"


def figure(text, name):
    found = re.findall(rf"\b{re.escape(name)}=(\S+?)(?:,|\s|$)", text)
    return found[-1] if found else "?"


def main():
    command = ["signoff", "sim", CONFIG, "transfer", "--corner", "tt", "--samples", "0", "-j", "1"]
    print("$", " ".join(command), flush=True)
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # the run folder is emptied at the start, so wait for this run's reads
    time.sleep(POLL)
    shown = None
    while process.poll() is None:
        states = tuple(state(temp) for temp in TEMPS)
        if states != shown:
            seconds = time.monotonic() - started
            print(f"{seconds:6.0f} s  " + "   ".join(f"read at {temp} C: {now}" for temp, now in zip(TEMPS, states)),
                  flush=True)
            shown = states
        time.sleep(POLL)
    output = process.stdout.read()
    print(output, end="")
    if process.returncode != 0:
        print("error: the reads failed", file=sys.stderr)
        return 1

    print("Temperatures read after the 27 C gain trim, typical corner:")
    print(f"  {'die':>8} {'transistors':>12} {'model':>10}")
    for temp in TEMPS:
        label = LABELS[temp]
        print(f"  {temp + ' C':>8} {figure(output, f'read_{label}_c') + ' C':>12} "
              f"{figure(output, f'model_{label}_c') + ' C':>10}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
