# ------------------------------------------------------------------------------
# test_characterisation.py    figures of the characterisation table
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "characterisation_run"
sys.path.insert(0, str(ROOT / "characterisation"))

import readout
import characterisation_table as table


def samples(pairs):
    return [{"offset_a_mv": a, "offset_b_mv": b} for a, b in pairs]


# ------------------------------------------------------------------------------
# Offset over mismatch samples
# ------------------------------------------------------------------------------

def test_offset_known_answer():
    summary = table.offset_summary(table.offset_samples(RUN / "offset"))
    assert summary["samples"] == 4
    assert summary["sigma_a_mv"] == pytest.approx(math.sqrt(4 / 3), rel=1e-9)
    assert summary["sigma_b_mv"] == pytest.approx(math.sqrt(3.988014 / 3), rel=1e-9)
    # states summed, not differenced: 2, -3, 1 and 0 uV
    assert summary["sum_worst_uv"] == pytest.approx(-3.0, abs=1e-9)


def test_offset_worst_sum_in_both_orders():
    pairs = [(0.5, -0.49), (-0.7, 0.68), (0.2, -0.2)]
    for order in (pairs, pairs[::-1]):
        assert table.offset_summary(samples(order))["sum_worst_uv"] == pytest.approx(-20.0, abs=1e-9)
    flipped = [(-a, -b) for a, b in pairs]
    for order in (flipped, flipped[::-1]):
        assert table.offset_summary(samples(order))["sum_worst_uv"] == pytest.approx(20.0, abs=1e-9)


def test_offset_sigma_scales_with_spread():
    narrow = table.offset_summary(samples([(0.5, -0.5), (-0.5, 0.5), (0.0, 0.0)]))
    wide = table.offset_summary(samples([(1.0, -1.0), (-1.0, 1.0), (0.0, 0.0)]))
    assert wide["sigma_a_mv"] == pytest.approx(2 * narrow["sigma_a_mv"], rel=1e-9)
    assert narrow["sigma_a_mv"] == pytest.approx(0.5, rel=1e-9)


def test_offset_needs_two_samples():
    with pytest.raises(readout.BadInput):
        table.offset_summary(samples([(1.0, -1.0)]))
    with pytest.raises(readout.BadInput):
        table.offset_summary(table.offset_samples(CASES / "characterisation_missing"))


def test_offset_garbled_sample_fails():
    with pytest.raises(readout.BadInput):
        table.offset_samples(CASES / "characterisation_offset_garbled")


# ------------------------------------------------------------------------------
# Corner and npn runs
# ------------------------------------------------------------------------------

def test_corner_figures_mark_failed_runs(capsys):
    found = table.corner_figures(RUN / "corners")
    assert found["vcm_source", "r_vcm_kohm", "tt"] == pytest.approx(6.4456)
    assert found["vcm_source", "r_vcm_kohm", "slow_cold"] is None
    assert found["vcm_source", "r_vcm_kohm", "fast_hot"] is None
    assert found["amplifier_gain", "gain_db", "tt"] is None
    assert "error" in capsys.readouterr().err


def test_npn_figures_mark_failed_runs():
    found = table.npn_figures(RUN, "npn_four")
    assert found["slope_20dvbe_mv_per_k", "tt"] == pytest.approx(5.244)
    assert found["dvbe_27_mv", "tt"] == pytest.approx(75.94)
    assert found["slope_20dvbe_mv_per_k", "slow_cold"] is None
    assert found["slope_20dvbe_mv_per_k", "fast_hot"] is None


def test_table_fails_on_missing_runs(capsys):
    lines, complete = table.table(RUN)
    assert not complete
    assert "| vcm source resistance (kOhm) | 6.446 | failed | failed |" in lines
    assert "| npn bench, 8/136 uA a side, slope of 20 dVbe (mV/K) | 5.244 | failed | failed |" in lines
    assert "| Amplifier offset sigma, chopper state A, 4 samples (mV) | 1.155 | | |" in lines
    assert "| Sum of the two states, farthest from zero (uV) | -3 | | |" in lines
    with pytest.raises(SystemExit):
        table.main(str(RUN))
