#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply.py    logic supply absence, ramp and dip figures
# ------------------------------------------------------------------------------

import sys

import readout
import waveform

SIGNALS = ("vout", "ivdd", "logic", "valid")
ABSENT = (4e-6, 8e-6)
RAMP = (8e-6, 18e-6)
SETTLE_WINDOW = 0.5e-6


def dips(times, logic, vdd_logic):
    """Start and end of each interval in which vdd_logic is below half its value."""
    level = vdd_logic / 2
    starts = [time for time in waveform.crossings(times, logic, level, rising=False) if time > RAMP[1]]
    ends = [time for time in waveform.crossings(times, logic, level, rising=True) if time > RAMP[1]]
    if not starts or len(starts) != len(ends) or any(end <= start for start, end in zip(starts, ends)):
        raise readout.BadInput("no complete vdd_logic dip after the ramp")
    return list(zip(starts, ends))


def figures(rows, temp, vdd_logic):
    times, vout, ivdd, logic, valid = waveform.columns(rows, len(SIGNALS))
    if waveform.extreme(times, logic, *ABSENT, max) > 0.05:
        raise readout.BadInput("vdd_logic is not absent in its window")

    values = {
        "i_vdd_absent_ua": 1e6 * waveform.average(times, ivdd, *ABSENT),
        "i_vdd_ramp_ua": 1e6 * waveform.average(times, ivdd, *RAMP),
        "i_vdd_ramp_peak_ua": 1e6 * waveform.extreme(times, ivdd, *RAMP, max),
    }

    # after each dip valid must stay low until a whole new read has run
    rises = waveform.crossings(times, valid, vdd_logic / 2, rising=True)
    restarts, reads = [], []
    for start, end in dips(times, logic, vdd_logic):
        later = [time for time in rises if time > end]
        if waveform.value_at(times, valid, end + 0.1e-6) > vdd_logic / 2:
            later = [end]
        if not later:
            raise readout.BadInput(f"no read completed after the dip at {1e6 * start:.2f} us")
        restarts.append(later[0] - end)
        falls = [time for time in waveform.crossings(times, valid, vdd_logic / 2, rising=False) if time > later[0]]
        stop = falls[0] if falls else times[-1]
        reads.append(waveform.average(times, vout, stop - SETTLE_WINDOW, stop))

    kelvin_per_volt = readout.sensitivity(reads[0], temp)
    values["restart_min_us"] = 1e6 * min(restarts)
    values["read_spread_c"] = (max(reads) - min(reads)) * kelvin_per_volt
    values["vout_restart_mv"] = 1e3 * reads[0]
    return values


def main(path=None):
    readout.report(lambda: figures(readout.read_wrdata(readout.bench_file("supply_waves.txt", path), len(SIGNALS)),
                                   readout.corner("temp"), readout.corner("vdd_logic")))


if __name__ == "__main__":
    main(*sys.argv[1:])
