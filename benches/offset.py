#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset.py    residual offset referred to one dVbe
# ------------------------------------------------------------------------------

import os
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
    path = path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset_read.txt")
    try:
        with open(path) as handle:
            text = handle.read()
        values = figures(text, float(os.environ["SIGNOFF_VDD_LOGIC"]))
    except OSError as error:
        readout.fail(f"{path}: {error.strerror}")
    except readout.BadInput as error:
        readout.fail(str(error))
    except (KeyError, ValueError) as error:
        readout.fail(f"the corner is not in the environment: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(*sys.argv[1:])
