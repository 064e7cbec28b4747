#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# powerdown.py    supply currents averaged in power-down
# ------------------------------------------------------------------------------

import sys

import readout
import waveform

SIGNALS = ("ivdd", "ilogic", "enable", "valid")
WINDOW = 10e-6


def figures(rows, vdd_logic):
    times, ivdd, ilogic, enable, valid = waveform.columns(rows, len(SIGNALS))
    if not waveform.crossings(times, valid, vdd_logic / 2, rising=True):
        raise readout.BadInput("no read completed before power-down")
    start, stop = times[-1] - WINDOW, times[-1]
    if waveform.extreme(times, enable, start, stop, max) > vdd_logic / 2:
        raise readout.BadInput("enable is high inside the averaging window")
    falls = waveform.crossings(times, enable, vdd_logic / 2, rising=False)
    if not falls or falls[-1] > start:
        raise readout.BadInput("enable did not fall before the averaging window")
    return {"i_vdd_ua": 1e6 * waveform.average(times, ivdd, start, stop),
            "i_logic_ua": 1e6 * waveform.average(times, ilogic, start, stop)}


def main(path=None):
    readout.report(lambda: figures(readout.read_wrdata(readout.bench_file("powerdown_waves.txt", path), len(SIGNALS)),
                                   readout.corner("vdd_logic")))


if __name__ == "__main__":
    main(*sys.argv[1:])
