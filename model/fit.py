#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit.py    model parameters from the block benches
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import readout  # noqa: E402
from readout import BadInput  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
TNOM      = 27.0
UNITS     = 18
ORDER     = 3
CAPACITORS = ("cin_p", "cin_n", "cf_p", "cf_n", "coff_p", "coff_n")
CODES     = 64
MID_CODE  = 32


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def solve(matrix, vector):
    """Solve a small dense linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise BadInput("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    solution = [0.0] * size
    for i in reversed(range(size)):
        solution[i] = (rows[i][size] - sum(rows[i][j] * solution[j] for j in range(i + 1, size))) / rows[i][i]
    return solution


def polynomial_fit(xs, ys, order=ORDER):
    """Least-squares coefficients c0 .. c_order of y = sum c_k x^k."""
    if len(xs) != len(ys) or len(xs) <= order:
        raise BadInput(f"{len(xs)} points cannot fit order {order}")
    powers = [[x ** k for k in range(order + 1)] for x in xs]
    normal = [[sum(row[i] * row[j] for row in powers) for j in range(order + 1)] for i in range(order + 1)]
    right = [sum(row[i] * y for row, y in zip(powers, ys)) for i in range(order + 1)]
    return solve(normal, right)


def polynomial(coefficients, x):
    return sum(c * x ** k for k, c in enumerate(coefficients))


def thermal_voltage(temp):
    return BOLTZMANN * (temp + readout.KELVIN) / CHARGE


def deck_value(deck, pattern, name):
    """A number with an engineering suffix, taken from a line of a deck."""
    found = re.findall(pattern, readout.read_text(deck), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BadInput(f"{deck}: {name} found {len(found)} times")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([-+0-9.eE]+)([munpMUNP]?)", found[0].strip())
    try:
        return float(match.group(1)) * scale[match.group(2).lower()]
    except (AttributeError, ValueError):
        raise BadInput(f"{deck}: {name} is not a number: {found[0]!r}") from None


# ------------------------------------------------------------------------------
# npn pair
# ------------------------------------------------------------------------------

def npn_sweep(sweep, deck):
    """Temperatures, both sides' dVbe and Vbe at the low current, with the
    deck's two currents, from a sweep of T, dVbe1, dVbe2, Vbe1(low), Vbe1(high)."""
    low = deck_value(deck, r"^\.param\s+ilow\s*=\s*(\S+)\s*$", "ilow")
    high = deck_value(deck, r"^\.param\s+ihigh\s*=\s*(\S+)\s*$", "ihigh")
    if not 0 < low < high:
        raise BadInput(f"{deck}: currents {low} and {high} A")
    rows = readout.read_wrdata(sweep, 4)
    temps = [row[0] for row in rows]
    if min(temps) > -40 or max(temps) < 85:
        raise BadInput(f"{sweep}: the sweep spans {min(temps)} to {max(temps)} C, not -40 to 85 C")
    dvbe = [[row[1] for row in rows], [row[2] for row in rows]]
    if min(dvbe[0] + dvbe[1]) <= 0:
        raise BadInput(f"{sweep}: a dVbe is not positive")
    return {"temps": temps, "dvbe": dvbe, "vbe_low": [row[3] for row in rows], "low": low, "high": high}


def fit_npn(nominal, scaled):
    """Ideality n(T) and series resistance re(T) of each side, and Vbe(T) at
    the low current, with Vbe(I) = Vbe(I_low) + n (kT/q) ln(I / I_low) + re (I - I_low).

    The two sweeps hold one current ratio at two current levels, so their
    difference in dVbe is the series term alone.
    """
    if nominal["temps"] != scaled["temps"]:
        raise BadInput("the two npn sweeps differ in temperature")
    ratio = nominal["high"] / nominal["low"]
    if abs(scaled["high"] / scaled["low"] - ratio) > 1e-9 * ratio or scaled["low"] == nominal["low"]:
        raise BadInput("the scaled npn sweep must keep the ratio at another current")
    temps = nominal["temps"]
    offsets = [temp - TNOM for temp in temps]
    span = (scaled["high"] - scaled["low"]) - (nominal["high"] - nominal["low"])
    ideality, resistance = [], []
    for side in (0, 1):
        re = [(b - a) / span for a, b in zip(nominal["dvbe"][side], scaled["dvbe"][side])]
        re_fit = polynomial_fit(offsets, re)
        n = [(value - polynomial(re_fit, x) * (nominal["high"] - nominal["low"]))
             / (thermal_voltage(temp) * math.log(ratio))
             for x, temp, value in zip(offsets, temps, nominal["dvbe"][side])]
        n_fit = polynomial_fit(offsets, n)
        ideality.append(n_fit)
        resistance.append(re_fit)
    result = {"ideality": ideality, "resistance": resistance,
              "vbe_low": polynomial_fit(offsets, nominal["vbe_low"]),
              "current_low": nominal["low"], "ratio": ratio}
    result["dvbe_residual"] = max(abs(dvbe(result, side, temp, sweep["low"]) - value)
                                  for side in (0, 1) for sweep in (nominal, scaled)
                                  for temp, value in zip(temps, sweep["dvbe"][side]))
    return result


def dvbe(npn, side, temp, low=None):
    """dVbe of one side at the fitted ratio from a low current (the npn
    bench's by default): n (kT/q) ln(ratio) + re (ratio - 1) I_low."""
    low = npn["current_low"] if low is None else low
    offset = temp - TNOM
    return (polynomial(npn["ideality"][side], offset) * thermal_voltage(temp) * math.log(npn["ratio"])
            + polynomial(npn["resistance"][side], offset) * (npn["ratio"] - 1) * low)


# ------------------------------------------------------------------------------
# Current array
# ------------------------------------------------------------------------------

def fit_array(units):
    """Unit currents at 27 C, their common temperature coefficients and the
    output conductance, from lines 'T unit I_low I_high V_low V_high' with
    each unit low in turn."""
    table = {}
    for number, words in enumerate(readout.read_rows(units), 1):
        try:
            if len(words) != 6:
                raise ValueError
            temp, unit = float(words[0]), int(words[1])
            low, high, node_low, node_high = map(float, words[2:])
        except ValueError:
            raise BadInput(f"{units}:{number}: not 'T unit I_low I_high V_low V_high'") from None
        if not 0 <= unit < UNITS or not all(map(math.isfinite, (low, high, node_low, node_high))):
            raise BadInput(f"{units}:{number}: unit {unit} or a value out of range")
        if (temp, unit) in table:
            raise BadInput(f"{units}:{number}: unit {unit} twice at {temp:g} C")
        if node_high <= node_low:
            raise BadInput(f"{units}:{number}: the high node is not above the low node")
        table[(temp, unit)] = (abs(low), abs(high), node_low, node_high)
    temps = sorted({temp for temp, _ in table})
    if len(temps) != 3 or TNOM not in temps or len(table) != 3 * UNITS:
        raise BadInput(f"{units}: expected {UNITS} units at three temperatures with 27 C, "
                       f"found {len(table)} lines at {temps}")
    if min(entry[0] for entry in table.values()) <= 0:
        raise BadInput(f"{units}: a unit carries no current")

    # the high side against the sum of the same units at the low node voltage
    slopes = []
    for temp in temps:
        lows = [table[(temp, k)][0] for k in range(UNITS)]
        for k in range(UNITS):
            low, high, node_low, node_high = table[(temp, k)]
            slopes.append((high / (sum(lows) - low) - 1.0) / (node_high - node_low))
    slope = sum(slopes) / len(slopes)

    # currents referred to the mean low node voltage at 27 C
    reference = sum(table[(TNOM, k)][2] for k in range(UNITS)) / UNITS

    def referred(temp, k):
        low, _, node_low, _ = table[(temp, k)]
        return low / (1.0 + slope * (node_low - reference))

    currents = [referred(TNOM, k) for k in range(UNITS)]

    # common temperature coefficients through the mean unit current
    means = {temp: sum(referred(temp, k) for k in range(UNITS)) / UNITS for temp in temps}
    others = [temp for temp in temps if temp != TNOM]
    a, b = solve([[temp - TNOM, (temp - TNOM) ** 2] for temp in others],
                 [means[temp] / means[TNOM] - 1.0 for temp in others])
    return {"unit_current": currents, "tempco": (a, b), "node_reference": reference, "output_slope": slope}


# ------------------------------------------------------------------------------
# Capacitors and detector
# ------------------------------------------------------------------------------

def fit_caps(log):
    found = readout.printed(log, [f"{name}_pf" for name in CAPACITORS])
    values = {name: 1e-12 * found[f"{name}_pf"] for name in CAPACITORS}
    if min(values.values()) <= 0:
        raise BadInput(f"{log}: a capacitance is not positive")
    return values


def fit_detector(log):
    return readout.printed(log, ["trip_v"])["trip_v"]


# ------------------------------------------------------------------------------
# Bandgap
# ------------------------------------------------------------------------------

def bandgap_table(path):
    """Vref by temperature and code, from lines 'T code vref'."""
    table = {}
    for number, words in enumerate(readout.read_rows(path), 1):
        try:
            if len(words) != 3:
                raise ValueError
            temp, code, vref = float(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise BadInput(f"{path}:{number}: not 'T code vref'") from None
        if not 0 <= code < CODES or not math.isfinite(vref) or not 0.5 < vref < 2.0:
            raise BadInput(f"{path}:{number}: code {code} or vref {vref} out of range")
        if (temp, code) in table:
            raise BadInput(f"{path}:{number}: code {code} twice at {temp:g} C")
        table[(temp, code)] = vref
    return table


def fit_bandgap(folder):
    """Vref(T, code) about the bench's trim code, so that the model is exact
    there: Vref = mid + step (1 + step_tempco dt) (code - 32) + bow(dt)."""
    folder = Path(folder)
    code = int(readout.printed(folder / "post.log", ["trim_code"])["trim_code"])
    table = bandgap_table(folder / "bandgap_table.txt")
    temps = sorted({temp for temp, _ in table})
    codes = sorted({entry for _, entry in table})
    if min(temps) > -40 or max(temps) < 85 or len(temps) <= ORDER + 1 or len(codes) < 3 or code not in codes:
        raise BadInput(f"{folder}: the table needs -40 to 85 C and three codes with the trim code {code}")
    if any((temp, entry) not in table for temp in temps for entry in codes):
        raise BadInput(f"{folder}: the table is not full")
    offsets = [temp - TNOM for temp in temps]

    # step at each temperature, least squares over the codes
    mean_code = sum(codes) / len(codes)
    steps = []
    for temp in temps:
        mean_vref = sum(table[(temp, entry)] for entry in codes) / len(codes)
        steps.append(sum((entry - mean_code) * (table[(temp, entry)] - mean_vref) for entry in codes)
                     / sum((entry - mean_code) ** 2 for entry in codes))
    step, slope = polynomial_fit(offsets, steps, 1)
    if step <= 0:
        raise BadInput(f"{folder}: vref does not rise with the code")
    step_tempco = slope / step

    # the trim code's curve, less the step's own drift there
    curve = polynomial_fit(offsets, [table[(temp, code)] - step * step_tempco * offset * (code - MID_CODE)
                                     for temp, offset in zip(temps, offsets)])
    residual = max(abs(polynomial(curve, offset) + step * step_tempco * offset * (code - MID_CODE)
                       - table[(temp, code)]) for temp, offset in zip(temps, offsets))
    return {"code": code, "mid": curve[0] - step * (code - MID_CODE), "step": step, "step_tempco": step_tempco,
            "tempco": curve[1:], "residual": residual}


def vref(bandgap, temp, code):
    offset = temp - TNOM
    return (bandgap["mid"] + bandgap["step"] * (1.0 + bandgap["step_tempco"] * offset) * (code - MID_CODE)
            + offset * (bandgap["tempco"][0] + offset * (bandgap["tempco"][1] + offset * bandgap["tempco"][2])))


# ------------------------------------------------------------------------------
# Parameter package
# ------------------------------------------------------------------------------

def real(value):
    return f"{value:.12e}"


def array(values):
    return "'{" + ", ".join(real(value) for value in values) + "}"


def package(npn, units, caps, trip, bandgap, source):
    """SystemVerilog text of the parameter package."""
    lines = [
        "// " + "-" * 77,
        "// tempsense_parameters.svh    fitted block parameters of the model",
        "// " + "-" * 77,
        "",
        f"// Generated by model/fit.py from {source}; do not edit.",
        "",
        "package tempsense_parameters;",
        "",
        "    // npn pair",
        f"    const real NPN_IDEALITY [0:1][0:{ORDER}] = '{{{array(npn['ideality'][0])}, {array(npn['ideality'][1])}}};",
        f"    const real NPN_RESISTANCE [0:1][0:{ORDER}] = '{{{array(npn['resistance'][0])}, {array(npn['resistance'][1])}}};",
        f"    const real NPN_VBE_LOW  [0:{ORDER}]      = {array(npn['vbe_low'])};",
        f"    const real NPN_CURRENT_LOW              = {real(npn['current_low'])};",
        "",
        "    // current array",
        f"    const real ARRAY_UNIT_CURRENT [0:{UNITS - 1}] = {array(units['unit_current'])};",
        f"    const real ARRAY_TEMPCO [0:1]          = {array(units['tempco'])};",
        f"    const real ARRAY_NODE_REFERENCE        = {real(units['node_reference'])};",
        f"    const real ARRAY_OUTPUT_SLOPE          = {real(units['output_slope'])};",
        "",
        "    // capacitors",
    ]
    for name in CAPACITORS:
        lines.append(f"    const real {name.upper():<6} = {real(caps[name])};")
    lines += [
        "",
        "    // vdd_logic detector",
        f"    const real DETECTOR_TRIP = {real(trip)};",
        "",
        f"    // bandgap, exact at code {bandgap['code']}",
        f"    const real VREF_MID          = {real(bandgap['mid'])};",
        f"    const real VREF_STEP         = {real(bandgap['step'])};",
        f"    const real VREF_STEP_TEMPCO  = {real(bandgap['step_tempco'])};",
        f"    const real VREF_TEMPCO [0:2] = {array(bandgap['tempco'])};",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def fit(folders, decks):
    """Parameters from the run folders of the npn, array, caps, detector and
    bandgap decks."""
    npn = fit_npn(npn_sweep(Path(folders["npn"]) / "npn_sweep.txt", decks["npn"]),
                  npn_sweep(Path(folders["npn_scaled"]) / "npn_sweep.txt", decks["npn_scaled"]))
    units = fit_array(Path(folders["array"]) / "array_units.txt")
    caps = fit_caps(Path(folders["caps"]) / "run.log")
    trip = fit_detector(Path(folders["detector"]) / "run.log")
    bandgap = fit_bandgap(folders["bandgap"])
    return npn, units, caps, trip, bandgap
