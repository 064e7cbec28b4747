#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bandgap.py    figures of the bandgap and trim benches
# ------------------------------------------------------------------------------

import math
import os
import sys

import readout
import stability
from readout import BadInput

TARGET      = 1.2
CODES       = 64
DRIFT_CODES = ("trim", 4, 59)
DRIFT_TEMPS = (-40, 27, 85)
TABLE_CODES = (0, 16, 32, 48, 63)
TABLE_TEMPS = tuple(range(-40, 90, 5))

# Vref bends by well under 0.05 mV from one 5 C step to the next, and moves by
# less than 15 mV from 27 C at any code. A larger bend or move marks a solution
# that settled on a wrong state of the circuit.
TABLE_BEND  = 3e-4
DRIFT_LIMIT = 30e-3

# settling band after pwr rises, and the kick's read-out time after a switching
START_BAND = 1e-4
KICK_DELAY = 3.0e-6

# Windows close this long before the next event, ahead of its edge. Averages
# are taken over the last SETTLED_SPAN of a window, and a signal that is still
# moving within twice that span is taken as never settling.
GUARD        = 0.1e-6
SETTLED_SPAN = 0.5e-6
CURRENT_SPAN = 5e-6

# A read samples vref at the ends of four phases 4 us apart, all with one sign.
SAMPLES        = 4
SAMPLE_SPACING = 4e-6
NOISE_BAND     = (100.0, 10e6)

BOLTZMANN    = 1.380649e-23
CHECK_LIMITS = (0.8, 1.25)

WAVE_COLUMNS = ("pwr", "off", "vref", "q1", "q2", "i_vdd")


# ------------------------------------------------------------------------------
# Files written by the decks
# ------------------------------------------------------------------------------

def numbers(path, columns):
    """Rows of a file of numbers, each with exactly the given number of columns."""
    rows = readout.read_rows(path)
    if not rows:
        raise BadInput(f"{path}: no data")
    values = []
    for number, words in enumerate(rows, 1):
        if len(words) != columns:
            raise BadInput(f"{path}:{number}: {len(words)} columns, {columns} expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, row)):
            raise BadInput(f"{path}:{number}: not a finite number")
        values.append(row)
    return values


def code_sweep(path):
    """Vref of codes 0 to 63 at 27 C, in code order."""
    rows = numbers(path, 2)
    if len(rows) != CODES or [round(row[0]) for row in rows] != list(range(CODES)):
        raise BadInput(f"{path}: codes 0 to {CODES - 1} expected once each, in order")
    return [row[1] for row in rows]


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_code(vrefs):
    """Code whose Vref lies nearest the target; the lower code on a tie."""
    return min(range(len(vrefs)), key=lambda code: (abs(vrefs[code] - TARGET), code))


def steps(vrefs):
    """Mean, smallest and largest step between neighbouring codes, in mV."""
    differences = [1e3 * (high - low) for low, high in zip(vrefs, vrefs[1:])]
    if not differences:
        raise BadInput("fewer than two codes")
    return sum(differences) / len(differences), min(differences), max(differences)


def trim_figures(vrefs):
    mean, smallest, largest = steps(vrefs)
    return {
        "trim_code": trim_code(vrefs),
        "vref_mid_v": vrefs[CODES // 2],
        "step_mv": mean,
        "step_min_mv": smallest,
        "step_max_mv": largest,
    }


def table_rows(rows, trim):
    """(temp, code, vref) lines of the table, codes in table order and then trim."""
    found = {}
    for temp, vref, code in rows:
        key = (round(code), round(temp))
        if abs(code - key[0]) > 1e-6 or abs(temp - key[1]) > 1e-6:
            raise BadInput(f"temperature {temp} or code {code} off the grid")
        found[key] = vref
    codes = list(dict.fromkeys(TABLE_CODES + (trim,)))
    lines = []
    for code in codes:
        for temp in TABLE_TEMPS:
            if (code, temp) not in found:
                raise BadInput(f"no Vref at code {code} and {temp} C")
            lines.append((temp, code, found[(code, temp)]))
        curve = [found[(code, temp)] for temp in TABLE_TEMPS]
        for temp, low, mid, high in zip(TABLE_TEMPS[1:], curve, curve[1:], curve[2:]):
            if abs(low - 2 * mid + high) > TABLE_BEND:
                raise BadInput(f"Vref at code {code} bends by {1e3 * abs(low - 2 * mid + high):.3g} mV at {temp} C")
    return lines


def write_table(path, lines):
    with open(path, "w") as handle:
        for temp, code, vref in lines:
            handle.write(f"{temp} {code} {vref:.7f}\n")


# ------------------------------------------------------------------------------
# Drift and supply
# ------------------------------------------------------------------------------

def drift_figures(vrefs, sweep):
    """Vref at -40 and 85 C less Vref at 27 C, in mV, for the trim code and codes 4 and 59.

    sweep holds Vref of every code at 27 C, against which each point is checked.
    """
    expected = len(DRIFT_CODES) * len(DRIFT_TEMPS)
    if len(vrefs) != expected:
        raise BadInput(f"{len(vrefs)} drift points, {expected} expected")
    figures = {}
    for index, code in enumerate(DRIFT_CODES):
        cold, room, hot = vrefs[3 * index: 3 * index + 3]
        reference = sweep[trim_code(sweep) if code == "trim" else code]
        if abs(room - reference) > 1e-4 or max(abs(cold - room), abs(hot - room)) > DRIFT_LIMIT:
            raise BadInput(f"Vref at code {code} ({cold:.6g}, {room:.6g} and {hot:.6g} V) does not match the code sweep")
        suffix = "" if code == "trim" else f"_code{code}"
        figures[f"vref_m40{suffix}_mv"] = 1e3 * (cold - room)
        figures[f"vref_85{suffix}_mv"] = 1e3 * (hot - room)
        if code == "trim":
            figures["vref_trim_v"] = room
    return figures


def supply_shift(rows):
    """Largest Vref change over the supply sweep, in mV."""
    supplies = [row[0] for row in rows]
    if min(supplies) > 3.0 + 1e-9 or max(supplies) < 3.6 - 1e-9:
        raise BadInput("the supply sweep must span 3.0 to 3.6 V")
    vrefs = [row[1] for row in rows]
    return 1e3 * (max(vrefs) - min(vrefs))


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def edges(times, signal, rising):
    """Times at which a logic signal crosses half its peak, one direction."""
    half = max(signal) / 2
    if half <= 0:
        raise BadInput("a control line never rises")
    found = []
    for k in range(1, len(times)):
        before, after = signal[k - 1] - half, signal[k] - half
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BadInput(f"{time:g} s lies outside the transient")
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def mean_over(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if stop <= start:
        raise BadInput("an empty averaging window")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def settle_time(times, values, start, stop, final, band):
    """Time from start after which the signal stays within band of final until stop."""
    last = None
    for k, (time, value) in enumerate(zip(times, values)):
        if start <= time <= stop and abs(value - final) > band:
            last = k
    if last is None:
        return 0.0
    if times[last] > stop - 2 * SETTLED_SPAN:
        raise BadInput(f"vref does not settle between {start:g} and {stop:g} s")
    before, after = values[last] - final, values[last + 1] - final
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after) if after != before else 1.0
    return max(times[last] + share * (times[last + 1] - times[last]) - start, 0.0)


def next_event(events, time, end):
    """Close of the window that opens at time: the next event less GUARD, or the end."""
    later = [event - GUARD for event in events if event > time]
    return min(later + [end])


def transient_figures(rows):
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BadInput("time does not rise")
    wave = {name: [row[1 + k] for row in rows] for k, name in enumerate(WAVE_COLUMNS)}
    end = times[-1]

    rises = edges(times, wave["pwr"], True)
    falls = edges(times, wave["pwr"], False)
    switchings = edges(times, wave["off"], True) + edges(times, wave["off"], False)
    if len(rises) < 2 or not falls or len(switchings) < 2:
        raise BadInput("expected two pwr rises, a pwr fall and two COFF switchings")
    events = sorted(rises + falls + switchings)

    # start-up, each from a pwr rise to the next event
    starts = []
    for rise in rises:
        stop = next_event(events, rise, end)
        if stop - rise < 4 * SETTLED_SPAN:
            raise BadInput(f"pwr high from {rise:g} s is too short to judge settling")
        final = mean_over(times, wave["vref"], stop - SETTLED_SPAN, stop)
        starts.append(settle_time(times, wave["vref"], rise, stop, final, START_BAND))

    # COFF kick, against the value settled before the next event
    kicks = []
    for switching in switchings:
        stop = next_event(events, switching, end)
        if stop - switching < KICK_DELAY + 2 * SETTLED_SPAN:
            raise BadInput(f"the switching at {switching:g} s is too close to the next event")
        settled = mean_over(times, wave["vref"], stop - SETTLED_SPAN, stop)
        kicks.append(abs(value_at(times, wave["vref"], switching + KICK_DELAY) - settled))

    # supply current before the first switching and at the end of power-down
    supply = [-current for current in wave["i_vdd"]]
    first = min(switchings)
    fall = falls[0]
    first -= GUARD
    again = next_event(rises, fall, end)
    if first - CURRENT_SPAN < rises[0] or again - CURRENT_SPAN < fall:
        raise BadInput("no quiet span for the supply currents")

    return {
        "t_start_us": 1e6 * max(starts),
        "t_start_first_us": 1e6 * starts[0],
        "t_start_again_us": 1e6 * starts[-1],
        "kick_error_uv": 1e6 * max(kicks),
        "i_active_ua": 1e6 * mean_over(times, supply, first - CURRENT_SPAN, first),
        "i_off_ua": 1e6 * mean_over(times, supply, again - CURRENT_SPAN, again),
        "v_junction_max_v": max(abs(value) for name in ("q1", "q2") for value in wave[name]),
    }


# ------------------------------------------------------------------------------
# Loops and noise
# ------------------------------------------------------------------------------

def loop_figures(name, path):
    try:
        ugf, margin = stability.phase_margin(*stability.read_loop(path))
    except stability.DataError as error:
        raise BadInput(f"{name} loop: {error}") from None
    return {f"pm_{name}_deg": margin, f"ugf_{name}_mhz": ugf / 1e6}


def read_weight(frequency):
    """Power gain of the mean of the four samples that a read takes."""
    phase = math.pi * frequency * SAMPLE_SPACING
    if abs(math.sin(phase)) < 1e-12:
        return 1.0
    return (math.sin(SAMPLES * phase) / (SAMPLES * math.sin(phase))) ** 2


def noise_rms(rows, weight=None):
    """rms over NOISE_BAND of a density spectrum (f, V/sqrt(Hz)), by the trapezoid rule."""
    low, high = NOISE_BAND
    points = [(f, s * s * (weight(f) if weight else 1.0)) for f, s in rows if low <= f <= high]
    if len(points) < 2 or points[0][0] > low * 1.5 or points[-1][0] < high / 1.5:
        raise BadInput(f"the noise spectrum does not cover {low:g} to {high:g} Hz")
    if any(f2 <= f1 for (f1, _), (f2, _) in zip(points, points[1:])):
        raise BadInput("noise frequencies do not rise")
    return math.sqrt(sum((f2 - f1) * (p1 + p2) / 2 for (f1, p1), (f2, p2) in zip(points, points[1:])))


def check_ratio(path, temp):
    """Noise density of the lone rppd against 4kTR."""
    rows = numbers(path, 2)
    resistance, density = rows[0]
    if resistance <= 0:
        raise BadInput(f"{path}: the check resistance is {resistance:g} Ohm")
    ratio = density / math.sqrt(4 * BOLTZMANN * (temp + readout.KELVIN) * resistance)
    if not CHECK_LIMITS[0] <= ratio <= CHECK_LIMITS[1]:
        raise BadInput(f"the rppd noise is {ratio:.3g} times 4kTR, so .noise does not count it")
    return ratio


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def bench_figures(folder, temp):
    def path(name):
        return os.path.join(folder, name)

    vrefs = code_sweep(path("bandgap_codes.txt"))
    figures = drift_figures([row[-1] for row in numbers(path("bandgap_drift.txt"), 2)], vrefs)
    figures["supply_shift_mv"] = supply_shift(numbers(path("bandgap_supply.txt"), 2))
    figures.update(transient_figures(readout.read_wrdata(path("bandgap_wave.txt"), len(WAVE_COLUMNS))))
    figures.update(loop_figures("core", path("bandgap_loop_core.txt")))
    figures.update(loop_figures("buffer", path("bandgap_loop_buffer.txt")))
    spectrum = numbers(path("bandgap_noise.txt"), 2)
    figures["noise_uv"] = 1e6 * noise_rms(spectrum, read_weight)
    figures["noise_band_uv"] = 1e6 * noise_rms(spectrum)
    figures["rppd_noise_ratio"] = check_ratio(path("bandgap_check.txt"), temp)
    return figures


def trim_bench_figures(folder):
    vrefs = code_sweep(os.path.join(folder, "bandgap_codes.txt"))
    figures = trim_figures(vrefs)
    lines = table_rows(numbers(os.path.join(folder, "bandgap_temps.txt"), 3), figures["trim_code"])
    write_table(os.path.join(folder, "bandgap_table.txt"), lines)
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv == ["trim"]:
        readout.report(lambda: trim_bench_figures(folder))
    elif not argv:
        readout.report(lambda: bench_figures(folder, readout.corner("temp")))
    else:
        readout.fail("usage: bandgap.py [trim]")


if __name__ == "__main__":
    main(sys.argv[1:])
