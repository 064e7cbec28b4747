#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterisation_table.py    figures of the characterisation runs as one table
# ------------------------------------------------------------------------------

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import readout

CORNERS = ["tt", "slow_cold", "fast_hot"]

# bench, figure, words for the table
CORNER_FIGURES = [
    ("amplifier_gain", "gain_db", "Amplifier DC gain, iamp from the bias block (dB)"),
    ("amplifier_gain", "gain_ideal_db", "Amplifier DC gain, iamp an ideal 10 uA (dB)"),
    ("amplifier_gain", "i_amp_ua", "Amplifier current, iamp from the bias block (uA)"),
    ("amplifier_gain", "i_amp_ideal_ua", "Amplifier current, iamp an ideal 10 uA (uA)"),
    ("amplifier_gain", "i_iamp_ua", "iamp from the bias block (uA)"),
    ("integrator_settling", "error_2us", "Settling error at 2 us, iamp from the bias block"),
    ("integrator_settling", "error_3us", "Settling error at 3 us, iamp from the bias block"),
    ("integrator_settling", "error_2us_ideal", "Settling error at 2 us, iamp an ideal 10 uA"),
    ("integrator_settling", "error_3us_ideal", "Settling error at 3 us, iamp an ideal 10 uA"),
    ("unit_current", "unit_change", "Unit current change, 80 mV output step"),
    ("unit_current", "side_change", "Side current change with 17 switches off, 80 mV step"),
    ("vcm_source", "r_vcm_kohm", "vcm source resistance (kOhm)"),
    ("plate_ramp", "ramp_us", "CIN plate ramp to 50 mV at power-down (us)"),
    ("plate_ramp", "v_npn_min_mv", "Lowest npn node at power-down (mV)"),
]

# folder of each npn run, and words for the table
NPN_RUNS = [
    ("npn_quarter", "npn bench, 0.5/8.5 uA a side"),
    ("npn_nominal", "npn bench, 2/34 uA a side"),
    ("npn_four", "npn bench, 8/136 uA a side"),
]
NPN_FIGURES = [
    ("slope_20dvbe_mv_per_k", "slope of 20 dVbe (mV/K)"),
    ("dvbe_27_mv", "dVbe at 27 C (mV)"),
    ("vbe_low_27_v", "Vbe low at 27 C (V)"),
]

OFFSET_NAMES = ["offset_a_mv", "offset_b_mv"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def offset_summary(samples):
    """Sigma of each chopper state over the samples, and the sum of the two states farthest from zero."""
    if len(samples) < 2:
        raise readout.BadInput(f"{len(samples)} offset samples, at least 2 needed")
    state_a = [sample["offset_a_mv"] for sample in samples]
    state_b = [sample["offset_b_mv"] for sample in samples]
    sums = [1e3 * (a + b) for a, b in zip(state_a, state_b)]
    return {
        "samples": len(samples),
        "sigma_a_mv": statistics.stdev(state_a),
        "sigma_b_mv": statistics.stdev(state_b),
        "sum_worst_uv": readout.worst(sums),
    }


def offset_samples(folder):
    runs = sorted(Path(folder).glob("spec/amplifier_offset/tt_sample_*/run.log"))
    return [readout.printed(path, OFFSET_NAMES) for path in runs]


def corner_figures(folder):
    """{(bench, figure, corner): value}, None where a run gave nothing."""
    found = {}
    for bench in dict.fromkeys(bench for bench, _, _ in CORNER_FIGURES):
        names = [name for one, name, _ in CORNER_FIGURES if one == bench]
        for corner in CORNERS:
            path = Path(folder) / "spec" / bench / corner / "run.log"
            try:
                values = readout.printed(path, names)
            except readout.BadInput as error:
                print(f"error: {error}", file=sys.stderr)
                values = {}
            for name in names:
                found[bench, name, corner] = values.get(name)
    return found


def npn_figures(folder, run):
    """{(figure, corner): value} from the post script of each corner's npn run."""
    found = {}
    names = [name for name, _ in NPN_FIGURES]
    for corner in CORNERS:
        logs = sorted(Path(folder).glob(f"{run}_{corner}/spec/npn/{corner}_*/post.log"))
        try:
            if len(logs) != 1:
                raise readout.BadInput(f"{run} at {corner}: {len(logs)} post logs")
            values = readout.printed(logs[0], names)
        except readout.BadInput as error:
            print(f"error: {error}", file=sys.stderr)
            values = {}
        for name in names:
            found[name, corner] = values.get(name)
    return found


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cell(value):
    return "failed" if value is None else f"{value:.4g}"


def table(folder):
    """The table's lines, and whether every figure was found."""
    lines = ["| Figure | tt | slow_cold | fast_hot |", "|---|---|---|---|"]
    complete = True

    corners = corner_figures(Path(folder) / "corners")
    for bench, name, words in CORNER_FIGURES:
        values = [corners[bench, name, corner] for corner in CORNERS]
        complete &= None not in values
        lines.append(f"| {words} | " + " | ".join(map(cell, values)) + " |")

    try:
        summary = offset_summary(offset_samples(Path(folder) / "offset"))
        lines.append(f"| Amplifier offset sigma, chopper state A, {summary['samples']} samples (mV) | {cell(summary['sigma_a_mv'])} | | |")
        lines.append(f"| Amplifier offset sigma, chopper state B, {summary['samples']} samples (mV) | {cell(summary['sigma_b_mv'])} | | |")
        lines.append(f"| Sum of the two states, farthest from zero (uV) | {cell(summary['sum_worst_uv'])} | | |")
    except readout.BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        lines.append("| Amplifier offset | failed | | |")
        complete = False

    for run, words in NPN_RUNS:
        found = npn_figures(folder, run)
        for name, figure in NPN_FIGURES:
            values = [found[name, corner] for corner in CORNERS]
            complete &= None not in values
            lines.append(f"| {words}, {figure} | " + " | ".join(map(cell, values)) + " |")
    return lines, complete


def main(folder="build/characterisation"):
    lines, complete = table(folder)
    print("\n".join(lines))
    if not complete:
        readout.fail("some figures are missing")


if __name__ == "__main__":
    main(*sys.argv[1:])
