# ------------------------------------------------------------------------------
# startup.py    bias and array settling after power-up
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from readout import BadInput, fail, read_wrdata

FILES = ("startup_fast.txt", "startup_slow.txt")
SIDES = 2
COLUMNS = 3 + SIDES

CORE_FRACTION = 0.9
SIDE_BAND = 1e-3
VCM_BAND = 1e-3

# A settled figure must then hold for this long before the window closes,
# otherwise the waveform is taken as never settling.
HOLD = 5e-6

# The window closes this long before pwr falls, ahead of its edge.
GUARD = 0.5e-6

# Smallest final currents that count as started (nominal 5 uA, and nine
# units of 2 uA a side)
CORE_FLOOR = 1e-6
SIDE_FLOOR = 4.5e-6


# ------------------------------------------------------------------------------
# Events and windows
# ------------------------------------------------------------------------------

def windows(times, pwr):
    """(start, stop) of every high phase of pwr, from the end of its rise to its fall."""
    high = max(pwr)
    if high <= 0:
        raise BadInput("pwr never rises")
    found, start, armed = [], None, pwr[0] < 0.1 * high
    for time, level in zip(times, pwr):
        if armed and level >= 0.999 * high:
            start, armed = time, False
        elif start is not None and level < 0.5 * high:
            found.append((start, time - GUARD))
            start = None
        if level < 0.1 * high:
            armed = True
    if start is not None:
        found.append((start, times[-1]))
    if not found:
        raise BadInput("no complete rise of pwr")
    for start, stop in found:
        if stop - start < 2 * HOLD:
            raise BadInput(f"pwr high from {start:g} s is too short to judge settling")
    return found


def value_at(times, values, time):
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(times, values, start, stop, low, high):
    """Time from start after which the signal stays inside [low, high] up to stop."""
    last = None
    for k, (time, value) in enumerate(zip(times, values)):
        if start <= time <= stop and not low <= value <= high:
            last = k
    if last is None:
        return 0.0
    if times[last] > stop - HOLD:
        raise BadInput(f"the signal never settles between {start:g} and {stop:g} s")
    before, after = values[last], values[last + 1]
    edge = low if before < low else high
    share = (edge - before) / (after - before) if after != before else 1.0
    crossing = times[last] + share * (times[last + 1] - times[last])
    return max(crossing - start, 0.0)


def start_time(times, current, start, stop):
    """Time to a lasting CORE_FRACTION of the final core current."""
    final = value_at(times, current, stop)
    if final < CORE_FLOOR:
        raise BadInput(f"the core has not started by {stop:g} s ({final:g} A)")
    return settle_time(times, current, start, stop, CORE_FRACTION * final, float("inf"))


def side_time(times, current, start, stop):
    """Time to a side current within SIDE_BAND of its final value, either sign."""
    final = value_at(times, current, stop)
    if abs(final) < SIDE_FLOOR:
        raise BadInput(f"a side carries no current at {stop:g} s ({final:g} A)")
    band = SIDE_BAND * abs(final)
    return settle_time(times, current, start, stop, final - band, final + band)


def vcm_time(times, vcm, start, stop):
    final = value_at(times, vcm, stop)
    return settle_time(times, vcm, start, stop, final - VCM_BAND, final + VCM_BAND)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(*runs):
    """Worst settling times over every run and every rise of pwr, in us."""
    starts, sides, vcms = [], [], []
    for rows in runs:
        if len(rows) < 2:
            raise BadInput("fewer than two time points")
        times = [row[0] for row in rows]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise BadInput("time does not rise")
        pwr, core, vcm = ([row[k] for row in rows] for k in (1, 2, 3))
        for start, stop in windows(times, pwr):
            starts.append(start_time(times, core, start, stop))
            vcms.append(vcm_time(times, vcm, start, stop))
            for side in range(SIDES):
                current = [row[4 + side] for row in rows]
                sides.append(side_time(times, current, start, stop))
    return {
        "t_start_us": 1e6 * max(starts),
        "t_side_us": 1e6 * max(sides),
        "t_vcm_us": 1e6 * max(vcms),
    }


def main(folder):
    runs = [read_wrdata(Path(folder) / name, COLUMNS) for name in FILES]
    for name, value in figures(*runs).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except BadInput as error:
        fail(str(error))
