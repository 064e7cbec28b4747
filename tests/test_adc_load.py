# ------------------------------------------------------------------------------
# test_adc_load.py    figures of the switched ADC load bench
# ------------------------------------------------------------------------------

import pytest

import adc_load
import readout

STEP = 10e-9
VDD, LOGIC, TEMP = 3.3, 1.2, 27.0
HELD = 0.05
WINDOWS = ((32e-6, 32.5e-6), (34e-6, 34.5e-6))


def synthetic(offsets=(1e-4, 2e-4), shift=0.0, valid_drop=None):
    """Held output, and a sampled voltage that ends each acquisition off by an offset."""
    rows = []
    for k in range(int(36e-6 / STEP) + 1):
        time = k * STEP
        window = next((n for n, (rise, fall) in enumerate(WINDOWS) if rise <= time < fall), None)
        sample = VDD if window is not None else 0.0
        vadc = HELD + offsets[window] if window is not None else 0.0
        vout = HELD + (shift if time > WINDOWS[1][1] else 0.0)
        valid = LOGIC if time >= 30.5e-6 and not (valid_drop and valid_drop <= time < valid_drop + 0.1e-6) else 0.0
        rows.append([time, vout, vadc, valid, sample])
    return rows


def kelvin_per_volt():
    return (TEMP + readout.KELVIN) / (HELD + readout.V0) * (1 + 2 * readout.C2 * (TEMP - 27.0))


def test_known_answer():
    values = adc_load.figures(synthetic(), TEMP, VDD, LOGIC)
    assert values["acquisitions"] == 2
    assert values["vout_hold_mv"] == pytest.approx(50.0)
    assert values["acquisition_error_c"] == pytest.approx(2e-4 * kelvin_per_volt(), rel=1e-6)
    assert values["hold_shift_c"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offsets", [(3e-4, -1e-4), (-1e-4, -3e-4)])
def test_worst_acquisition_in_both_orders(offsets):
    values = adc_load.figures(synthetic(offsets), TEMP, VDD, LOGIC)
    assert values["acquisition_error_c"] == pytest.approx(3e-4 * kelvin_per_volt(), rel=1e-6)


def test_hold_shift():
    values = adc_load.figures(synthetic(shift=-1e-3), TEMP, VDD, LOGIC)
    assert values["hold_shift_c"] == pytest.approx(1e-3 * kelvin_per_volt(), rel=1e-3)


def test_valid_dropping_fails():
    with pytest.raises(readout.BadInput):
        adc_load.figures(synthetic(valid_drop=33e-6), TEMP, VDD, LOGIC)


def test_no_acquisition_fails():
    rows = [row[:4] + [0.0] for row in synthetic()]
    with pytest.raises(readout.BadInput):
        adc_load.figures(rows, TEMP, VDD, LOGIC)


def test_missing_file_fails(tmp_path, monkeypatch):
    for name, value in (("TEMP", "27"), ("VDD", "3.3"), ("VDD_LOGIC", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SystemExit) as exit_info:
        adc_load.main(str(tmp_path / "absent.txt"))
    assert exit_info.value.code != 0
