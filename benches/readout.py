# ------------------------------------------------------------------------------
# readout.py    temperature readout and its trim, shared by benches
# ------------------------------------------------------------------------------

import math
import os
import re
import sys

KELVIN = 273.15
TRIM_C = 27.0

# design constants of the offset subtraction
COFF_UNITS  = 3
CF_UNITS    = 10
VREF        = 1.2
OFFSET_GAIN = 4 * COFF_UNITS / CF_UNITS
VOFF        = OFFSET_GAIN * VREF

# Readout zero V0 = VOFF + V0_SHIFT and second-order term C2, fitted together
# on the npn bench and the trimmed bandgap's Vref(T) at tt (make v0 prints
# v0_shift_mv and c2_per_k). Both are design constants, the same for every
# part and corner.
V0_SHIFT = 71.07e-3
C2       = -2.243e-4
V0       = VOFF + V0_SHIFT

# Paired with a reference read R = -2 (COFF/CF) Vref, Vout - 2 R is the npn
# steps alone, read with V0 and C2 fitted on the npn bench alone (make v0
# prints paired_v0_shift_mv and paired_c2_per_k)
PAIRED_V0_SHIFT = 71.00e-3
PAIRED_C2       = -1.644e-4
PAIRED_V0       = VOFF + PAIRED_V0_SHIFT

# Vref(T) - Vref(27 C) of the trimmed bandgap at tt, b1 dt + b2 dt^2 + b3 dt^3
# with dt = T - 27 C, which V0 and C2 absorb (make v0 prints vref_bow)
VREF_BOW = (-1.274e-6, -2.585e-7, 1.775e-10)


class BadInput(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def bench_file(name, path=None):
    """A file that the deck wrote in its run folder, or the path given."""
    return path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def corner(name):
    """A condition of the run, which signoff sets as SIGNOFF_NAME."""
    key = f"SIGNOFF_{name.upper()}"
    try:
        return float(os.environ[key])
    except KeyError:
        raise BadInput(f"{key} is not set") from None
    except ValueError:
        raise BadInput(f"{key} is not a number") from None


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None


def read_rows(path):
    """The words of each non-empty line of a text file."""
    return [line.split() for line in read_text(path).splitlines() if line.strip()]


def printed(path, names):
    """Finite values printed as 'name = number' in a run log, each exactly once."""
    text = read_text(path)
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BadInput(f"{path}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BadInput(f"{path}: {name} is not a number") from None
        if not math.isfinite(values[name]):
            raise BadInput(f"{path}: {name} is not finite")
    return values


def report(compute):
    """Print the figures that compute returns, or fail on a bad input."""
    try:
        values = compute()
    except BadInput as error:
        fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Rows of a wrdata file as lists of the y values, checking that every x agrees."""
    lines = read_rows(path)
    if not lines:
        raise BadInput(f"{path}: no data")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != 2 * columns:
            raise BadInput(f"{path}:{number}: {len(words)} words, {2 * columns} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise BadInput(f"{path}:{number}: not a finite number")
        if any(values[2 * k] != values[0] for k in range(columns)):
            raise BadInput(f"{path}:{number}: the columns disagree on x")
        rows.append([values[0]] + values[1::2])
    return rows


# ------------------------------------------------------------------------------
# Readout and trim
# ------------------------------------------------------------------------------

def gain(vout_trim, v0, t_trim=TRIM_C):
    """PTAT gain G from one read at the trim temperature."""
    if vout_trim + v0 <= 0:
        raise BadInput(f"the trim read gives {vout_trim + v0:.4g} V above the readout zero")
    return (t_trim + KELVIN) / (vout_trim + v0)


def read_temperature(vout, v0, g, c2=0.0):
    """T = Tlin + C2 (Tlin - 27 C)^2, with Tlin = G (Vout + V0) - 273.15 C."""
    linear = g * (vout + v0) - KELVIN
    return linear + c2 * (linear - TRIM_C) ** 2


def kelvin_per_volt(vout, v0, g, c2=0.0):
    """Readout sensitivity dT/dVout at an output."""
    linear = g * (vout + v0) - KELVIN
    return g * (1 + 2 * c2 * (linear - TRIM_C))


def linear_temperature(temp, c2=C2):
    """Tlin whose readout Tlin + C2 (Tlin - 27 C)^2 is temp."""
    if c2 == 0:
        return temp
    return TRIM_C + (math.sqrt(1 + 4 * c2 * (temp - TRIM_C)) - 1) / (2 * c2)


def sensitivity(vout, temp):
    """dT/dVout of the design's readout at an output read at temp, gain taken from that read."""
    return kelvin_per_volt(vout, V0, (temp + KELVIN) / (vout + V0), C2)


def errors(temps, vouts, v0, c2=0.0, t_trim=TRIM_C):
    """Error of each read after the gain trim at t_trim, in C."""
    if len(temps) != len(vouts) or not temps:
        raise BadInput("temperatures and outputs differ in number")
    if t_trim not in temps:
        raise BadInput(f"no read at the trim temperature {t_trim} C")
    g = gain(vouts[temps.index(t_trim)], v0, t_trim)
    return [read_temperature(vout, v0, g, c2) - temp for temp, vout in zip(temps, vouts)]


def paired_output(vout, reference):
    """A read paired with a reference read, as an output with the design's Voff."""
    return vout - 2 * reference - VOFF


def vref_bow(temp):
    """The design's own Vref change from 27 C at temp."""
    offset = temp - TRIM_C
    return offset * (VREF_BOW[0] + offset * (VREF_BOW[1] + offset * VREF_BOW[2]))


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise BadInput("nothing to compare")
    return max(values, key=abs)


def slope(temps, vouts):
    """End-point slope in V/K."""
    low, high = temps.index(min(temps)), temps.index(max(temps))
    if temps[high] == temps[low]:
        raise BadInput("one temperature only")
    return (vouts[high] - vouts[low]) / (temps[high] - temps[low])


def golden_minimum(cost, low, high, steps=200, tolerance=1e-9):
    """Argument of the least cost on [low, high] for a unimodal cost."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        one, two = high - ratio * (high - low), low + ratio * (high - low)
        if cost(one) < cost(two):
            high = two
        else:
            low = one
        if high - low < tolerance:
            break
    return (low + high) / 2


def best_shift(temps, vouts, v0, span=0.5):
    """Shift of V0 that minimises the largest trimmed error."""
    return golden_minimum(lambda shift: abs(worst(errors(temps, vouts, v0 + shift))), -span, span)


def best_curvature(temps, vouts, v0, span=0.5, c2_span=1e-3):
    """Shift of V0 and C2 that together minimise the largest trimmed error.

    For a fixed shift every error is linear in C2, so the inner search is
    exact; the outer one is over the shift.
    """
    def inner(shift):
        return golden_minimum(lambda c2: abs(worst(errors(temps, vouts, v0 + shift, c2))), -c2_span, c2_span)

    def cost(shift):
        return abs(worst(errors(temps, vouts, v0 + shift, inner(shift))))

    shift = golden_minimum(cost, -span, span, tolerance=1e-8)
    return shift, inner(shift)
