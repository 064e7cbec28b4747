# ------------------------------------------------------------------------------
# test_startup.py    settling figures of the start-up bench
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import readout
import startup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

STEP = 10e-9
VDD = 3.3
CORE, SIDE, VCM = 5e-6, 18e-6, 1.65
RISES = ((2e-6, 30e-6), (32e-6, 61e-6))


def rising(time, rise, tau, final):
    return final * (1 - math.exp(-(time - rise) / tau)) if time >= rise else 0.0


def synthetic(core_taus=(0.5e-6, 0.5e-6), side_taus=(1e-6, 1e-6), vcm_tau=0.8e-6,
              slow_side=None, side_sign=1.0, end=60e-6):
    """pwr high over RISES, each signal an exponential from every rise."""
    rows = []
    for k in range(int(end / STEP) + 1):
        time = k * STEP
        phase = next((n for n, (rise, fall) in enumerate(RISES) if rise <= time < fall), None)
        row = [time, 0.0, 0.0, 0.0] + [0.0] * startup.SIDES
        if phase is not None:
            rise = RISES[phase][0]
            row[1] = VDD
            row[2] = rising(time, rise, core_taus[phase], CORE)
            row[3] = rising(time, rise, vcm_tau, VCM)
            for side in range(startup.SIDES):
                tau = side_taus[phase] * (2 if side == slow_side else 1)
                row[4 + side] = side_sign * rising(time, rise, tau, SIDE)
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_exponentials():
    values = startup.figures(synthetic())
    assert values["t_start_us"] == pytest.approx(0.5 * math.log(10), abs=0.02)
    assert values["t_side_us"] == pytest.approx(1.0 * math.log(1000), abs=0.02)
    assert values["t_vcm_us"] == pytest.approx(0.8 * math.log(VCM / 1e-3), abs=0.02)


def test_negative_side_current():
    values = startup.figures(synthetic(side_sign=-1.0))
    assert values["t_side_us"] == pytest.approx(1.0 * math.log(1000), abs=0.02)


def test_windows_start_at_rising_edges():
    rows = synthetic()
    times = [row[0] for row in rows]
    found = startup.windows(times, [row[1] for row in rows])
    assert [start for start, _ in found] == pytest.approx([2e-6, 32e-6], abs=STEP)
    assert [stop for _, stop in found] == pytest.approx([30e-6 - startup.GUARD, 60e-6], abs=STEP)


def test_slow_ramp_already_settled():
    rows = []
    for k in range(int(40e-6 / STEP) + 1):
        time = k * STEP
        level = VDD * min(time / 20e-6, 1.0)
        rows.append([time, level, CORE, VCM] + [SIDE] * startup.SIDES)
    values = startup.figures(rows)
    assert values["t_start_us"] == 0.0
    assert values["t_side_us"] == 0.0


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_worst_rise_in_both_orders(taus):
    values = startup.figures(synthetic(core_taus=taus, side_taus=taus))
    assert values["t_start_us"] == pytest.approx(1.0 * math.log(10), abs=0.02)
    assert values["t_side_us"] == pytest.approx(1.0 * math.log(1000), abs=0.02)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_run_in_both_orders(slow_first):
    fast, slow = synthetic(), synthetic(core_taus=(1.5e-6, 1.5e-6))
    runs = (slow, fast) if slow_first else (fast, slow)
    values = startup.figures(*runs)
    assert values["t_start_us"] == pytest.approx(1.5 * math.log(10), abs=0.02)


@pytest.mark.parametrize("side", [0, 1])
def test_worst_side(side):
    values = startup.figures(synthetic(slow_side=side))
    assert values["t_side_us"] == pytest.approx(2.0 * math.log(1000), abs=0.02)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_side_never_settles():
    with pytest.raises(readout.BadInput):
        startup.figures(synthetic(side_taus=(8e-6, 1e-6)))


def test_core_never_starts():
    with pytest.raises(readout.BadInput):
        startup.figures([row[:2] + [1e-12] + row[3:] for row in synthetic()])


def test_pwr_never_rises():
    rows = [[row[0], 0.0] + row[2:] for row in synthetic()]
    with pytest.raises(readout.BadInput):
        startup.figures(rows)


def test_missing_files_fail(tmp_path):
    with pytest.raises(readout.BadInput):
        startup.main(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout


@pytest.mark.parametrize("case", ["startup_garbled.txt", "startup_short_row.txt"])
def test_garbled_file_fails(tmp_path, case):
    for name in startup.FILES:
        shutil.copy(CASES / case, tmp_path / name)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout
