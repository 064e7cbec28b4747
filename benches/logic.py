#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    sequencer testbenches in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sequencer.sv"
RESET_BENCH = ROOT / "tests" / "sequencer_reset_tb.sv"
CHECK_BENCH = ROOT / "tests" / "sequencer_tb.sv"
CHECK_TESTS = ("table", "pointer", "pulse", "abort", "illegal")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_image(sources, image):
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog not found: {error}")
    if result.returncode != 0 or not Path(image).is_file():
        raise BenchError(f"compilation failed:\n{result.stdout}{result.stderr}")


def run_image(image, plusargs=()):
    command = ["vvp", "-n", str(image)] + list(plusargs)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise BenchError(f"vvp not found: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"simulation timed out: {' '.join(command)}")
    if result.returncode != 0:
        raise BenchError(f"simulation failed:\n{result.stdout}{result.stderr}")
    return result.stdout


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_count(text, name):
    """Return the single non-negative count printed as 'name = N'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text or "")
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


def reset_unknowns(design, workdir):
    image = Path(workdir) / "reset.vvp"
    compile_image([RESET_BENCH, design], image)
    return read_count(run_image(image), "reset_unknowns")


def check_failures(design, workdir):
    image = Path(workdir) / "check.vvp"
    compile_image([CHECK_BENCH, design], image)
    total = 0
    for test in CHECK_TESTS:
        text = run_image(image, [f"+test={test}"])
        failures = read_count(text, "failures")
        if read_count(text, "checks") == 0:
            raise BenchError(f"test {test} ran no check")
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{test}: {line}", file=sys.stderr)
        total += failures
    return total


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbenches in Icarus")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--reset-only", action="store_true")
    options = parser.parse_args(argv)

    if not options.design.is_file():
        print(f"error: no design at {options.design}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory(dir=os.environ.get("SIGNOFF_DIR")) as workdir:
        try:
            unknowns = reset_unknowns(options.design, workdir)
            failures = None if options.reset_only else check_failures(options.design, workdir)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    print(f"reset_unknowns = {unknowns}")
    if failures is not None:
        print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
