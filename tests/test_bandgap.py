# ------------------------------------------------------------------------------
# test_bandgap.py    figures of the bandgap and trim benches
# ------------------------------------------------------------------------------

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bandgap
import readout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "bandgap.py"

STEP = 10e-9
VDD = 3.3
VREF = 1.2


def ramp(first=1.16, step=1.2e-3, count=bandgap.CODES):
    return [first + step * code for code in range(count)]


def run_script(folder, *args, temp="27"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp}
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=environment)


# ------------------------------------------------------------------------------
# Trim code and steps
# ------------------------------------------------------------------------------

def test_trim_code_nearest_target():
    assert bandgap.trim_code(ramp()) == 33
    assert bandgap.trim_code(ramp(first=1.1601)) == 33
    assert bandgap.trim_code(ramp(first=1.1595)) == 34


def test_trim_code_ties_to_lower_code():
    assert bandgap.trim_code([1.1990, 1.2010, 1.2030]) == 0


def test_known_steps():
    vrefs = ramp()
    vrefs[40:] = [value + 1.2e-3 for value in vrefs[40:]]
    mean, smallest, largest = bandgap.steps(vrefs)
    assert mean == pytest.approx(1.2 + 1.2 / 63, abs=1e-6)
    assert smallest == pytest.approx(1.2, abs=1e-6)
    assert largest == pytest.approx(2.4, abs=1e-6)


def test_swapped_codes_give_a_negative_step():
    vrefs = ramp()
    vrefs[15], vrefs[16] = vrefs[16], vrefs[15]
    assert bandgap.steps(vrefs)[1] == pytest.approx(-1.2, abs=1e-6)


def test_trim_figures():
    values = bandgap.trim_figures(ramp())
    assert values["trim_code"] == 33
    assert values["vref_mid_v"] == pytest.approx(1.16 + 32 * 1.2e-3)
    assert values["step_mv"] == pytest.approx(1.2)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_input(trim=34, bend=None):
    rows = []
    for code in list(bandgap.TABLE_CODES) + [trim]:
        for temp in bandgap.TABLE_TEMPS:
            vref = 1.16 + 1.2e-3 * code - 1e-7 * (temp - 27) ** 2
            if bend == (code, temp):
                vref += 1e-3
            rows.append([float(temp), vref, float(code)])
    return rows


def test_table_order_and_format(tmp_path):
    lines = bandgap.table_rows(list(reversed(table_input())), 34)
    assert len(lines) == 6 * len(bandgap.TABLE_TEMPS)
    assert [code for _, code, _ in lines[::len(bandgap.TABLE_TEMPS)]] == [0, 16, 32, 48, 63, 34]
    assert [temp for temp, _, _ in lines[:len(bandgap.TABLE_TEMPS)]] == list(range(-40, 90, 5))
    path = tmp_path / "bandgap_table.txt"
    bandgap.write_table(path, lines)
    first = path.read_text().splitlines()[0]
    assert first == f"-40 0 {1.16 - 1e-7 * 67 ** 2:.7f}"


def test_table_trim_code_among_the_table_codes():
    lines = bandgap.table_rows(table_input(trim=32), 32)
    assert len(lines) == 5 * len(bandgap.TABLE_TEMPS)


def test_table_missing_point_fails():
    rows = [row for row in table_input() if not (row[2] == 48 and row[0] == 85)]
    with pytest.raises(readout.BadInput):
        bandgap.table_rows(rows, 34)


def test_table_bend_fails():
    with pytest.raises(readout.BadInput):
        bandgap.table_rows(table_input(bend=(16, 25)), 34)


# ------------------------------------------------------------------------------
# Drift and supply
# ------------------------------------------------------------------------------

def drift_sweep():
    """Code sweep whose trim code is 33, with codes 4, 33 and 59 at the drift points' 27 C values."""
    sweep = ramp(first=1.1604)
    sweep[4], sweep[33], sweep[59] = 1.1650, 1.2000, 1.2310
    return sweep


def test_drift_signs_and_order():
    vrefs = [1.1990, 1.2000, 1.1985,
             1.1720, 1.1650, 1.1570,
             1.2230, 1.2310, 1.2365]
    values = bandgap.drift_figures(vrefs, drift_sweep())
    assert values["vref_m40_mv"] == pytest.approx(-1.0)
    assert values["vref_85_mv"] == pytest.approx(-1.5)
    assert values["vref_m40_code4_mv"] == pytest.approx(7.0)
    assert values["vref_85_code4_mv"] == pytest.approx(-8.0)
    assert values["vref_m40_code59_mv"] == pytest.approx(-8.0)
    assert values["vref_85_code59_mv"] == pytest.approx(5.5)


def test_drift_count_fails():
    with pytest.raises(readout.BadInput):
        bandgap.drift_figures([1.2] * 8, drift_sweep())


@pytest.mark.parametrize("wrong", [(1, 1.2005), (8, 1.31)])
def test_drift_off_the_code_sweep_fails(wrong):
    vrefs = [1.1990, 1.2000, 1.1985, 1.1720, 1.1650, 1.1570, 1.2230, 1.2310, 1.2365]
    index, value = wrong
    vrefs[index] = value
    with pytest.raises(readout.BadInput):
        bandgap.drift_figures(vrefs, drift_sweep())


@pytest.mark.parametrize("rising", [True, False])
def test_supply_shift_either_direction(rising):
    supplies = [3.0 + 0.05 * k for k in range(13)]
    rows = [[vdd, VREF + (1 if rising else -1) * 1e-3 * (vdd - 3.0)] for vdd in supplies]
    assert bandgap.supply_shift(rows) == pytest.approx(0.6)


def test_supply_sweep_too_narrow_fails():
    with pytest.raises(readout.BadInput):
        bandgap.supply_shift([[3.0, VREF], [3.3, VREF]])


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

RISES = (1e-6, 60e-6)
FALL = 45e-6
SWITCHINGS = (25e-6, 35e-6)

# The synthetic edges fall between two samples, so each is found half a step
# early, and the kick is read out 5 ns before its nominal 3 us.
KICK_READ = bandgap.KICK_DELAY - STEP / 2


def wave(start_taus=(1e-6, 1e-6), kicks=(50e-3, 80e-3), kick_tau=0.5e-6, active=41e-6, idle=1e-9,
         junction=(0.68, 0.59), end=80e-6):
    """Rows as bandgap.py reads them: time, pwr, off, vref, q1, q2, i(vdd)."""
    rows = []
    for k in range(int(end / STEP) + 1):
        time = k * STEP
        powered = RISES[0] <= time < FALL or time >= RISES[1]
        rise = RISES[1] if time >= RISES[1] else RISES[0]
        tau = start_taus[1] if time >= RISES[1] else start_taus[0]
        vref = VREF * (1 - math.exp(-(time - rise) / tau)) if powered else 0.0
        for switching, drop in zip(SWITCHINGS, kicks):
            if switching <= time < FALL:
                vref -= drop * math.exp(-(time - switching) / kick_tau)
        off = VDD if SWITCHINGS[0] <= time < SWITCHINGS[1] else 0.0
        q1, q2 = (junction[0], -junction[1]) if powered else (0.0, 0.0)
        rows.append([time, VDD if powered else 0.0, off, vref, q1, q2, -(active if powered else idle)])
    return rows


def test_known_start_and_kick():
    values = bandgap.transient_figures(wave())
    assert values["t_start_us"] == pytest.approx(math.log(VREF / bandgap.START_BAND), abs=0.02)
    assert values["kick_error_uv"] == pytest.approx(80e3 * math.exp(-KICK_READ / 0.5e-6), rel=0.01)
    assert values["i_active_ua"] == pytest.approx(41.0, rel=1e-6)
    assert values["i_off_ua"] == pytest.approx(1e-3, rel=1e-6)
    assert values["v_junction_max_v"] == pytest.approx(0.68)


@pytest.mark.parametrize("taus", [(1e-6, 1.5e-6), (1.5e-6, 1e-6)])
def test_worst_start_in_both_orders(taus):
    values = bandgap.transient_figures(wave(start_taus=taus))
    assert values["t_start_us"] == pytest.approx(1.5 * math.log(VREF / bandgap.START_BAND), abs=0.05)


@pytest.mark.parametrize("kicks", [(50e-3, 80e-3), (80e-3, 50e-3)])
def test_worst_kick_in_both_orders(kicks):
    values = bandgap.transient_figures(wave(kicks=kicks))
    assert values["kick_error_uv"] == pytest.approx(80e3 * math.exp(-KICK_READ / 0.5e-6), rel=0.01)


def test_junction_takes_magnitude():
    assert bandgap.transient_figures(wave(junction=(0.6, 0.9)))["v_junction_max_v"] == pytest.approx(0.9)


def test_start_never_settles_fails():
    with pytest.raises(readout.BadInput):
        bandgap.transient_figures(wave(start_taus=(4e-6, 1e-6)))


def test_missing_switching_fails():
    rows = [row[:2] + [0.0] + row[3:] for row in wave()]
    with pytest.raises(readout.BadInput):
        bandgap.transient_figures(rows)


# ------------------------------------------------------------------------------
# Loops and noise
# ------------------------------------------------------------------------------

def test_two_pole_loop_margin(tmp_path):
    gain, first, second = 1000.0, 1e3, 2e6
    path = tmp_path / "loop.txt"
    with open(path, "w") as handle:
        for k in range(141):
            frequency = 100 * 10 ** (k / 20)
            value = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
            handle.write(f"{frequency:.6e} {value.real:.9e} {value.imag:.9e}\n")
    values = bandgap.loop_figures("core", path)
    crossing = next(f for f in (10 ** (x / 1000) for x in range(5000, 8000))
                    if abs(gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) < 1)
    expected = 180 + math.degrees(cmath.phase(1 / ((1 + 1j * crossing / first) * (1 + 1j * crossing / second))))
    assert values["pm_core_deg"] == pytest.approx(expected, abs=1.0)
    assert values["ugf_core_mhz"] == pytest.approx(crossing / 1e6, rel=0.05)


def white(density, count=400):
    low, high = 10.0, 100e6
    return [(low * (high / low) ** (k / (count - 1)), density) for k in range(count)]


def test_white_noise_band():
    low, high = bandgap.NOISE_BAND
    assert bandgap.noise_rms(white(100e-9)) == pytest.approx(100e-9 * math.sqrt(high - low), rel=0.01)


def test_read_weight():
    assert bandgap.read_weight(1.0) == pytest.approx(1.0, abs=1e-6)
    null = 1 / (bandgap.SAMPLES * bandgap.SAMPLE_SPACING)
    assert bandgap.read_weight(null) == pytest.approx(0.0, abs=1e-9)
    plain = bandgap.noise_rms(white(100e-9))
    assert bandgap.noise_rms(white(100e-9, 4000), bandgap.read_weight) == pytest.approx(plain / 2, rel=0.05)


def test_noise_band_not_covered_fails():
    with pytest.raises(readout.BadInput):
        bandgap.noise_rms([(1e3, 1e-7), (1e5, 1e-7)])


def test_rppd_check(tmp_path):
    resistance = 25e3
    density = math.sqrt(4 * bandgap.BOLTZMANN * (27 + readout.KELVIN) * resistance)
    path = tmp_path / "check.txt"
    path.write_text(f"{resistance} {density}\n")
    assert bandgap.check_ratio(path, 27) == pytest.approx(1.0, rel=1e-6)
    path.write_text(f"{resistance} {density / 100}\n")
    with pytest.raises(readout.BadInput):
        bandgap.check_ratio(path, 27)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_trim_bench_end_to_end(tmp_path):
    with open(tmp_path / "bandgap_codes.txt", "w") as handle:
        for code, vref in enumerate(ramp(first=1.1595)):
            handle.write(f"{code} {vref:.9f}\n")
    with open(tmp_path / "bandgap_temps.txt", "w") as handle:
        for temp, vref, code in table_input(trim=34):
            handle.write(f"{temp} {vref:.9f} {code}\n")
    result = run_script(tmp_path, "trim")
    assert result.returncode == 0, result.stderr
    assert "trim_code = 34" in result.stdout.splitlines()
    assert len((tmp_path / "bandgap_table.txt").read_text().splitlines()) == 6 * len(bandgap.TABLE_TEMPS)


def test_codes_out_of_order_fail(tmp_path):
    rows = [[code, vref] for code, vref in enumerate(ramp())]
    rows[3], rows[4] = rows[4], rows[3]
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} {vref}\n" for code, vref in rows))
    with pytest.raises(readout.BadInput):
        bandgap.code_sweep(path)


@pytest.mark.parametrize("args", [[], ["trim"]])
def test_missing_files_fail(tmp_path, args):
    result = run_script(tmp_path, *args)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("case", ["bandgap_codes_garbled.txt", "bandgap_codes_short.txt"])
def test_garbled_codes_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "bandgap_codes.txt")
    with open(tmp_path / "bandgap_temps.txt", "w") as handle:
        for temp, vref, code in table_input(trim=33):
            handle.write(f"{temp} {vref:.9f} {code}\n")
    result = run_script(tmp_path, "trim")
    assert result.returncode != 0
    assert "trim_code" not in result.stdout


def test_garbled_wave_fails(tmp_path):
    shutil.copy(CASES / "bandgap_wave_short_row.txt", tmp_path / "bandgap_wave.txt")
    with pytest.raises(readout.BadInput):
        bandgap.transient_figures(readout.read_wrdata(tmp_path / "bandgap_wave.txt", len(bandgap.WAVE_COLUMNS)))
