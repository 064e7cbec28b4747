# ------------------------------------------------------------------------------
# test_wakeup.py    figures of the wake-up bench
# ------------------------------------------------------------------------------

import pytest

import readout
import wakeup

STEP = 10e-9
VDD, LOGIC, TEMP = 3.3, 1.2, 27.0
READS = [(2e-6, 36e-6, 31.5e-6, 29e-6), (40e-6, 74e-6, 69.5e-6, 67e-6)]


VREF = 1.2


def synthetic(settle_times=(29e-6, 67e-6), vcm_slope=1e3, current=200e-6, peak=0.9, final=0.05,
              reference_error=50e-6):
    """A read and a reference read whose outputs jump to their final values
    at the given times."""
    rows = []
    for k in range(int(78e-6 / STEP) + 1):
        time = k * STEP
        read = next(((rise, fall, valid, settle) for (rise, fall, valid, _), settle
                     in zip(READS, settle_times) if rise <= time < fall), None)
        enable = LOGIC if read else 0.0
        valid = LOGIC if read and time >= read[2] else 0.0
        settled = final if read is None or read[0] < 20e-6 else wakeup.REFERENCE_GAIN * VREF + reference_error
        vout = settled if read and time >= read[3] else (0.3 if read else 0.0)
        samp = VDD if read and not (read[0] + 14e-6 <= time < read[0] + 20e-6 or read[0] + 22e-6 <= time < read[0] + 28e-6) else 0.0
        vcm = 1.65 + vcm_slope * ((time - read[0]) % 2e-6) if read else 0.0
        q1 = peak if read and abs(time - read[0] - 1e-6) < STEP / 2 else (0.7 if read else 0.0)
        rows.append([time, vout, current if read else 0.0, enable, valid, q1, 0.6 if read else 0.0, vcm, samp,
                     VREF if read else 0.0])
    return rows


def test_known_reads():
    values = wakeup.figures(synthetic(), TEMP, VDD, LOGIC)
    assert values["t_valid_us"] == pytest.approx(29.5, abs=0.02)
    assert values["t_settle_us"] == pytest.approx(27.0, abs=0.02)
    assert values["t_wake_us"] == pytest.approx(29.5, abs=0.02)
    assert values["i_active_ua"] == pytest.approx(200.0, rel=1e-3)
    assert values["v_junction_max_v"] == pytest.approx(0.9)
    assert values["i_cin_vcm_na"] == pytest.approx(20.0, rel=1e-2)
    assert values["valid_error_c"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("settle_times", [(33e-6, 67e-6), (29e-6, 71e-6)])
def test_worst_read_in_both_orders(settle_times):
    values = wakeup.figures(synthetic(settle_times), TEMP, VDD, LOGIC)
    assert values["t_wake_us"] == pytest.approx(31.0, abs=0.02)
    assert values["t_settle_us"] == pytest.approx(31.0, abs=0.02)


def test_output_unsettled_at_valid():
    values = wakeup.figures(synthetic((33e-6, 67e-6)), TEMP, VDD, LOGIC)
    kelvin_per_volt = (TEMP + readout.KELVIN) / (0.05 + readout.V0)
    assert values["valid_error_c"] == pytest.approx(0.25 * kelvin_per_volt, rel=1e-3)


def test_missing_valid_fails():
    rows = [row[:4] + [0.0] + row[5:] for row in synthetic()]
    with pytest.raises(readout.BadInput):
        wakeup.figures(rows, TEMP, VDD, LOGIC)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    with pytest.raises(SystemExit) as exit_info:
        wakeup.main(str(tmp_path / "absent.txt"))
    assert exit_info.value.code != 0


@pytest.mark.parametrize("dips", [(-0.05, -0.08), (-0.08, -0.05)])
def test_lowest_npn_node_in_both_orders(dips):
    rows = synthetic()
    rows[100][5] = dips[0]
    rows[5000][6] = dips[1]
    values = wakeup.figures(rows, TEMP, VDD, LOGIC)
    assert values["v_npn_min_v"] == pytest.approx(-0.08)
    assert values["v_junction_max_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("error", [50e-6, -120e-6])
def test_reference_read_against_its_target(error):
    values = wakeup.figures(synthetic(reference_error=error), TEMP, VDD, LOGIC)
    assert values["reference_error_uv"] == pytest.approx(1e6 * error, abs=0.5)
    assert values["reference_v"] == pytest.approx(-0.72 + error, abs=1e-6)
    assert values["vref_v"] == pytest.approx(VREF)
    assert values["vout_final_mv"] == pytest.approx(50.0)


def test_one_read_alone_fails():
    rows = [row for row in synthetic() if row[0] < 37e-6]
    with pytest.raises(readout.BadInput):
        wakeup.figures(rows, TEMP, VDD, LOGIC)
