# ------------------------------------------------------------------------------
# test_powerdown_offset.py    figures of the power-down and offset benches
# ------------------------------------------------------------------------------

import pytest

import offset
import powerdown
import readout

STEP = 100e-9


def rows(idle=0.3e-6, logic=2e-9, fall=33e-6, end=83e-6):
    table = []
    for k in range(int(end / STEP) + 1):
        time = k * STEP
        reading = 1e-6 <= time < fall
        table.append([time, 200e-6 if reading else idle, 1e-6 if reading else logic,
                      1.2 if reading else 0.0, 1.2 if 31e-6 <= time < fall else 0.0])
    return table


def test_known_idle_currents():
    values = powerdown.figures(rows(), 1.2)
    assert values["i_vdd_ua"] == pytest.approx(0.3, rel=1e-6)
    assert values["i_logic_ua"] == pytest.approx(0.002, rel=1e-6)
    swapped = powerdown.figures(rows(idle=2e-9, logic=0.3e-6), 1.2)
    assert swapped["i_vdd_ua"] == pytest.approx(0.002, rel=1e-6)


def test_window_must_be_powered_down():
    with pytest.raises(readout.BadInput):
        powerdown.figures(rows(fall=80e-6), 1.2)


def test_read_must_come_first():
    table = [row[:4] + [0.0] for row in rows()]
    with pytest.raises(readout.BadInput):
        powerdown.figures(table, 1.2)


def test_offset_scaling_and_sign():
    assert offset.figures("-1.0e-3 1.2", 1.2)["residual_uv"] == pytest.approx(-50.0)
    assert offset.figures("4.0e-4 1.2", 1.2)["residual_uv"] == pytest.approx(20.0)


@pytest.mark.parametrize("text", ["", "1e-3", "1e-3 x", "1e-3 0.1"])
def test_offset_refuses_garbled(text):
    with pytest.raises(readout.BadInput):
        offset.figures(text, 1.2)
