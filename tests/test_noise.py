# ------------------------------------------------------------------------------
# test_noise.py    noise sum of one read
# ------------------------------------------------------------------------------

import math

import pytest

import noise
import readout


def kelvin_per_volt(dvbe, temp=27.0):
    vout = 20 * dvbe - readout.VOFF
    return (temp + readout.KELVIN) / (vout + readout.V0) * (1 + 2 * readout.C2 * (temp - 27.0))


def test_known_sum():
    values = noise.figures("0.075\n20e-6\n40e-6\n10e-6\n30e-6\n", 27.0)
    variance = 2 * 2 * (5 * 10e-6) ** 2 + 2 * (20e-6) ** 2 + 2 * (40e-6) ** 2 + (30e-6) ** 2
    assert values["rms_out_uv"] == pytest.approx(1e6 * math.sqrt(variance))
    assert values["rms_c"] == pytest.approx(math.sqrt(variance) * kelvin_per_volt(0.075))
    assert values["autozero_rms_uv"] == pytest.approx(20.0)


def test_sampling_noise_dominates_by_gain():
    small = noise.figures("0.075\n1e-6\n1e-6\n1e-6\n1e-6\n", 27.0)["rms_out_uv"]
    large = noise.figures("0.075\n1e-6\n1e-6\n2e-6\n1e-6\n", 27.0)["rms_out_uv"]
    assert large / small == pytest.approx(math.sqrt((4 * 25 * 4 + 5) / (4 * 25 + 5)), rel=1e-6)


def test_noise_terms_are_not_swapped():
    autozero = noise.figures("0.075\n50e-6\n1e-6\n1e-6\n1e-6\n", 27.0)
    hold = noise.figures("0.075\n1e-6\n1e-6\n1e-6\n50e-6\n", 27.0)
    assert autozero["rms_out_uv"] > hold["rms_out_uv"]
    assert autozero["autozero_rms_uv"] == pytest.approx(50.0)
    assert hold["hold_rms_uv"] == pytest.approx(50.0)
    transfer = noise.figures("0.075\n1e-6\n50e-6\n1e-6\n1e-6\n", 27.0)
    assert transfer["transfer_rms_uv"] == pytest.approx(50.0)
    assert autozero["rms_out_uv"] == pytest.approx(transfer["rms_out_uv"])
    assert transfer["autozero_rms_uv"] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", "0.075\n1e-6\n1e-6\n1e-6\n", "0.075\n1e-6\nx\n1e-6\n1e-6\n",
                                  "0.075\n-1e-6\n1e-6\n1e-6\n1e-6\n", "0.9\n1e-6\n1e-6\n1e-6\n1e-6\n"])
def test_refuses_garbled(text):
    with pytest.raises(readout.BadInput):
        noise.figures(text, 27.0)
