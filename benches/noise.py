#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    noise of one read from the static-state .noise runs
# ------------------------------------------------------------------------------

import math
import sys

import readout

CIN_OVER_CF = 5
TRANSFERS = 2
SIDES = 2


def figures(text, temp):
    try:
        dvbe, autozero_rms, transfer_rms, sample_rms, hold_rms = (float(word) for word in text.split())
    except ValueError:
        raise readout.BadInput("expected five numbers: dVbe, then the auto-zero, transfer, sampling and hold noise") from None
    totals = (sample_rms, hold_rms, transfer_rms, autozero_rms)
    if min(totals) <= 0 or not all(map(math.isfinite, totals)):
        raise readout.BadInput("a noise total is not a positive number")
    if not 0.02 < dvbe < 0.15:
        raise readout.BadInput(f"dVbe of {dvbe:g} V is not that of a 17:1 pair")

    # every sampling edge puts the noise across CIN of each side through
    # CIN / CF, auto-zero leaves its own sample on each CF, and each transfer
    # and the final hold add the output noise of their own state; the sides
    # are counted as independent, an upper bound
    variance = (TRANSFERS * SIDES * (CIN_OVER_CF * sample_rms) ** 2 + SIDES * autozero_rms ** 2
                + TRANSFERS * transfer_rms ** 2 + hold_rms ** 2)
    vout = 2 * 10 * dvbe - readout.VOFF
    kelvin_per_volt = readout.sensitivity(vout, temp)
    return {"rms_c": math.sqrt(variance) * kelvin_per_volt, "rms_out_uv": 1e6 * math.sqrt(variance),
            "sample_rms_uv": 1e6 * sample_rms, "transfer_rms_uv": 1e6 * transfer_rms, "hold_rms_uv": 1e6 * hold_rms,
            "autozero_rms_uv": 1e6 * autozero_rms}


def main(path=None):
    readout.report(lambda: figures(readout.read_text(readout.bench_file("noise_states.txt", path)), readout.corner("temp")))


if __name__ == "__main__":
    main(*sys.argv[1:])
