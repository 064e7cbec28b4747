#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import readout  # noqa: E402
import runs  # noqa: E402
import transfer  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VDD_LOGIC = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
SIZE = (6.4, 3.6)


# ------------------------------------------------------------------------------
# Trimmed error over temperature
# ------------------------------------------------------------------------------

def error_plot(run, label, png):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "model" / corner
        reads = runs.parse_model(readout.read_text(folder / "model.log"))
        temps = sorted(reads)
        errors = readout.errors(temps, [reads[temp] for temp in temps], readout.V0, readout.C2)
        axes.plot(temps, errors, color=COLOURS[corner], label=f"{corner}, model")

        reads_file = run / "transfer" / corner / "transfer_reads.txt"
        channel = transfer.read_reads(reads_file, VDD_LOGIC[corner])
        points = sorted(channel)
        channel_errors = readout.errors(points, [channel[temp] for temp in points], readout.V0, readout.C2)
        axes.plot(points, channel_errors, "o", color=COLOURS[corner], label=f"{corner}, transistors")

    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.set_ylim(-0.3, 0.3)
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("error after 27 C trim (C)")
    axes.set_title(f"Trimmed error, model in 1 C steps and transistor reads\n{label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


# ------------------------------------------------------------------------------
# One read from enable to valid
# ------------------------------------------------------------------------------

def waveform_plot(run, label, png):
    rows = readout.read_wrdata(run / "transfer" / "tt" / "read_27" / "channel_waveform.txt", 2)
    times = [1e6 * row[0] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(times, [1e3 * row[1] for row in rows], color="tab:blue")
    top.set_ylabel("outp - outn (mV)")
    top.set_title(f"One read at 27 C, typical corner, transistors\n{label}", fontsize=9)
    top.grid(True, linewidth=0.3)
    bottom.plot(times, [row[2] for row in rows], color="tab:orange")
    bottom.set_ylabel("valid (V)")
    bottom.set_xlabel("time (us), enable at 1 us")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


# ------------------------------------------------------------------------------
# Error spread under unit mismatch
# ------------------------------------------------------------------------------

def mismatch_worsts(log):
    """Each sample's worst error, from the table that mismatch.py prints."""
    worsts = []
    table = False
    for line in readout.read_text(log).splitlines():
        if line.startswith("sample"):
            table = True
            continue
        words = line.split()
        if table and words and words[0].isdigit():
            worsts.append(float(words[1]))
        elif table and not words:
            break
    if not worsts:
        raise readout.BadInput(f"{log}: no sample table")
    return worsts


def mismatch_plot(log, label, png):
    worsts = mismatch_worsts(log)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(range(1, len(worsts) + 1), worsts, color="tab:blue")
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.set_ylim(-0.3, 0.3)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("worst error of a pointer cycle (C)")
    axes.set_title(f"Trimmed error from unit mismatch, array alone, {len(worsts)} samples\n{label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("--run", type=Path, required=True, help="spec folder of a signoff run of tempsense")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--mismatch", type=Path, help="log of mismatch/mismatch.py")
    parser.add_argument("--mismatch-label", help="the mismatch run, as its plot names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)
    try:
        error_plot(options.run, options.label, options.out / "error_over_temperature.png")
        waveform_plot(options.run, options.label, options.out / "read_waveform.png")
        if options.mismatch:
            mismatch_plot(options.mismatch, options.mismatch_label or options.label, options.out / "mismatch_spread.png")
    except readout.BadInput as error:
        readout.fail(str(error))


if __name__ == "__main__":
    main()
