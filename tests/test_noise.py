# ------------------------------------------------------------------------------
# test_noise.py    noise sum of one read
# ------------------------------------------------------------------------------

import math

import pytest

import noise
import readout


def test_known_sum():
    values = noise.figures("0.075\n10e-6\n30e-6\n40e-6\n", 27.0)
    variance = 2 * 2 * (5 * 10e-6) ** 2 + 2 * (40e-6) ** 2 + (30e-6) ** 2
    kelvin_per_volt = 300.15 / (20 * 0.075 - readout.VOFF + readout.V0)
    assert values["rms_out_uv"] == pytest.approx(1e6 * math.sqrt(variance))
    assert values["rms_c"] == pytest.approx(math.sqrt(variance) * kelvin_per_volt)


def test_sampling_noise_dominates_by_gain():
    small = noise.figures("0.075\n1e-6\n1e-6\n1e-6\n", 27.0)["rms_out_uv"]
    large = noise.figures("0.075\n2e-6\n1e-6\n1e-6\n", 27.0)["rms_out_uv"]
    assert large / small == pytest.approx(math.sqrt((4 * 25 * 4 + 3) / (4 * 25 + 3)), rel=1e-6)


@pytest.mark.parametrize("text", ["", "0.075\n1e-6\n1e-6\n", "0.075\n1e-6\nx\n1e-6\n",
                                  "0.075\n-1e-6\n1e-6\n1e-6\n", "0.9\n1e-6\n1e-6\n1e-6\n"])
def test_refuses_garbled(text):
    with pytest.raises(readout.BadInput):
        noise.figures(text, 27.0)
