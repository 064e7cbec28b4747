#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    sequencer and model testbenches in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import readout

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sequencer.sv"
WRAPPER = ROOT / "rtl" / "sequencer_vector.sv"
TABLE = ROOT / "tests" / "sequencer_table.sv"
RESET_BENCH = ROOT / "tests" / "sequencer_reset_tb.sv"
CHECK_BENCH = ROOT / "tests" / "sequencer_tb.sv"
WRAPPER_BENCH = ROOT / "tests" / "sequencer_vector_tb.sv"
MODEL = ROOT / "model" / "tempsense_model.sv"
MODEL_BENCH = ROOT / "tests" / "model_tb.sv"
CHECK_TESTS = ("table", "pointer", "pulse", "abort", "illegal", "hold", "supply", "trim", "written",
               "reference")
MODEL_TESTS = ("table", "pointer", "readout", "pulse", "abort", "hold", "restart", "supply", "reference")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_image(sources, image, includes=()):
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-I{folder}" for folder in includes]
    command += [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog not found: {error}")
    if result.returncode != 0 or not Path(image).is_file():
        raise BenchError(f"compilation failed:\n{result.stdout}{result.stderr}")


# Each testbench ends itself after a fixed span of simulated time, so the
# run needs no wall-clock limit of its own.
def run_image(image, plusargs=()):
    command = ["vvp", "-n", str(image)] + list(plusargs)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"vvp not found: {error}")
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


def read_failures(text, test, label=None):
    """Return the failures of one testbench run of the named test."""
    names = re.findall(r"^test = (\S+)\s*$", text or "", re.MULTILINE)
    if names != [test]:
        raise BenchError(f"expected one line 'test = {test}', found {names}")
    if read_count(text, "checks") == 0:
        raise BenchError(f"test {test} ran no check")
    failures = read_count(text, "failures")
    lines = [line for line in text.splitlines() if line.startswith("FAIL")]
    if len(lines) != failures:
        raise BenchError(f"test {test} counts {failures} failures but prints {len(lines)}")
    for line in lines:
        print(f"{label or test}: {line}", file=sys.stderr)
    return failures


def reset_unknowns(design, workdir):
    image = Path(workdir) / "reset.vvp"
    compile_image([RESET_BENCH, design], image)
    return read_count(run_image(image), "reset_unknowns")


def check_failures(design, workdir):
    image = Path(workdir) / "check.vvp"
    compile_image([TABLE, CHECK_BENCH, design], image)
    total = 0
    for test in CHECK_TESTS:
        total += read_failures(run_image(image, [f"+test={test}"]), test)
    return total


def wrapper_failures(design, wrapper, workdir):
    image = Path(workdir) / "wrapper.vvp"
    compile_image([TABLE, WRAPPER_BENCH, wrapper, design], image)
    return read_failures(run_image(image), "wrapper")


# The model includes the fitted parameters of the corner found on the include
# path, and the testbench takes the readout constants from readout.py.
def model_image(design, workdir):
    image = Path(workdir) / "model.vvp"
    compile_image([TABLE, MODEL, MODEL_BENCH, design], image, includes=[MODEL.parent])
    return image


def model_run(image, test, constants=None):
    if constants is None:
        constants = [f"+v0={readout.V0!r}", f"+c2={readout.C2!r}"]
    return run_image(image, [f"+test={test}"] + list(constants))


def model_failures(design, workdir):
    image = model_image(design, workdir)
    return sum(read_failures(model_run(image, test), test, label=f"model {test}")
               for test in MODEL_TESTS)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer and model testbenches in Icarus")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--wrapper", type=Path, default=WRAPPER)
    parser.add_argument("--reset-only", action="store_true")
    options = parser.parse_args(argv)

    for path in (options.design, options.wrapper):
        if not path.is_file():
            print(f"error: no design at {path}", file=sys.stderr)
            return 1

    with tempfile.TemporaryDirectory(dir=os.environ.get("SIGNOFF_DIR")) as workdir:
        try:
            unknowns = reset_unknowns(options.design, workdir)
            failures = None
            if not options.reset_only:
                failures = (check_failures(options.design, workdir)
                            + wrapper_failures(options.design, options.wrapper, workdir)
                            + model_failures(options.design, workdir))
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    print(f"reset_unknowns = {unknowns}")
    if failures is not None:
        print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
