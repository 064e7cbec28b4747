# ------------------------------------------------------------------------------
# test_sequencer.py    sequencer testbenches and the logic bench
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "rtl" / "sequencer.sv"


def run_check(design, test, workdir):
    image = Path(workdir) / "check.vvp"
    logic.compile_image([logic.CHECK_BENCH, design], image)
    text = logic.run_image(image, [f"+test={test}"])
    return logic.read_count(text, "failures"), logic.read_count(text, "checks"), text


def mutant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Design against the testbenches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("test", logic.CHECK_TESTS)
def test_design_passes(test, tmp_path):
    failures, checks, text = run_check(DESIGN, test, tmp_path)
    assert checks > 100, text
    assert failures == 0, text


def test_pointer_sequence(tmp_path):
    _, _, text = run_check(DESIGN, "pointer", tmp_path)
    assert "pointer sequence 0 4 8 12 16 2 6 10 14 0 4 8" in text


def test_abort_leaves_legal_pointer(tmp_path):
    _, _, text = run_check(DESIGN, "abort", tmp_path)
    steps = [line for line in text.splitlines() if line.startswith("abort at cycle")]
    assert len(steps) == 12
    for line in steps:
        before, after = (int(value) for value in line.split("pointer ")[1].split(" -> "))
        assert after in (before, (before + 4) % 18), line


def test_reset_has_no_unknowns(tmp_path):
    assert logic.reset_unknowns(DESIGN, tmp_path) == 0


# ------------------------------------------------------------------------------
# Testbenches against planted mistakes
# ------------------------------------------------------------------------------

def test_catches_synchronous_enable_clear(tmp_path):
    design = mutant(tmp_path, "    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n) begin\n            pwr",
                    "    always_ff @(posedge clk)\n        if (!clear_n) begin\n            pwr")
    failures, _, _ = run_check(design, "pulse", tmp_path)
    assert failures > 0


def test_catches_unmapped_pointer(tmp_path):
    design = mutant(tmp_path, "pointer < 5'(UNITS) ? pointer : 5'd0", "pointer")
    failures, _, _ = run_check(design, "illegal", tmp_path)
    assert failures > 0


def test_catches_early_valid(tmp_path):
    design = mutant(tmp_path, "valid <= next >= LAST;", "valid <= next >= LAST - 7'd1;")
    failures, _, _ = run_check(design, "table", tmp_path)
    assert failures > 0


def test_catches_wrong_step(tmp_path):
    design = mutant(tmp_path, "STEP  = 6'd4;", "STEP  = 6'd2;")
    failures, _, _ = run_check(design, "pointer", tmp_path)
    assert failures > 0


def test_catches_hold_ignored(tmp_path):
    design = mutant(tmp_path, "else if (hold_sync || next < 7'd66)", "else if (next < 7'd66)")
    failures, _, _ = run_check(design, "table", tmp_path)
    assert failures > 0


def test_catches_pointer_cleared_by_enable(tmp_path):
    design = mutant(tmp_path, "    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            pointer",
                    "    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n)\n            pointer")
    failures, _, _ = run_check(design, "pointer", tmp_path)
    assert failures > 0


# ------------------------------------------------------------------------------
# Reset count
# ------------------------------------------------------------------------------

def test_reset_counts_known_unknowns(tmp_path):
    assert logic.reset_unknowns(CASES / "sequencer_unknown_stub.sv", tmp_path) == 3


def test_read_count_known_value():
    text = (CASES / "logic_output_good.txt").read_text()
    assert logic.read_count(text, "reset_unknowns") == 2


@pytest.mark.parametrize("case", ["logic_output_garbled.txt", "logic_output_truncated.txt"])
def test_read_count_rejects_bad_output(case):
    with pytest.raises(logic.BenchError):
        logic.read_count((CASES / case).read_text(), "reset_unknowns")


def test_read_count_rejects_repeated_figure():
    with pytest.raises(logic.BenchError):
        logic.read_count("reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns")


def test_read_count_rejects_empty_output():
    with pytest.raises(logic.BenchError):
        logic.read_count("", "reset_unknowns")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_bench(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_prints_figures():
    result = run_bench()
    assert result.returncode == 0, result.stderr
    assert "reset_unknowns = 0" in result.stdout.splitlines()
    assert "failures = 0" in result.stdout.splitlines()


def test_bench_fails_on_broken_design():
    result = run_bench("--design", str(CASES / "sequencer_broken.sv"))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_bench_fails_on_missing_design(tmp_path):
    result = run_bench("--design", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout
