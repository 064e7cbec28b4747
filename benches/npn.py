#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# npn.py    dVbe figures and readout zero from the npn bench
# ------------------------------------------------------------------------------

import sys

import readout

GAIN_STEPS = 20


def figures(rows):
    temps = [row[0] for row in rows]
    if readout.TRIM_C not in temps or len(temps) < 3:
        raise readout.BadInput("the sweep must hold the trim temperature and both ends")
    # summed output of one read, both sides of the pair, before offset subtraction
    summed = [GAIN_STEPS / 2 * (row[1] + row[2]) for row in rows]
    vouts = [value - readout.VOFF for value in summed]
    at_trim = rows[temps.index(readout.TRIM_C)]

    shift = readout.best_shift(temps, vouts, readout.VOFF)
    curved_shift, c2 = readout.best_curvature(temps, vouts, readout.VOFF)
    return {
        "dvbe_27_mv": 1e3 * (at_trim[1] + at_trim[2]) / 2,
        "vbe_low_27_v": at_trim[3],
        "vbe_high_27_v": at_trim[4],
        "slope_20dvbe_mv_per_k": 1e3 * readout.slope(temps, summed),
        "error_ptat_c": readout.worst(readout.errors(temps, vouts, readout.VOFF)),
        "v0_shift_mv": 1e3 * shift,
        "error_v0_c": readout.worst(readout.errors(temps, vouts, readout.VOFF + shift)),
        "fit_v0_shift_mv": 1e3 * curved_shift,
        "fit_c2_per_k": c2,
        "error_fit_c": readout.worst(readout.errors(temps, vouts, readout.VOFF + curved_shift, c2)),
        "error_readout_c": readout.worst(readout.errors(temps, vouts, readout.V0, readout.C2)),
    }


def main(path=None):
    readout.report(lambda: figures(readout.read_wrdata(readout.bench_file("npn_sweep.txt", path), 4)))


if __name__ == "__main__":
    main(*sys.argv[1:])
