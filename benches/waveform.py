# ------------------------------------------------------------------------------
# waveform.py    edges, averages and settling of sampled waveforms
# ------------------------------------------------------------------------------

from readout import BadInput


def columns(rows, count):
    """Time and each signal of wrdata rows, with time strictly rising."""
    if len(rows) < 2:
        raise BadInput("fewer than two time points")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BadInput("time does not rise")
    return [times] + [[row[k] for row in rows] for k in range(1, count + 1)]


def crossings(times, values, level, rising=True):
    """Times at which the signal crosses level in the given direction, interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def average(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise BadInput(f"window {start:g} to {stop:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    area, last_time, last_value = 0.0, start, value_at(times, values, start)
    for time, value in zip(times, values):
        if start < time < stop:
            area += (time - last_time) * (value + last_value) / 2
            last_time, last_value = time, value
    area += (stop - last_time) * (value_at(times, values, stop) + last_value) / 2
    return area / (stop - start)


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BadInput(f"{time:g} s lies outside the run")
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def extreme(times, values, start, stop, pick=max):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise BadInput(f"no point between {start:g} and {stop:g} s")
    return pick(inside)


def settled_after(times, values, final, band, start, stop):
    """First time after start from which the signal stays within final +- band up to stop."""
    last_out = start
    for time, value in zip(times, values):
        if start <= time <= stop and abs(value - final) > band:
            last_out = time
    if last_out >= stop:
        raise BadInput("the signal never settles inside the window")
    return last_out
