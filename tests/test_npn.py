# ------------------------------------------------------------------------------
# test_npn.py    figures of the npn bench
# ------------------------------------------------------------------------------

import math

import pytest

import npn
import readout

BOLTZMANN_Q = 8.617333e-5


def rows(nf=1.0, zero_kelvin=0.0):
    """An ideal dVbe sweep at 17:1 whose summed output reads zero at zero_kelvin."""
    table = []
    for temp in range(-40, 86):
        kelvin = temp + readout.KELVIN
        dvbe = nf * BOLTZMANN_Q * (kelvin - zero_kelvin) * math.log(17)
        table.append([float(temp), dvbe, dvbe, 0.65 - 2e-3 * (temp - 27), 0.65 - 2e-3 * (temp - 27) + dvbe])
    return table


def test_ideal_pair():
    values = npn.figures(rows())
    assert values["dvbe_27_mv"] == pytest.approx(1e3 * BOLTZMANN_Q * 300.15 * math.log(17), rel=1e-9)
    assert values["slope_20dvbe_mv_per_k"] == pytest.approx(4.8830, abs=1e-3)
    assert abs(values["error_ptat_c"]) < 1e-6
    assert values["vbe_high_27_v"] - values["vbe_low_27_v"] == pytest.approx(values["dvbe_27_mv"] / 1e3)


def test_shifted_zero_is_found():
    values = npn.figures(rows(zero_kelvin=14.0))
    slope = 20 * BOLTZMANN_Q * math.log(17)
    assert values["v0_shift_mv"] == pytest.approx(1e3 * slope * 14.0, abs=0.05)
    assert abs(values["error_v0_c"]) < 0.01
    assert abs(values["error_ptat_c"]) > 1.0


def test_needs_trim_temperature():
    with pytest.raises(readout.BadInput):
        npn.figures([row for row in rows() if row[0] != 27.0])


def test_curvature_is_fitted():
    # a sweep that reads T - c (T - 27)^2 through V0 alone: the fit finds C2 = c
    # and leaves no error, while V0 alone cannot
    slope = 20 * BOLTZMANN_Q * math.log(17)
    curvature = 1.5e-4
    table = []
    for temp in range(-40, 86):
        seen = temp - curvature * (temp - 27) ** 2
        dvbe = (slope * (seen + readout.KELVIN - 14.0)) / 20
        table.append([float(temp), dvbe, dvbe, 0.65, 0.65 + dvbe])
    values = npn.figures(table)
    assert values["fit_c2_per_k"] == pytest.approx(curvature, rel=0.02)
    assert values["fit_v0_shift_mv"] == pytest.approx(1e3 * slope * 14.0, abs=0.2)
    assert abs(values["error_fit_c"]) < 0.01
    assert abs(values["error_v0_c"]) > 0.2
