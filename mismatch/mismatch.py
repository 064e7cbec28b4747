#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py    trimmed error of parts under unit and channel mismatch
# ------------------------------------------------------------------------------

import argparse
import math
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import readout  # noqa: E402

CONFIG = "mismatch/mismatch.toml"
OUT = ROOT / "build" / "signoff"
UNITS = 18
STEP = 4
TEST_TEMPS = (-40.0, 85.0)

# nominal 20 dVbe of the design, A T_lin - (V0 - VOFF), whose readout is exact
SLOPE = 5.245e-3


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(runs):
    """Run (bench, samples, jobs) side by side and return each run's bench folder.

    A run with samples 0 is the nominal one and gets a folder of its own, since
    runs of one bench share their folder otherwise.
    """
    started = []
    for bench, samples, jobs in runs:
        command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(samples), "-j", str(jobs)]
        folder = OUT / f"mismatch.sim.{bench}"
        if samples == 0:
            folder = OUT / f"mismatch.nominal.{bench}"
            command += ["--out", str(folder)]
        print("$", " ".join(command), flush=True)
        started.append((bench, folder, subprocess.Popen(command, cwd=ROOT)))
    failed = [bench for bench, _, run in started if run.wait() != 0]
    if failed:
        raise RunError(f"signoff sim failed for {', '.join(failed)}")
    return [folder / "spec" / bench for bench, folder, _ in started]


def sample_folders(folder, samples):
    found = {}
    for sample in range(1, samples + 1):
        path = folder / f"tt_sample_{sample}"
        if not path.is_dir():
            raise RunError(f"{path} is missing")
        found[sample] = path
    return found


# ------------------------------------------------------------------------------
# Reads from unit currents
# ------------------------------------------------------------------------------

def pointers():
    """The low-unit pointer of each read of one cycle, from 0."""
    cycle, pointer = [], 0
    for _ in range(UNITS // math.gcd(UNITS, STEP)):
        cycle.append(pointer)
        pointer = (pointer + STEP) % UNITS
    return cycle


def ratio(low, high, pointer):
    """Gain of one read against the nominal 17:1 over its four steps.

    low[k] and high[k] are the low-side and high-side currents with unit k as
    the low unit. The steps of a read use units p, p+1, p+3 and p+2.
    """
    p = [(pointer + offset) % UNITS for offset in range(4)]
    logs = (math.log(high[p[1]] / low[p[0]]) + math.log(high[p[0]] / low[p[1]])
            + math.log(high[p[2]] / low[p[3]]) + math.log(high[p[3]] / low[p[2]]))
    return logs / (4 * math.log(17))


def output(temp, gain):
    """Output of a read at temp whose dVbe is gain times the nominal."""
    shift = readout.V0 - readout.VOFF
    linear = readout.linear_temperature(temp)
    return gain * (SLOPE * (linear + readout.KELVIN) - shift) - readout.VOFF


def trimmed_errors(trim_outputs, test_reads):
    """Errors of test reads (temp, vout) after a trim on the mean of the trim outputs."""
    g = readout.gain(statistics.fmean(trim_outputs), readout.V0)
    return [readout.read_temperature(vout, readout.V0, g, readout.C2) - temp for temp, vout in test_reads]


def unit_errors(low, high):
    """Worst error of every read of a cycle at both ends, after the nine-read trim."""
    cycle = pointers()
    trim = [output(readout.TRIM_C, ratio(low, high, pointer)) for pointer in cycle]
    tests = [(temp, output(temp, ratio(low, high, pointer))) for temp in TEST_TEMPS for pointer in cycle]
    return trimmed_errors(trim, tests)


# ------------------------------------------------------------------------------
# Channel reads
# ------------------------------------------------------------------------------

def channel_reads(path, vdd_logic):
    rows = readout.read_rows(path)
    reads = []
    for number, words in enumerate(rows, 1):
        try:
            temp, index, vout, valid_low = map(float, words)
        except ValueError:
            raise readout.BadInput(f"{path}:{number}: not four numbers") from None
        if valid_low < vdd_logic / 2:
            raise readout.BadInput(f"{path}:{number}: valid low while the output was read")
        reads.append((temp, vout))
    return reads


def channel_errors(trim_path, test_path, vdd_logic):
    trim = channel_reads(trim_path, vdd_logic)
    tests = channel_reads(test_path, vdd_logic)
    if len(trim) != len(pointers()) or any(temp != readout.TRIM_C for temp, _ in trim):
        raise readout.BadInput(f"{trim_path}: {len(trim)} reads, {len(pointers())} at 27 C expected")
    if sorted({temp for temp, _ in tests}) != sorted(TEST_TEMPS):
        raise readout.BadInput(f"{test_path}: reads not at {TEST_TEMPS}")
    return trimmed_errors([vout for _, vout in trim], tests)


def worst(values):
    return max(values, key=abs)


def trim_code(trim_folder, test_folder):
    """The sample's own trim code, which both of its runs must have found."""
    codes = [readout.printed(folder / "run.log", ["trim_code"])["trim_code"] for folder in (trim_folder, test_folder)]
    if codes[0] != codes[1] or not 0 <= codes[0] <= 63:
        raise readout.BadInput(f"trim codes {codes[0]:g} and {codes[1]:g} of one sample")
    return int(codes[0])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="trimmed error under mismatch at tt")
    parser.add_argument("--units", type=int, default=30, help="mismatch samples of the array alone")
    parser.add_argument("--channels", type=int, default=4, help="mismatch samples of the whole channel")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores for each of the two channel benches under mismatch")
    args = parser.parse_args()
    if args.channels > args.units:
        parser.error("the channel samples must be among the array samples")

    names = [f"{kind}_{unit}" for kind in ("low", "high") for unit in range(UNITS)]
    (unit_folder,) = simulate([("array_units", args.units, args.jobs)])
    folders = sample_folders(unit_folder, args.units)
    part_one = {}
    for sample, folder in folders.items():
        values = readout.printed(folder / "run.log", names)
        low = [values[f"low_{unit}"] for unit in range(UNITS)]
        high = [values[f"high_{unit}"] for unit in range(UNITS)]
        part_one[sample] = worst(unit_errors(low, high))

    part_two, codes, baseline = {}, {}, None
    if args.channels:
        trim_folder, test_folder, trim_nominal, test_nominal = simulate(
            [("channel_trim", args.channels, args.jobs), ("channel_test", args.channels, args.jobs),
             ("channel_trim", 0, 1), ("channel_test", 0, 1)])
        vdd_logic = 1.2
        baseline = worst(channel_errors(trim_nominal / "tt" / "trim_reads.txt", test_nominal / "tt" / "test_reads.txt",
                                        vdd_logic))
        trims, tests = sample_folders(trim_folder, args.channels), sample_folders(test_folder, args.channels)
        for sample in trims:
            part_two[sample] = worst(channel_errors(trims[sample] / "trim_reads.txt", tests[sample] / "test_reads.txt", vdd_logic))
            codes[sample] = trim_code(trims[sample], tests[sample])

    print()
    print("sample  array alone (C)  channel (C)  channel less nominal (C)  trim code")
    for sample, error in part_one.items():
        line = f"{sample:6d}  {error:+15.3f}"
        if sample in part_two:
            line += f"  {part_two[sample]:+11.3f}  {part_two[sample] - baseline:+24.3f}  {codes[sample]:9d}"
        print(line)
    spread = [abs(value) for value in part_one.values()]
    print()
    print(f"array alone: {len(spread)} samples, worst {max(spread):.3f} C, mean {statistics.fmean(spread):.3f} C, "
          f"sigma {statistics.pstdev(list(part_one.values())):.3f} C")
    if part_two:
        print(f"channel: nominal worst {baseline:+.3f} C, samples {min(part_two.values()):+.3f} to {max(part_two.values()):+.3f} C")
        differences = [abs(part_two[sample] - baseline - part_one[sample]) for sample in part_two]
        print(f"channel less nominal against array alone: largest difference {max(differences):.3f} C")


if __name__ == "__main__":
    try:
        main()
    except (RunError, readout.BadInput) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        sys.exit(1)
