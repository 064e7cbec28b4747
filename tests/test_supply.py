# ------------------------------------------------------------------------------
# test_supply.py    figures of the logic supply bench
# ------------------------------------------------------------------------------

import pytest

import readout
import supply

STEP = 20e-9
LOGIC, TEMP = 1.2, 27.0
DIPS = [(38e-6, 39e-6), (72e-6, 73e-6)]


def synthetic(restarts=(30e-6, 30.5e-6), outputs=(0.05, 0.05), stale=False, absent_current=0.2e-6):
    """Logic supply absent, ramped and dipped twice; valid rises after each dip."""
    valid_windows = [(DIPS[0][1] + restarts[0], DIPS[1][0]), (DIPS[1][1] + restarts[1], 106e-6)]
    if stale:
        valid_windows[1] = (DIPS[1][1], 106e-6)
    rows = []
    for k in range(int(106e-6 / STEP) + 1):
        time = k * STEP
        if time < 8e-6:
            logic = 0.0
        elif time < 18e-6:
            logic = LOGIC * (time - 8e-6) / 10e-6
        else:
            logic = 0.3 if any(start <= time < end for start, end in DIPS) else LOGIC
        window = next((index for index, (start, stop) in enumerate(valid_windows) if start <= time < stop), None)
        valid = LOGIC if window is not None else 0.0
        vout = outputs[window] if window is not None else 0.3
        ivdd = absent_current if time < 8.5e-6 else (5e-6 if time < 21e-6 else 200e-6)
        rows.append([time, vout, ivdd, logic, valid])
    rows[int(12e-6 / STEP)][2] = 40e-6
    return rows


def test_known_answer():
    values = supply.figures(synthetic(), TEMP, LOGIC)
    assert values["i_vdd_absent_ua"] == pytest.approx(0.2, rel=1e-6)
    assert values["i_vdd_ramp_peak_ua"] == pytest.approx(40.0, rel=1e-6)
    # 0.5 us at 0.2 uA, 9.5 us at 5 uA and a 20 ns point of 40 uA over the ramp
    assert values["i_vdd_ramp_ua"] == pytest.approx((0.5 * 0.2 + 9.5 * 5.0 + 0.02 * 35.0) / 10, abs=0.01)
    assert values["restart_min_us"] == pytest.approx(30.0, abs=0.03)
    assert values["read_spread_c"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("restarts", [(30e-6, 31e-6), (31e-6, 30e-6)])
def test_shortest_restart_in_both_orders(restarts):
    assert supply.figures(synthetic(restarts), TEMP, LOGIC)["restart_min_us"] == pytest.approx(30.0, abs=0.03)


@pytest.mark.parametrize("outputs", [(0.05, 0.051), (0.051, 0.05)])
def test_spread_in_both_orders(outputs):
    values = supply.figures(synthetic(outputs=outputs), TEMP, LOGIC)
    kelvin_per_volt = (TEMP + readout.KELVIN) / (outputs[0] + readout.V0) * (1 + 2 * readout.C2 * (TEMP - 27.0))
    assert values["read_spread_c"] == pytest.approx(1e-3 * kelvin_per_volt, rel=1e-2)
    assert values["read_spread_c"] > 0.1


def test_valid_standing_through_a_dip_reads_zero_restart():
    assert supply.figures(synthetic(stale=True), TEMP, LOGIC)["restart_min_us"] == pytest.approx(0.0, abs=1e-9)


def test_no_dip_fails():
    rows = [row[:3] + [LOGIC if row[0] >= 18e-6 else row[3]] + row[4:] for row in synthetic()]
    with pytest.raises(readout.BadInput):
        supply.figures(rows, TEMP, LOGIC)


def test_logic_present_in_absent_window_fails():
    rows = [row[:3] + [LOGIC] + row[4:] if row[0] < 8e-6 else row for row in synthetic()]
    with pytest.raises(readout.BadInput):
        supply.figures(rows, TEMP, LOGIC)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    with pytest.raises(SystemExit) as exit_info:
        supply.main(str(tmp_path / "absent.txt"))
    assert exit_info.value.code != 0
