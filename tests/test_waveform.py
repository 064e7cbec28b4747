# ------------------------------------------------------------------------------
# test_waveform.py    edges, averages and settling
# ------------------------------------------------------------------------------

import math

import pytest

import waveform
from readout import BadInput

STEP = 1e-9
TIMES = [k * STEP for k in range(2001)]


def test_crossings_find_each_edge_once():
    square = [1.0 if (k // 500) % 2 else 0.0 for k in range(len(TIMES))]
    rising = waveform.crossings(TIMES, square, 0.5, rising=True)
    falling = waveform.crossings(TIMES, square, 0.5, rising=False)
    assert rising == pytest.approx([499.5e-9, 1499.5e-9])
    assert falling == pytest.approx([999.5e-9, 1999.5e-9])


def test_average_of_ramp_and_window():
    ramp = [2.0 * time / TIMES[-1] for time in TIMES]
    assert waveform.average(TIMES, ramp, 0.0, TIMES[-1]) == pytest.approx(1.0)
    assert waveform.average(TIMES, ramp, 0.5e-6, 1.0e-6) == pytest.approx(0.75)
    with pytest.raises(BadInput):
        waveform.average(TIMES, ramp, 1.5e-6, 3e-6)


def test_extreme_picks_in_both_orders():
    bump = [math.sin(2 * math.pi * time / 2e-6) for time in TIMES]
    assert waveform.extreme(TIMES, bump, 0, 2e-6, max) == pytest.approx(1.0)
    assert waveform.extreme(TIMES, bump, 0, 2e-6, min) == pytest.approx(-1.0)
    reverse = list(reversed(bump))
    assert waveform.extreme(TIMES, reverse, 0, 2e-6, max) == pytest.approx(1.0)


def test_settling_of_exponential():
    tau = 100e-9
    decay = [1.0 - math.exp(-time / tau) for time in TIMES]
    settled = waveform.settled_after(TIMES, decay, 1.0, 1e-3, 0.0, TIMES[-1])
    assert settled == pytest.approx(tau * math.log(1e3), abs=2 * STEP)
    wider = waveform.settled_after(TIMES, decay, 1.0, 1e-1, 0.0, TIMES[-1])
    assert wider == pytest.approx(tau * math.log(10), abs=2 * STEP)


def test_never_settling_fails():
    ramp = [time * 1e6 for time in TIMES]
    with pytest.raises(BadInput):
        waveform.settled_after(TIMES, ramp, 10.0, 1e-3, 0.0, TIMES[-1])


def test_columns_refuse_short_or_unordered():
    with pytest.raises(BadInput):
        waveform.columns([[0.0, 1.0]], 1)
    with pytest.raises(BadInput):
        waveform.columns([[0.0, 1.0], [0.0, 2.0]], 1)
