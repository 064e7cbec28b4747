#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py    residual offset referred to one dVbe
# ------------------------------------------------------------------------------

import sys

import readout

# four samples, each through CIN / CF = 5
DVBE_GAIN = 20


def figures(text, vdd_logic):
    words = text.split()
    try:
        vout, valid_low = map(float, words)
    except ValueError:
        raise readout.BadInput(f"'{text.strip()}' is not two numbers") from None
    if valid_low < vdd_logic / 2:
        raise readout.BadInput("valid was low while the output was read")
    return {"residual_uv": 1e6 * vout / DVBE_GAIN, "vout_hold_uv": 1e6 * vout}


def main(path=None):
    readout.report(lambda: figures(readout.read_text(readout.bench_file("offset_read.txt", path)), readout.corner("vdd_logic")))


if __name__ == "__main__":
    main(*sys.argv[1:])
