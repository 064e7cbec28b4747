#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transfer.py    trimmed error and slope from the transfer reads
# ------------------------------------------------------------------------------

import sys

import readout

TEMPERATURES = (-40.0, 27.0, 85.0)


def read_reads(path, vdd_logic):
    """Temperature and output of each read, from lines 'temp vout valid_low'."""
    lines = readout.read_rows(path)
    reads = {}
    for number, words in enumerate(lines, 1):
        try:
            temp, vout, valid_low = map(float, words)
        except ValueError:
            raise readout.BadInput(f"{path}:{number}: '{' '.join(words)}' is not three numbers") from None
        if valid_low < vdd_logic / 2:
            raise readout.BadInput(f"{path}:{number}: valid was low while the output was read at {temp:g} C")
        if temp in reads:
            raise readout.BadInput(f"{path}:{number}: a second read at {temp:g} C")
        reads[temp] = vout
    if sorted(reads) != sorted(TEMPERATURES):
        raise readout.BadInput(f"{path}: reads at {sorted(reads)} C, not at {list(TEMPERATURES)} C")
    return reads


def figures(reads, v0=readout.V0, c2=readout.C2):
    temps = sorted(reads)
    vouts = [reads[temp] for temp in temps]
    errors = readout.errors(temps, vouts, v0, c2)
    values = {"error_max_c": max(map(abs, errors)), "slope_mv_per_k": 1e3 * readout.slope(temps, vouts)}
    for temp, vout, error in zip(temps, vouts, errors):
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        values[f"vout_{label}_mv"] = 1e3 * vout
        values[f"error_{label}_c"] = error
        values[f"read_{label}_c"] = temp + error
    return values


def main(path=None):
    readout.report(lambda: figures(read_reads(readout.bench_file("transfer_reads.txt", path), readout.corner("vdd_logic"))))


if __name__ == "__main__":
    main(*sys.argv[1:])
