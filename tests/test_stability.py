# ------------------------------------------------------------------------------
# test_stability.py    tests of the phase-margin post script
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stability.py"
CASES = ROOT / "tests" / "cases" / "stability"

spec = importlib.util.spec_from_file_location("stability", SCRIPT)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def two_pole(gain, pole1, pole2):
    return lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def two_pole_exact(gain, pole1, pole2):
    """Unity-gain frequency and margin of gain / ((1 + jf/p1)(1 + jf/p2))."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return ugf, margin


def write_loop(path, loop, start=10.0, stop=1e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    with open(path, "w") as handle:
        for k in range(count + 1):
            f = start * 10 ** (k / per_decade)
            t = loop(f)
            handle.write(f" {f:.8e}  {t.real:.8e} {t.imag:.8e} \n")


def write_set(folder, common, follower=None, buffer=None):
    """Six bench files, with the common-mode loops given per configuration."""
    for config in stability.CONFIGS:
        write_loop(folder / f"stability_{config}_dm.txt", two_pole(1e4, 1e3, 2e7))
        write_loop(folder / f"stability_{config}_cm.txt", common[config])
        write_loop(folder / f"stability_{config}_follower.txt", (follower or {}).get(config, two_pole(1e3, 1e4, 1e8)))
        write_loop(folder / f"stability_{config}_buffer.txt", (buffer or {}).get(config, two_pole(1e2, 1e3, 2e7)))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ------------------------------------------------------------------------------
# Margin of a known loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole2", [5e6, 2e7, 1e8])
def test_two_pole_margin(tmp_path, pole2):
    ugf_exact, margin_exact = two_pole_exact(1e4, 1e3, pole2)
    write_loop(tmp_path / "loop.txt", two_pole(1e4, 1e3, pole2))
    ugf, margin = stability.phase_margin(*stability.read_loop(tmp_path / "loop.txt"))
    assert margin == pytest.approx(margin_exact, abs=0.5)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)


def test_margin_of_positive_feedback_is_not_taken(tmp_path):
    write_loop(tmp_path / "loop.txt", lambda f: -two_pole(1e4, 1e3, 2e7)(f))
    ugf, margin = stability.phase_margin(*stability.read_loop(tmp_path / "loop.txt"))
    _, margin_exact = two_pole_exact(1e4, 1e3, 2e7)
    assert abs(margin - margin_exact) > 90


def test_phase_beyond_minus_180(tmp_path):
    # three poles, crossing at about -200 deg, so the margin is negative
    loop = lambda f: 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 3e6) * (1 + 1j * f / 5e6))
    write_loop(tmp_path / "loop.txt", loop)
    frequency, gain = stability.read_loop(tmp_path / "loop.txt")
    ugf, margin = stability.phase_margin(frequency, gain)
    angle = -math.degrees(sum(math.atan(ugf / pole) for pole in (1e3, 3e6, 5e6)))
    assert margin == pytest.approx(180 + angle, abs=1)
    assert margin < 0


# ------------------------------------------------------------------------------
# Worst common-mode margin
# ------------------------------------------------------------------------------

def test_worst_picks_smallest_margin_in_both_orders():
    assert stability.worst({"autozero": (1e6, 50.0), "hold": (2e6, 70.0)}) == ("autozero", (1e6, 50.0))
    assert stability.worst({"autozero": (1e6, 70.0), "hold": (2e6, 50.0)}) == ("hold", (2e6, 50.0))


@pytest.mark.parametrize("low", ["autozero", "hold"])
def test_script_reports_worst_common_mode(tmp_path, low):
    common = {config: two_pole(1e3, 1e3, 1e8) for config in stability.CONFIGS}
    common[low] = two_pole(1e3, 1e3, 1e6)
    write_set(tmp_path, common)

    code, figures = run_script(tmp_path)
    ugf_low, margin_low = two_pole_exact(1e3, 1e3, 1e6)
    assert code == 0
    assert figures["pm_cmfb_deg"] == pytest.approx(margin_low, abs=0.5)
    assert figures["ugf_cmfb_mhz"] == pytest.approx(ugf_low / 1e6, rel=0.01)
    assert figures["pm_cmfb_deg"] < min(figures[f"pm_cmfb_{config}_deg"] for config in stability.CONFIGS if config != low)

    ugf_dm, margin_dm = two_pole_exact(1e4, 1e3, 2e7)
    for config in stability.CONFIGS:
        assert figures[f"pm_{config}_deg"] == pytest.approx(margin_dm, abs=0.5)
        assert figures[f"ugf_{config}_mhz"] == pytest.approx(ugf_dm / 1e6, rel=0.01)


@pytest.mark.parametrize("low", ["transfer", "hold"])
def test_script_reports_worst_follower_and_buffer(tmp_path, low):
    common = {config: two_pole(1e3, 1e3, 1e8) for config in stability.CONFIGS}
    write_set(tmp_path, common, follower={low: two_pole(1e3, 1e4, 2e7)}, buffer={low: two_pole(1e2, 1e3, 1e5)})

    code, figures = run_script(tmp_path)
    assert code == 0
    ugf_follower, margin_follower = two_pole_exact(1e3, 1e4, 2e7)
    ugf_buffer, margin_buffer = two_pole_exact(1e2, 1e3, 1e5)
    assert figures["pm_follower_deg"] == pytest.approx(margin_follower, abs=0.5)
    assert figures["ugf_follower_mhz"] == pytest.approx(ugf_follower / 1e6, rel=0.01)
    assert figures["pm_buffer_deg"] == pytest.approx(margin_buffer, abs=0.5)
    assert figures["ugf_buffer_mhz"] == pytest.approx(ugf_buffer / 1e6, rel=0.01)
    assert figures["pm_buffer_deg"] < figures["pm_follower_deg"]


def test_missing_buffer_file_fails(tmp_path):
    write_set(tmp_path, {config: two_pole(1e3, 1e3, 1e8) for config in stability.CONFIGS})
    (tmp_path / "stability_autozero_buffer.txt").unlink()
    code, _ = run_script(tmp_path)
    assert code != 0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_set(tmp_path, {config: two_pole(1e3, 1e3, 1e8) for config in stability.CONFIGS})
    (tmp_path / "stability_transfer_cm.txt").unlink()
    code, _ = run_script(tmp_path)
    assert code != 0


@pytest.mark.parametrize("case", ["garbled.txt", "truncated.txt"])
def test_garbled_file_fails(tmp_path, case):
    write_set(tmp_path, {config: two_pole(1e3, 1e3, 1e8) for config in stability.CONFIGS})
    (tmp_path / "stability_hold_dm.txt").write_text((CASES / case).read_text())
    code, _ = run_script(tmp_path)
    assert code != 0
    with pytest.raises(stability.DataError):
        stability.read_loop(CASES / case)


def test_empty_file_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("")
    with pytest.raises(stability.DataError):
        stability.read_loop(tmp_path / "loop.txt")


def test_no_crossing_fails(tmp_path):
    write_loop(tmp_path / "high.txt", lambda f: 1e6 + 0j)
    write_loop(tmp_path / "low.txt", two_pole(0.5, 1e3, 1e6))
    for name in ("high.txt", "low.txt"):
        with pytest.raises(stability.DataError):
            stability.phase_margin(*stability.read_loop(tmp_path / name))
