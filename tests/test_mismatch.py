# ------------------------------------------------------------------------------
# test_mismatch.py    reads and trim of the mismatch run
# ------------------------------------------------------------------------------

import math

import pytest

import mismatch
import readout

NOMINAL_LOW = [2e-6] * 18
NOMINAL_HIGH = [34e-6] * 18


def currents(scale):
    """Low and high currents when unit k carries scale[k] times 2 uA."""
    units = [2e-6 * factor for factor in scale]
    total = sum(units)
    return units, [total - unit for unit in units]


def test_pointer_cycle():
    assert mismatch.pointers() == [0, 4, 8, 12, 16, 2, 6, 10, 14]


def test_nominal_units_read_exactly():
    assert mismatch.ratio(NOMINAL_LOW, NOMINAL_HIGH, 0) == pytest.approx(1.0)
    assert max(map(abs, mismatch.unit_errors(NOMINAL_LOW, NOMINAL_HIGH))) < 1e-9


def test_common_scale_is_trimmed():
    low, high = currents([1.01] * 18)
    assert max(map(abs, mismatch.unit_errors(low, high))) < 1e-9


def test_one_strong_unit_known_gain():
    # unit 0 at 1 % above the rest: the read on pointer 0 has it low in one step
    # and high in three, so its four logs change by ln(1/1.01) and three small terms
    scale = [1.01] + [1.0] * 17
    low, high = currents(scale)
    total = sum(low)
    expected = (math.log((total - low[1]) / low[0]) + math.log((total - low[0]) / low[1])
                + math.log((total - low[2]) / low[3]) + math.log((total - low[3]) / low[2])) / (4 * math.log(17))
    assert mismatch.ratio(low, high, 0) == pytest.approx(expected, rel=1e-12)
    assert mismatch.ratio(low, high, 0) < 1.0
    assert mismatch.ratio(low, high, 8) > 1.0


def test_error_sign_follows_gain():
    # reads with a low gain read cold at 85 C, and the trim mean sits between
    scale = [1.01] + [1.0] * 17
    low, high = currents(scale)
    errors = mismatch.unit_errors(low, high)
    hot = errors[len(errors) // 2:]
    assert hot[0] < 0
    assert max(hot) > 0


def test_output_reads_its_temperature():
    for temp in (-40.0, 27.0, 85.0):
        vout = mismatch.output(temp, 1.0)
        g = readout.gain(mismatch.output(27.0, 1.0), readout.V0)
        assert readout.read_temperature(vout, readout.V0, g, readout.C2) == pytest.approx(temp, abs=1e-9)


def test_channel_reads(tmp_path):
    trim = tmp_path / "trim.txt"
    test = tmp_path / "test.txt"
    trim.write_text("".join(f"27 {k} {mismatch.output(27.0, 1.0):.9e} 1.2\n" for k in range(9)))
    test.write_text("".join(f"{t} {k} {mismatch.output(t, 1.0):.9e} 1.2\n" for t in (-40, 85) for k in range(3)))
    assert max(map(abs, mismatch.channel_errors(trim, test, 1.2))) < 1e-6


@pytest.mark.parametrize("line", ["27 0 x 1.2", "27 0 0.05", "27 0 0.05 0.1"])
def test_channel_reads_refuse_garbled(tmp_path, line):
    path = tmp_path / "trim.txt"
    path.write_text(line + "\n")
    with pytest.raises(readout.BadInput):
        mismatch.channel_reads(path, 1.2)


def test_printed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("low_0 = 2e-06\nhigh_0 = 3.4e-05\n")
    assert readout.printed(log, ["low_0", "high_0"]) == {"low_0": 2e-6, "high_0": 3.4e-5}
    log.write_text("low_0 = 2e-06\n")
    with pytest.raises(readout.BadInput):
        readout.printed(log, ["low_0", "high_0"])
    with pytest.raises(readout.BadInput):
        readout.printed(tmp_path / "absent.log", ["low_0"])


def test_worst_keeps_sign_in_both_orders():
    assert mismatch.worst([0.1, -0.3, 0.2]) == -0.3
    assert mismatch.worst([-0.1, 0.3, -0.2]) == 0.3


def test_trim_code_of_a_sample(tmp_path):
    trim, test = tmp_path / "trim", tmp_path / "test"
    trim.mkdir()
    test.mkdir()
    (trim / "run.log").write_text("trim_code = 41\n")
    (test / "run.log").write_text("trim_code = 41\n")
    assert mismatch.trim_code(trim, test) == 41
    (test / "run.log").write_text("trim_code = 40\n")
    with pytest.raises(readout.BadInput):
        mismatch.trim_code(trim, test)
    with pytest.raises(readout.BadInput):
        mismatch.trim_code(test, trim)
    (test / "run.log").write_text("no code\n")
    with pytest.raises(readout.BadInput):
        mismatch.trim_code(trim, test)
