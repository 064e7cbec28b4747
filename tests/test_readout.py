# ------------------------------------------------------------------------------
# test_readout.py    readout, trim and file reading
# ------------------------------------------------------------------------------

import pytest

import readout

TEMPS = [-40.0, 27.0, 85.0]


def ptat(temps, volts_per_kelvin, zero_kelvin=0.0):
    """Outputs whose readout zero lies at zero_kelvin, less the design offset."""
    return [volts_per_kelvin * (temp + readout.KELVIN - zero_kelvin) - readout.VOFF for temp in temps]


def test_ideal_ptat_reads_exactly():
    errors = readout.errors(TEMPS, ptat(TEMPS, 4.883e-3), readout.VOFF)
    assert max(map(abs, errors)) < 1e-9


def test_gain_error_is_trimmed():
    errors = readout.errors(TEMPS, ptat(TEMPS, 2 * 4.883e-3), readout.VOFF)
    assert max(map(abs, errors)) < 1e-9


def test_offset_gives_known_error():
    # 10 mV above a pure PTAT line of 5 mV/K: the trim at 300.15 K leaves
    # 300.15 * (u + 10 mV) / (u27 + 10 mV) - T at each end.
    vouts = [value + 0.010 for value in ptat(TEMPS, 5e-3)]
    errors = readout.errors(TEMPS, vouts, readout.VOFF)
    u27 = 5e-3 * 300.15
    expected = [300.15 * (5e-3 * (t + 273.15) + 0.010) / (u27 + 0.010) - (t + 273.15) for t in TEMPS]
    assert errors == pytest.approx(expected, abs=1e-9)
    assert errors[0] == pytest.approx(0.4438, abs=1e-3)
    assert errors[2] == pytest.approx(-0.3842, abs=1e-3)
    assert errors[1] == pytest.approx(0.0, abs=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert readout.worst([0.2, -0.7, 0.5]) == -0.7
    assert readout.worst([0.5, -0.7, 0.2]) == -0.7
    assert readout.worst([-0.2, 0.9, -0.5]) == 0.9
    assert readout.worst([-0.5, 0.9, -0.2]) == 0.9


def test_slope_sign_and_order():
    assert readout.slope(TEMPS, [0.0, 0.335, 0.625]) == pytest.approx(5e-3)
    assert readout.slope(list(reversed(TEMPS)), [0.625, 0.335, 0.0]) == pytest.approx(5e-3)
    assert readout.slope(TEMPS, [0.625, 0.335, 0.0]) == pytest.approx(-5e-3)


def test_best_shift_finds_readout_zero():
    vouts = ptat(TEMPS, 5e-3, zero_kelvin=-14.0)
    assert readout.best_shift(TEMPS, vouts, readout.VOFF) == pytest.approx(5e-3 * -14.0, abs=1e-5)


def test_trim_needs_its_read():
    with pytest.raises(readout.BadInput):
        readout.errors([-40.0, 85.0], [0.1, 0.2], readout.VOFF)
    with pytest.raises(readout.BadInput):
        readout.errors(TEMPS, [0.1, 0.2], readout.VOFF)


def test_read_wrdata(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    assert readout.read_wrdata(path, 2) == [[1.0, 2.0, 3.0], [2.0, 4.0, 5.0]]


@pytest.mark.parametrize("text", ["", "1.0 2.0 1.0\n", "1.0 x 1.0 3.0\n", "1.0 2.0 1.5 3.0\n", "1.0 nan 1.0 3.0\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(readout.BadInput):
        readout.read_wrdata(path, 2)


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(readout.BadInput):
        readout.read_wrdata(tmp_path / "absent.txt", 2)


def test_sensitivity_known_answer():
    # at 27 C the curvature term has no slope, so dT/dV is the trimmed gain
    assert readout.sensitivity(0.05, 27.0) == pytest.approx(300.15 / (0.05 + readout.V0), rel=1e-12)
    # at 85 C it is scaled by 1 + 2 C2 (85 - 27), below the gain since C2 < 0
    hot = readout.sensitivity(0.37, 85.0)
    assert hot == pytest.approx(358.15 / (0.37 + readout.V0) * (1 + 2 * readout.C2 * 58), rel=1e-9)
    assert hot < 358.15 / (0.37 + readout.V0)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_linear_temperature_inverts_the_curvature(temp):
    linear = readout.linear_temperature(temp)
    assert linear + readout.C2 * (linear - 27.0) ** 2 == pytest.approx(temp, abs=1e-9)
    assert readout.linear_temperature(temp, 0.0) == temp


def test_paired_read_drops_vref():
    # the same npn steps under two references give one paired output
    steps = 1.510
    for vref in (1.19, 1.21):
        vout = steps - readout.OFFSET_GAIN * vref
        reference = -2 * readout.COFF_UNITS / readout.CF_UNITS * vref
        assert readout.paired_output(vout, reference) == pytest.approx(steps - readout.VOFF, abs=1e-12)
