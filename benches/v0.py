#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# v0.py    readout constants from the npn and bandgap benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import readout  # noqa: E402

GAIN_STEPS = 20


def constants(rows, bandgap):
    """V0 - Voff and C2 fitted together on the summed npn steps less the
    offset of the trimmed bandgap, and the bandgap's own bow."""
    temps = [row[0] for row in rows]
    if readout.TRIM_C not in temps or min(temps) > -40 or max(temps) < 85:
        raise readout.BadInput("the npn sweep must hold 27 C and both ends")
    code = bandgap["code"]
    bows = [fit.vref(bandgap, temp, code) - fit.vref(bandgap, readout.TRIM_C, code) for temp in temps]
    vouts = [GAIN_STEPS / 2 * (row[1] + row[2]) - readout.OFFSET_GAIN * (readout.VREF + bow)
             for row, bow in zip(rows, bows)]
    shift, c2 = readout.best_curvature(temps, vouts, readout.VOFF)
    bow_fit = fit.polynomial_fit([temp - readout.TRIM_C for temp in temps], bows)

    # paired with a reference read, Vout - 2 R is the npn steps alone
    paired = [GAIN_STEPS / 2 * (row[1] + row[2]) - readout.VOFF for row in rows]
    paired_shift, paired_c2 = readout.best_curvature(temps, paired, readout.VOFF)
    return {
        "v0_shift_mv": 1e3 * shift,
        "c2_per_k": c2,
        "paired_v0_shift_mv": 1e3 * paired_shift,
        "paired_c2_per_k": paired_c2,
        "error_fit_c": readout.worst(readout.errors(temps, vouts, readout.VOFF + shift, c2)),
        "error_readout_c": readout.worst(readout.errors(temps, vouts, readout.V0, readout.C2)),
        "vref_bow_1": bow_fit[1],
        "vref_bow_2": bow_fit[2],
        "vref_bow_3": bow_fit[3],
        "vref_bow_m40_mv": 1e3 * bows[temps.index(min(temps))],
        "vref_bow_85_mv": 1e3 * bows[temps.index(max(temps))],
    }


def main(argv):
    if len(argv) != 2:
        readout.fail("usage: v0.py NPN_SWEEP BANDGAP_TRIM_FOLDER")
    try:
        values = constants(readout.read_wrdata(argv[0], 4), fit.fit_bandgap(argv[1]))
    except readout.BadInput as error:
        readout.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
