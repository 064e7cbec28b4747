#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakeup.py    wake-up, active current and junction figures
# ------------------------------------------------------------------------------

import sys

import readout
import waveform

SIGNALS = ("vout", "ivdd", "enable", "valid", "q1", "q2", "vcm", "samp", "vref")
BAND_C = 0.25
CIN = 20e-12
EDGE_WINDOW = (100e-9, 10e-9)
FINAL_WINDOW = 0.5e-6
GUARD = 50e-9
REFERENCE_GAIN = -2 * readout.COFF_UNITS / readout.CF_UNITS


def figures(rows, temp, vdd, vdd_logic):
    times, *signals = waveform.columns(rows, len(SIGNALS))
    wave = dict(zip(SIGNALS, signals))
    rises = waveform.crossings(times, wave["enable"], vdd_logic / 2, rising=True)
    falls = waveform.crossings(times, wave["enable"], vdd_logic / 2, rising=False)
    valids = waveform.crossings(times, wave["valid"], vdd_logic / 2, rising=True)
    sample_ends = waveform.crossings(times, wave["samp"], vdd / 2, rising=False)
    if len(rises) != 2 or len(falls) != 2 or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise readout.BadInput("not two complete reads, each between an enable rise and fall")

    # The second read is a reference read. Its output band is the first
    # read's 0.25 C in volts.
    values = {"t_wake_us": 0.0, "t_valid_us": 0.0, "t_settle_us": 0.0, "valid_error_c": 0.0, "i_cin_vcm_na": 0.0}
    for read, (rise, fall) in enumerate(zip(rises, falls), 1):
        valid = [time for time in valids if rise < time < fall]
        if len(valid) != 1:
            raise readout.BadInput(f"read {read}: valid rose {len(valid)} times")
        end = fall - GUARD
        final = waveform.average(times, wave["vout"], end - FINAL_WINDOW, end)
        if read == 1:
            kelvin_per_volt = readout.sensitivity(final, temp)
        else:
            vref = waveform.average(times, wave["vref"], end - FINAL_WINDOW, end)
            values["reference_v"] = final
            values["vref_v"] = vref
            values["reference_error_uv"] = 1e6 * (final - REFERENCE_GAIN * vref)
        band = BAND_C / kelvin_per_volt
        settle = waveform.settled_after(times, wave["vout"], final, band, rise, end)
        at_valid = waveform.value_at(times, wave["vout"], valid[0])
        values["t_valid_us"] = max(values["t_valid_us"], 1e6 * (valid[0] - rise))
        values["t_settle_us"] = max(values["t_settle_us"], 1e6 * (settle - rise))
        values["t_wake_us"] = max(values["t_wake_us"], 1e6 * (max(settle, valid[0]) - rise))
        values["valid_error_c"] = max(values["valid_error_c"], abs(at_valid - final) * kelvin_per_volt)
        if read == 1:
            values["i_active_ua"] = 1e6 * waveform.average(times, wave["ivdd"], rise, valid[0])
            values["vout_final_mv"] = 1e3 * final
        edges = [time for time in sample_ends if rise < time < valid[0]]
        if len(edges) != 2:
            raise readout.BadInput(f"read {read}: {len(edges)} sampling edges, 2 expected")
        for edge in edges:
            early, late = edge - EDGE_WINDOW[0], edge - EDGE_WINDOW[1]
            slope = (waveform.value_at(times, wave["vcm"], late) - waveform.value_at(times, wave["vcm"], early)) / (late - early)
            values["i_cin_vcm_na"] = max(values["i_cin_vcm_na"], 1e9 * CIN * abs(slope))

    values["v_junction_max_v"] = max(max(map(abs, wave["q1"])), max(map(abs, wave["q2"])))
    values["v_npn_min_v"] = min(min(wave["q1"]), min(wave["q2"]))
    return values


def main(path=None):
    readout.report(lambda: figures(readout.read_wrdata(readout.bench_file("wakeup_waves.txt", path), len(SIGNALS)),
                                   readout.corner("temp"), readout.corner("vdd"), readout.corner("vdd_logic")))


if __name__ == "__main__":
    main(*sys.argv[1:])
