#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_load.py    acquisition error of the switched ADC load
# ------------------------------------------------------------------------------

import sys

import readout
import waveform

SIGNALS = ("vout", "vadc", "valid", "sample")
SETTLED = 0.4e-6
GUARD = 10e-9


def figures(rows, temp, vdd, vdd_logic):
    times, vout, vadc, valid, sample = waveform.columns(rows, len(SIGNALS))
    rises = waveform.crossings(times, sample, vdd / 2, rising=True)
    falls = waveform.crossings(times, sample, vdd / 2, rising=False)
    if not rises or len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise readout.BadInput("no complete acquisition")
    valids = waveform.crossings(times, valid, vdd_logic / 2, rising=True)
    if not valids or valids[0] > rises[0] - SETTLED:
        raise readout.BadInput("valid did not rise before the first acquisition")
    if waveform.extreme(times, valid, valids[0] + GUARD, times[-1], min) < vdd_logic / 2:
        raise readout.BadInput("valid fell during the acquisitions")

    held = waveform.average(times, vout, rises[0] - SETTLED, rises[0] - GUARD)
    kelvin_per_volt = readout.sensitivity(held, temp)
    errors = [waveform.value_at(times, vadc, fall - GUARD) - held for fall in falls]
    recovered = waveform.average(times, vout, times[-1] - SETTLED, times[-1]) - held
    return {
        "acquisition_error_c": max(map(abs, errors)) * kelvin_per_volt,
        "hold_shift_c": abs(recovered) * kelvin_per_volt,
        "acquisitions": len(falls),
        "vout_hold_mv": 1e3 * held,
    }


def main(path=None):
    readout.report(lambda: figures(readout.read_wrdata(readout.bench_file("adc_load_waves.txt", path), len(SIGNALS)),
                                   readout.corner("temp"), readout.corner("vdd"), readout.corner("vdd_logic")))


if __name__ == "__main__":
    main(*sys.argv[1:])
