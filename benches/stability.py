#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stability.py    phase margins from the Tian probe loop gains
# ------------------------------------------------------------------------------

import cmath
import math
import os
import sys

CONFIGS = ("autozero", "transfer", "hold")


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_loop(path):
    """Frequency and complex loop gain from one wrdata file (f, re, im)."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise DataError(f"{path}: {error}")

    frequency, gain = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise DataError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
        try:
            f, real, imag = (float(field) for field in fields)
        except ValueError:
            raise DataError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in (f, real, imag)):
            raise DataError(f"{path}:{number}: not finite")
        if frequency and f <= frequency[-1]:
            raise DataError(f"{path}:{number}: frequency not increasing")
        frequency.append(f)
        gain.append(complex(real, imag))

    if len(frequency) < 2:
        raise DataError(f"{path}: fewer than two points")
    return frequency, gain


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def unwrapped_phase(gain):
    phase = []
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if phase:
            angle += 360 * round((phase[-1] - angle) / 360)
        phase.append(angle)
    return phase


def phase_margin(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (deg) of a negative-feedback loop.

    The phase is unwrapped from the lowest frequency, where the loop gain must be
    above unity and near 0 deg. Where the gain crosses unity more than once, the
    smallest margin is returned with the highest crossing.
    """
    magnitude = [20 * math.log10(abs(value)) if value else -math.inf for value in gain]
    phase = unwrapped_phase(gain)
    if magnitude[0] <= 0:
        raise DataError("loop gain below unity at the lowest frequency")

    crossings = []
    for k in range(1, len(frequency)):
        if magnitude[k - 1] > 0 >= magnitude[k]:
            share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
            log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            crossings.append((10 ** log_f, 180 + angle))
    if not crossings:
        raise DataError("no unity-gain crossing")

    return crossings[-1][0], min(margin for _, margin in crossings)


def worst(margins):
    """Name, unity-gain frequency and margin of the smallest margin."""
    return min(margins.items(), key=lambda item: item[1][1])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(folder):
    figures = []
    common = {}
    for config in CONFIGS:
        ugf, margin = phase_margin(*read_loop(os.path.join(folder, f"stability_{config}_dm.txt")))
        figures += [(f"pm_{config}_deg", margin), (f"ugf_{config}_mhz", ugf / 1e6)]
        common[config] = phase_margin(*read_loop(os.path.join(folder, f"stability_{config}_cm.txt")))

    for config in CONFIGS:
        ugf, margin = common[config]
        figures += [(f"pm_cmfb_{config}_deg", margin), (f"ugf_cmfb_{config}_mhz", ugf / 1e6)]
    _, (ugf, margin) = worst(common)
    figures += [("pm_cmfb_deg", margin), ("ugf_cmfb_mhz", ugf / 1e6)]

    for loop in ("follower", "buffer"):
        margins = {config: phase_margin(*read_loop(os.path.join(folder, f"stability_{config}_{loop}.txt")))
                   for config in CONFIGS}
        _, (ugf, margin) = worst(margins)
        figures += [(f"pm_{loop}_deg", margin), (f"ugf_{loop}_mhz", ugf / 1e6)]

    for name, value in figures:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except DataError as error:
        print(f"stability.py: {error}", file=sys.stderr)
        sys.exit(1)
