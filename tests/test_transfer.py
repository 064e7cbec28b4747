# ------------------------------------------------------------------------------
# test_transfer.py    figures of the transfer bench
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import readout
import transfer

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "transfer.py"


def write(folder, lines):
    path = folder / "transfer_reads.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def ptat_line(temp, volts_per_kelvin=5e-3, offset=0.0, c2=readout.C2):
    vout = volts_per_kelvin * (readout.linear_temperature(temp, c2) + readout.KELVIN) - readout.V0 + offset
    return f"{temp:g} {vout:.9e} 1.2"


def test_curved_line_reads_without_error(tmp_path):
    reads = transfer.read_reads(write(tmp_path, [ptat_line(t) for t in (-40, 27, 85)]), 1.2)
    values = transfer.figures(reads)
    assert values["error_max_c"] < 1e-6


def test_curvature_term_is_applied(tmp_path):
    # a straight PTAT line read with the design C2 is off by C2 (T - 27)^2
    reads = transfer.read_reads(write(tmp_path, [ptat_line(t, c2=0.0) for t in (-40, 27, 85)]), 1.2)
    values = transfer.figures(reads)
    assert values["error_m40_c"] == pytest.approx(readout.C2 * 67 ** 2, rel=1e-6)
    assert values["error_85_c"] == pytest.approx(readout.C2 * 58 ** 2, rel=1e-6)
    assert values["slope_mv_per_k"] == pytest.approx(5.0, rel=1e-6)
    assert transfer.figures(reads, c2=0.0)["error_max_c"] < 1e-6


def test_offset_gives_known_error_in_any_order(tmp_path):
    lines = [ptat_line(t, offset=0.010, c2=0.0) for t in (85, -40, 27)]
    values = transfer.figures(transfer.read_reads(write(tmp_path, lines), 1.2), c2=0.0)
    u27 = 5e-3 * 300.15
    expected_cold = 300.15 * (5e-3 * 233.15 + 0.010) / (u27 + 0.010) - 233.15
    assert values["error_m40_c"] == pytest.approx(expected_cold, abs=1e-6)
    assert values["error_max_c"] == pytest.approx(abs(expected_cold), abs=1e-6)
    assert values["error_27_c"] == pytest.approx(0.0, abs=1e-9)
    assert values["read_m40_c"] == pytest.approx(-40.0 + expected_cold, abs=1e-6)
    assert values["read_85_c"] < 85.0


def test_falling_output_gives_negative_slope(tmp_path):
    lines = [f"{t} {-5e-3 * t:.6e} 1.2" for t in (-40, 27, 85)]
    values = transfer.figures(transfer.read_reads(write(tmp_path, lines), 1.2))
    assert values["slope_mv_per_k"] == pytest.approx(-5.0)


@pytest.mark.parametrize("lines", [
    [],
    ["-40 0.1 1.2", "27 0.2 1.2"],
    ["-40 0.1 1.2", "27 zero 1.2", "85 0.3 1.2"],
    ["-40 0.1 1.2", "27 0.2 0.1", "85 0.3 1.2"],
    ["-40 0.1 1.2", "27 0.2 1.2", "27 0.2 1.2", "85 0.3 1.2"],
    ["-40 0.1 1.2", "25 0.2 1.2", "85 0.3 1.2"],
])
def test_refuses_incomplete_or_garbled(tmp_path, lines):
    with pytest.raises(readout.BadInput):
        transfer.read_reads(write(tmp_path, lines), 1.2)


def test_command_fails_outside_signoff(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert "error_max_c" not in done.stdout


def test_command_fails_on_a_missing_netlist(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD_LOGIC": "1.2"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_max_c" not in done.stdout
