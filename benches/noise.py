#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    noise of one read from the static-state .noise runs
# ------------------------------------------------------------------------------

import math
import sys

import readout

CIN_OVER_CF = 5
TRANSFERS = 2
PAIRS = ((1, 2), (1, 3), (1, 4), (2, 3), (2, 4), (3, 4))
# weights of nodes 1 to 4 in the term (1 - 2) - (3 - 4)
WEIGHTS = {1: 1, 2: -1, 3: -1, 4: 1}
SINGLES = ("dvbe", "transfer", "hold", "vref")
# gain from vref to the output: four COFF transfers of one sign in a
# temperature read, one step of each side in a reference read
REFERENCE_GAIN = 2 * readout.COFF_UNITS / readout.CF_UNITS


def parse(text):
    """The bench's lines: dvbe, the six pair totals of autozero and sample,
    transfer, hold and the bandgap's vref."""
    values, pairs = {}, {"autozero": {}, "sample": {}}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in pairs and len(words) == 4:
                pair = (int(words[1]), int(words[2]))
                if pair not in PAIRS or pair in pairs[words[0]]:
                    raise readout.BadInput(f"'{line}' is not a new pair of nodes 1 to 4")
                pairs[words[0]][pair] = float(words[3])
            elif words[0] in SINGLES and len(words) == 2 and words[0] not in values:
                values[words[0]] = float(words[1])
            else:
                raise readout.BadInput(f"'{line}' is not a line of the noise bench")
        except ValueError:
            raise readout.BadInput(f"'{line}' does not end in a number") from None
    for name in SINGLES:
        if name not in values:
            raise readout.BadInput(f"{name} is missing")
    for state, found in pairs.items():
        if len(found) != len(PAIRS):
            raise readout.BadInput(f"{state} has {len(found)} of the six pairs")
    return values, pairs


def across_sides(pairs):
    """rms of (x1 - x2) - (x3 - x4) from the rms of each pair difference.

    With c the weights, which sum to zero, var(sum c x) = -sum over i < j of
    c_i c_j var(x_i - x_j): the node variances cancel, so the six pair
    totals give the term, common noise included.
    """
    if min(pairs.values()) <= 0 or not all(map(math.isfinite, pairs.values())):
        raise readout.BadInput("a noise total is not a positive number")
    variance = -sum(WEIGHTS[i] * WEIGHTS[j] * pairs[(i, j)] ** 2 for i, j in PAIRS)
    if variance <= 0:
        raise readout.BadInput("the pair totals give no positive variance")
    return math.sqrt(variance)


def figures(text, temp):
    values, pairs = parse(text)
    dvbe, transfer_rms, hold_rms, vref_rms = values["dvbe"], values["transfer"], values["hold"], values["vref"]
    totals = (transfer_rms, hold_rms, vref_rms)
    if min(totals) <= 0 or not all(map(math.isfinite, totals)):
        raise readout.BadInput("a noise total is not a positive number")
    if not 0.02 < dvbe < 0.15:
        raise readout.BadInput(f"dVbe of {dvbe:g} V is not that of a 17:1 pair")
    sample_rms, autozero_rms = across_sides(pairs["sample"]), across_sides(pairs["autozero"])

    # every transfer puts the noise sampled across both CINs onto the output
    # through CIN / CF, auto-zero leaves its own sample across both CFs, and
    # each transfer and the final hold add the output noise of their own state
    channel = (TRANSFERS * (CIN_OVER_CF * sample_rms) ** 2 + autozero_rms ** 2
               + TRANSFERS * transfer_rms ** 2 + hold_rms ** 2)

    # vref's noise is taken whole in every transfer, as if it were all slower
    # than a read, which is the larger of the two ways it can add
    variance = channel + (readout.OFFSET_GAIN * vref_rms) ** 2
    reference = math.sqrt(channel + (REFERENCE_GAIN * vref_rms) ** 2)
    vout = 2 * 10 * dvbe - readout.VOFF
    kelvin_per_volt = readout.sensitivity(vout, temp)
    return {"rms_c": math.sqrt(variance) * kelvin_per_volt, "rms_out_uv": 1e6 * math.sqrt(variance),
            "sample_rms_uv": 1e6 * sample_rms, "transfer_rms_uv": 1e6 * transfer_rms, "hold_rms_uv": 1e6 * hold_rms,
            "autozero_rms_uv": 1e6 * autozero_rms, "sample_one_side_uv": 1e6 * pairs["sample"][(1, 2)],
            "vref_rms_uv": 1e6 * vref_rms, "vref_c": readout.OFFSET_GAIN * vref_rms * kelvin_per_volt,
            "reference_rms_uv": 1e6 * reference, "reference_vref_rms_uv": 1e6 * reference / REFERENCE_GAIN}


def main(path=None):
    readout.report(lambda: figures(readout.read_text(readout.bench_file("noise_states.txt", path)), readout.corner("temp")))


if __name__ == "__main__":
    main(*sys.argv[1:])
