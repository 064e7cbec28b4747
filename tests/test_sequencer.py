# ------------------------------------------------------------------------------
# test_sequencer.py    sequencer and model testbenches, logic bench
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
DESIGN = ROOT / "rtl" / "sequencer.sv"
WRAPPER = ROOT / "rtl" / "sequencer_vector.sv"

UNITS = 18


def run_check(design, test, workdir):
    image = Path(workdir) / "check.vvp"
    logic.compile_image([logic.TABLE, logic.CHECK_BENCH, design], image)
    text = logic.run_image(image, [f"+test={test}"])
    return logic.read_count(text, "failures"), logic.read_count(text, "checks"), text


def mutant(tmp_path, *edits, source=DESIGN):
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def wrapper_mutant(tmp_path, *edits):
    return mutant(tmp_path, *edits, source=WRAPPER)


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


# The request flop is set by the edge that ends cycle 111 and enable does not
# clear it, so the pointer steps exactly when enable is still high before that
# edge, which is the edge of cycle 112.
def test_abort_pointer_is_exact(tmp_path):
    _, _, text = run_check(DESIGN, "abort", tmp_path)
    pattern = re.compile(r"abort at cycle (\d+)([+-][\d.]+) ns: pointer (\d+) -> (\d+)")
    steps = [pattern.fullmatch(line) for line in text.splitlines() if line.startswith("abort at cycle")]
    assert len(steps) == 12 and all(steps), text
    for step in steps:
        cycle, offset, before, after = (int(step[1]), float(step[2]), int(step[3]), int(step[4]))
        advanced = cycle > 112 or (cycle == 112 and offset >= 0)
        assert after == ((before + 4) % UNITS if advanced else before), step[0]


def test_reset_has_no_unknowns(tmp_path):
    assert logic.reset_unknowns(DESIGN, tmp_path) == 0


def test_wrapper_passes(tmp_path):
    assert logic.wrapper_failures(DESIGN, WRAPPER, tmp_path) == 0


# ------------------------------------------------------------------------------
# Testbenches against planted mistakes
# ------------------------------------------------------------------------------

def test_catches_synchronous_enable_clear(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n) begin\n            hold_read",
                               "    always_ff @(posedge clk)\n        if (!clear_n) begin\n            hold_read"))
    failures, _, _ = run_check(design, "pulse", tmp_path)
    assert failures > 0


def test_catches_unmapped_pointer(tmp_path):
    design = mutant(tmp_path, ("pointer < 5'(UNITS) ? pointer : 5'd0", "pointer"))
    failures, _, _ = run_check(design, "illegal", tmp_path)
    assert failures > 0


def test_catches_early_valid(tmp_path):
    design = mutant(tmp_path, ("next >= LAST;", "next >= LAST - 7'd1;"))
    failures, _, _ = run_check(design, "table", tmp_path)
    assert failures > 0


def test_catches_wrong_step(tmp_path):
    design = mutant(tmp_path, ("STEP  = 6'd4;", "STEP  = 6'd2;"))
    failures, _, _ = run_check(design, "pointer", tmp_path)
    assert failures > 0


def test_catches_hold_ignored(tmp_path):
    design = mutant(tmp_path, ("else if (hold_read || reference_read", "else if (reference_read"))
    failures, _, _ = run_check(design, "table", tmp_path)
    assert failures > 0


def test_catches_pointer_cleared_by_enable(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            pointer",
                               "    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n)\n            pointer"))
    failures, _, _ = run_check(design, "pointer", tmp_path)
    assert failures > 0


def test_catches_advance_cleared_by_enable(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            advance",
                               "    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n)\n            advance"))
    failures, _, text = run_check(design, "abort", tmp_path)
    assert failures == 3, text


# hold capture

def test_catches_hold_followed_every_cycle(tmp_path):
    design = mutant(tmp_path,
                    ("else if (hold_read ||", "else if (hold_sync ||"),
                    ("off            <= hold_read ||", "off            <= hold_sync ||"))
    failures, _, _ = run_check(design, "hold", tmp_path)
    assert failures > 0


def test_catches_hold_taken_on_every_edge(tmp_path):
    design = mutant(tmp_path, ("                hold_read      <= hold_sync;\n",
                               ""),
                              ("            pwr            <= 1'b1;\n",
                               "            pwr            <= 1'b1;\n            hold_read      <= hold_sync;\n"))
    failures, _, _ = run_check(design, "hold", tmp_path)
    assert failures > 0


def test_catches_hold_steering_only(tmp_path):
    design = mutant(tmp_path, ("off            <= hold_read ||", "off            <= hold_sync ||"))
    failures, _, _ = run_check(design, "hold", tmp_path)
    assert failures > 0


# supply_ok

def test_catches_supply_ignored(tmp_path):
    design = mutant(tmp_path, ("assign clear_n = rst_n & enable & supply_ok;",
                               "assign clear_n = rst_n & enable;"))
    failures, _, _ = run_check(design, "supply", tmp_path)
    assert failures > 0


def test_catches_supply_clear_on_clock(tmp_path):
    design = mutant(tmp_path,
                    ("assign clear_n = rst_n & enable & supply_ok;", "assign clear_n = rst_n & enable;"),
                    ("        if (!clear_n) begin\n            hold_read",
                     "        if (!clear_n || !supply_ok) begin\n            hold_read"))
    failures, _, _ = run_check(design, "supply", tmp_path)
    assert failures > 0


def test_catches_supply_restart_unsynchronised(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n) begin\n            enable_meta",
                               "    always_ff @(posedge clk or negedge enable)\n        if (!enable) begin\n            enable_meta"))
    failures, _, _ = run_check(design, "supply", tmp_path)
    assert failures > 0


def test_catches_pointer_cleared_by_supply(tmp_path):
    design = mutant(tmp_path, ("        if (!rst_n)\n            pointer <= 5'd0;",
                               "        if (!rst_n || !supply_ok)\n            pointer <= 5'd0;"))
    failures, _, _ = run_check(design, "supply", tmp_path)
    assert failures > 0


# trim register and code-written flag

def test_catches_valid_without_written_code(tmp_path):
    design = mutant(tmp_path, ("written_read && next >= LAST", "next >= LAST"))
    failures, _, text = run_check(design, "written", tmp_path)
    assert failures > 0
    assert "valid after a dip without a write" in text


def test_catches_flag_followed_during_read(tmp_path):
    design = mutant(tmp_path, ("written_read && next >= LAST", "written && next >= LAST"))
    failures, _, _ = run_check(design, "written", tmp_path)
    assert failures > 0


def test_catches_flag_kept_through_dip(tmp_path):
    design = mutant(tmp_path, ("assign written_clear_n = rst_n & supply_ok;", "assign written_clear_n = rst_n;"))
    failures, _, _ = run_check(design, "written", tmp_path)
    assert failures > 0


def test_catches_flag_kept_through_reset(tmp_path):
    design = mutant(tmp_path, ("assign written_clear_n = rst_n & supply_ok;", "assign written_clear_n = supply_ok;"))
    failures, _, _ = run_check(design, "written", tmp_path)
    assert failures > 0


def test_catches_wrong_reset_code(tmp_path):
    design = mutant(tmp_path, ("            trim_code <= MID;", "            trim_code <= 6'd0;"))
    failures, _, text = run_check(design, "trim", tmp_path)
    assert failures > 0
    assert "trim register 000000 in reset" in text


def test_catches_code_followed_every_edge(tmp_path):
    design = mutant(tmp_path, ("        else if (enable_sync && !pwr)\n            code <= trim_code;",
                               "        else\n            code <= trim_code;"))
    failures, _, _ = run_check(design, "trim", tmp_path)
    assert failures > 0


def test_catches_code_kept_through_power_down(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n)\n            code",
                               "    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            code"))
    failures, _, text = run_check(design, "trim", tmp_path)
    assert failures > 0
    assert "in power-down" in text


def test_catches_trim_loaded_without_write(tmp_path):
    design = mutant(tmp_path, ("        else if (trim_write)\n            trim_code <= trim;",
                               "        else\n            trim_code <= trim;"))
    failures, _, _ = run_check(design, "trim", tmp_path)
    assert failures > 0


# reference read

def test_catches_reference_off_in_transfer_2(tmp_path):
    design = mutant(tmp_path, ("(!reference_read && next >= 7'd98)", "next >= 7'd98"))
    failures, _, _ = run_check(design, "reference", tmp_path)
    assert failures > 0


def test_catches_reference_steering_moving(tmp_path):
    design = mutant(tmp_path, ("else if (hold_read || reference_read ||", "else if (hold_read ||"))
    failures, _, _ = run_check(design, "reference", tmp_path)
    assert failures > 0


def test_catches_reference_taken_on_every_edge(tmp_path):
    design = mutant(tmp_path, ("                reference_read <= reference_sync;\n", ""),
                    ("            pwr            <= 1'b1;\n",
                     "            pwr            <= 1'b1;\n            reference_read <= reference_sync;\n"))
    failures, _, _ = run_check(design, "reference", tmp_path)
    assert failures > 0


def test_catches_reference_over_hold(tmp_path):
    design = mutant(tmp_path, ("off            <= hold_read ||", "off            <= (hold_read && !reference_read) ||"))
    failures, _, text = run_check(design, "reference", tmp_path)
    assert failures > 0
    assert "hold read" in text


# wrapper

def wrapper_caught(tmp_path, *edits):
    wrapper = wrapper_mutant(tmp_path, *edits)
    return logic.wrapper_failures(DESIGN, wrapper, tmp_path) > 0


def test_wrapper_catches_reversed_steering(tmp_path):
    assert wrapper_caught(tmp_path, (
        "    assign outputs = {pwr, az, integ, samp, xa, xb, chop, off, s, valid, code};",
        "    logic [17:0] reversed;\n"
        "    always_comb for (int k = 0; k < 18; k++) reversed[k] = s[17 - k];\n"
        "    assign outputs = {pwr, az, integ, samp, xa, xb, chop, off, reversed, valid, code};"))


def test_wrapper_catches_swapped_lines(tmp_path):
    assert wrapper_caught(tmp_path, ("{pwr, az, integ,", "{pwr, integ, az,"))


def test_wrapper_catches_reversed_code(tmp_path):
    assert wrapper_caught(tmp_path, ("s, valid, code};",
                                     "s, valid, code[0], code[1], code[2], code[3], code[4], code[5]};"))


def test_wrapper_catches_reversed_trim(tmp_path):
    assert wrapper_caught(tmp_path, ("(inputs[5:0])",
                                     "({inputs[0], inputs[1], inputs[2], inputs[3], inputs[4], inputs[5]})"))


def swapped_inputs(tmp_path, first, second):
    text = WRAPPER.read_text()
    pattern = r"(\.{}\s*\(inputs\[)(\d+)(\]\))"
    bits = {name: re.search(pattern.format(name), text)[2] for name in (first, second)}
    for name, other in ((first, second), (second, first)):
        text, count = re.subn(pattern.format(name), rf"\g<1>{bits[other]}\g<3>", text)
        assert count == 1, name
    path = tmp_path / WRAPPER.name
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second", [("clk", "rst_n"), ("enable", "hold"),
                                           ("hold", "supply_ok"), ("enable", "supply_ok"),
                                           ("hold", "ref_read"), ("ref_read", "trim_write"),
                                           ("supply_ok", "trim_write")])
def test_wrapper_catches_swapped_inputs(first, second, tmp_path):
    wrapper = swapped_inputs(tmp_path, first, second)
    assert wrapper.read_text() != WRAPPER.read_text()
    assert logic.wrapper_failures(DESIGN, wrapper, tmp_path) > 0


# ------------------------------------------------------------------------------
# Sequencer in the model
# ------------------------------------------------------------------------------

def run_model(design, test, workdir, constants=None):
    text = logic.model_run(logic.model_image(design, workdir), test, constants)
    return logic.read_count(text, "failures"), logic.read_count(text, "checks"), text


@pytest.mark.parametrize("test", logic.MODEL_TESTS)
def test_model_passes(test, tmp_path):
    failures, checks, text = run_model(DESIGN, test, tmp_path)
    assert checks > 100, text
    assert failures == 0, text


def test_model_pointer_sequence(tmp_path):
    _, _, text = run_model(DESIGN, "pointer", tmp_path)
    assert "pointer sequence 0 4 8 12 16 2 6 10 14 0" in text


def test_model_reads_cover_range(tmp_path):
    _, _, text = run_model(DESIGN, "readout", tmp_path)
    pattern = re.compile(r"read p +(\d+) at +(\S+) C: vout (\S+) V, reads +(\S+) C, error (\S+) C")
    reads = [pattern.fullmatch(line) for line in text.splitlines() if line.startswith("read p")]
    assert reads and all(reads), text
    temps = {float(read[2]) for read in reads}
    assert {-40.0, 27.0, 85.0} <= temps
    assert len({int(read[1]) for read in reads}) == UNITS // 2
    assert all(abs(float(read[5])) < 0.5 for read in reads)


def test_model_abort_covers_phases(tmp_path):
    _, _, text = run_model(DESIGN, "abort", tmp_path)
    pattern = re.compile(r"abort in (.+) at cycle (\d+): pointer (\d+) -> (\d+)")
    steps = [pattern.fullmatch(line) for line in text.splitlines() if line.startswith("abort in")]
    assert len(steps) == 9 and all(steps), text
    phases = {step[1] for step in steps}
    assert {"power-up", "auto-zero", "sample 1", "transfer 1", "sample 2", "transfer 2", "hold"} <= phases
    for step in steps:
        cycle, before, after = int(step[2]), int(step[3]), int(step[4])
        assert after == ((before + 4) % UNITS if cycle >= 112 else before), step[0]


def test_model_hold_reads_stay_near_zero(tmp_path):
    _, _, text = run_model(DESIGN, "hold", tmp_path)
    outputs = [float(vout) for vout in re.findall(r"^read p +\d+ with hold: vout (\S+) V$", text, re.MULTILINE)]
    assert len(outputs) == 2, text
    assert all(abs(vout) < 1e-3 for vout in outputs)


def test_model_catches_advance_cleared_by_enable(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            advance",
                               "    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n)\n            advance"))
    failures, _, text = run_model(design, "abort", tmp_path)
    assert failures == 1, text


def test_model_catches_valid_on_moving_output(tmp_path):
    design = mutant(tmp_path, ("next >= LAST;", "next >= 7'd97;"))
    failures, _, text = run_model(design, "readout", tmp_path)
    assert failures > 0
    assert "output moved" in text


def test_model_catches_hold_ignored(tmp_path):
    design = mutant(tmp_path, ("else if (hold_read || reference_read", "else if (reference_read"))
    failures, _, text = run_model(design, "hold", tmp_path)
    assert failures > 0
    assert "after a read with hold" in text


def test_model_reference_reads(tmp_path):
    _, _, text = run_model(DESIGN, "reference", tmp_path)
    pattern = re.compile(r"reference read p +\d+ at +(\S+) C on code +(\d+): vout (\S+) V, expected (\S+) V")
    reads = [pattern.fullmatch(line) for line in text.splitlines() if line.startswith("reference read")]
    assert len(reads) == 15 and all(reads), text
    vout = {(int(read[2]), float(read[1])): float(read[3]) for read in reads}

    # -2 (COFF/CF) Vref with the committed bandgap parameters, about 1.2 V at
    # mid-code and a step of VREF_STEP a code
    package = (logic.MODEL.parent / "tempsense_parameters.svh").read_text()
    step = float(re.search(r"VREF_STEP\s+=\s+(\S+);", package).group(1))
    assert abs(vout[(32, 27.0)] + 0.720) < 3e-3
    assert vout[(63, 27.0)] - vout[(0, 27.0)] == pytest.approx(-63 * 2 * 0.3 * step, rel=1e-3)
    assert vout[(52, 27.0)] < vout[(32, 27.0)] < vout[(11, 27.0)]


def test_model_catches_reference_off_in_transfer_2(tmp_path):
    design = mutant(tmp_path, ("(!reference_read && next >= 7'd98)", "next >= 7'd98"))
    failures, _, text = run_model(design, "reference", tmp_path)
    assert failures > 0
    assert "reference read" in text


def test_model_catches_bandgap_on_trim_bits(tmp_path, monkeypatch):
    model = mutant(tmp_path, (".temperature, .pwr, .code,", ".temperature, .pwr, .code (trim),"), source=logic.MODEL)
    shutil.copy(logic.MODEL.parent / "tempsense_parameters.svh", tmp_path)
    monkeypatch.setattr(logic, "MODEL", model)
    failures, _, text = run_model(DESIGN, "reference", tmp_path)
    assert failures > 0
    assert "reference read" in text


def test_model_catches_valid_without_written_code(tmp_path):
    design = mutant(tmp_path, ("written_read && next >= LAST", "next >= LAST"))
    failures, _, text = run_model(design, "supply", tmp_path)
    assert failures > 0
    assert "valid after a vdd_logic dip without a write" in text


def test_model_catches_supply_ignored(tmp_path):
    design = mutant(tmp_path, ("assign clear_n = rst_n & enable & supply_ok;",
                               "assign clear_n = rst_n & enable;"))
    failures, _, _ = run_model(design, "supply", tmp_path)
    assert failures > 0


def test_model_catches_restart_without_clear(tmp_path):
    design = mutant(tmp_path, ("    always_ff @(posedge clk or negedge clear_n)\n        if (!clear_n) begin\n            hold_read",
                               "    always_ff @(posedge clk)\n        if (!clear_n) begin\n            hold_read"))
    failures, _, _ = run_model(design, "restart", tmp_path)
    assert failures > 0


# Without the curvature term the read at -40 C is more than 0.5 C high.
def test_model_band_catches_missing_curvature(tmp_path):
    failures, _, text = run_model(DESIGN, "readout", tmp_path, [f"+v0={logic.readout.V0!r}", "+c2=0"])
    assert failures > 0
    cold = [float(found) for found in re.findall(r"read (\S+) C at -40\.000 C", text)]
    assert cold and min(cold) > -39.5


def test_model_fails_without_readout_constants(tmp_path):
    failures, _, text = run_model(DESIGN, "pulse", tmp_path, [])
    assert failures > 0
    assert "no readout constants" in text


# sweep testbench of the model bench, one read at 27 C on a given code

def sweep_read(tmp_path, *plusargs):
    image = tmp_path / "sweep.vvp"
    logic.compile_image([logic.MODEL, DESIGN, ROOT / "model" / "sweep_tb.sv"], image,
                        includes=[logic.MODEL.parent])
    text = logic.run_image(image, ["+first=27", "+last=27", *plusargs])
    reads = re.findall(r"^read 27\.000 (\S+)$", text, re.MULTILINE)
    return (float(reads[0]) if len(reads) == 1 else None), text


# Each code moves Voff = 4 (COFF/CF) Vref by 1.2 times the bandgap's step,
# about 1.44 mV, so the output falls as the code rises.
def test_sweep_takes_the_code(tmp_path):
    middle, text = sweep_read(tmp_path)
    assert middle is not None and "sweep done" in text, text
    assert sweep_read(tmp_path, "+code=32")[0] == middle
    higher, text = sweep_read(tmp_path, "+code=40")
    assert higher is not None, text
    assert higher - middle == pytest.approx(-8 * 1.2 * 1.2e-3, rel=0.25)


def test_sweep_refuses_a_code_out_of_range(tmp_path):
    vout, text = sweep_read(tmp_path, "+code=64")
    assert vout is None
    assert "sweep done" not in text


def test_bench_adds_model_failures(monkeypatch, capsys):
    monkeypatch.setattr(logic, "model_failures", lambda design, workdir: 7)
    assert logic.main([]) == 0
    assert "failures = 7" in capsys.readouterr().out.splitlines()


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_is_marked():
    head = (FAULTS / "advance_cleared_by_enable.patch").read_text().splitlines()[0]
    assert "deliberate test bug" in head.lower()


def test_fault_patch_fails_logic_bench(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(DESIGN, copy / DESIGN.name)
    patch = subprocess.run(["patch", "-p1", "-d", str(tmp_path),
                            "-i", str(FAULTS / "advance_cleared_by_enable.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result = run_bench("--design", str(copy / DESIGN.name))
    assert result.returncode == 0, result.stderr
    failures = logic.read_count(result.stdout, "failures")
    assert failures > 0


# ------------------------------------------------------------------------------
# Reset count
# ------------------------------------------------------------------------------

def test_reset_counts_known_unknowns(tmp_path):
    assert logic.reset_unknowns(CASES / "sequencer_unknown_stub.sv", tmp_path) == 4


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
# Testbench output
# ------------------------------------------------------------------------------

RUN = """FAIL at 1000 ns: cycle 3 p 0 hold 0
  got  pwr 1
  want pwr 0
FAIL at 2000 ns: pointer 4, expected 8
test = hold
checks = 690
failures = 2
"""


def test_read_failures_known_value():
    assert logic.read_failures(RUN, "hold") == 2


def test_read_failures_clean_run():
    assert logic.read_failures("test = wrapper\nchecks = 5\nfailures = 0\n", "wrapper") == 0


@pytest.mark.parametrize("text", [
    RUN.replace("failures = 2", "failures = 2x"),
    RUN.replace("failures = 2\n", ""),
    RUN.replace("checks = 690", "checks = 0"),
    RUN.replace("checks = 690\n", ""),
    RUN.replace("test = hold", "test = table"),
    RUN.replace("test = hold\n", ""),
    RUN.replace("failures = 2", "failures = 1"),
    RUN.replace("FAIL at 2000", "fail at 2000"),
    RUN + "failures = 2\n",
    "",
])
def test_read_failures_rejects_bad_output(text):
    with pytest.raises(logic.BenchError):
        logic.read_failures(text, "hold")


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


def test_bench_counts_wrapper_failures(tmp_path):
    wrapper = wrapper_mutant(tmp_path, ("{pwr, az, integ,", "{pwr, integ, az,"))
    result = run_bench("--wrapper", str(wrapper))
    assert result.returncode == 0, result.stderr
    assert logic.read_count(result.stdout, "failures") > 0


def test_bench_fails_on_broken_design():
    result = run_bench("--design", str(CASES / "sequencer_broken.sv"))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_bench_fails_on_missing_design(tmp_path):
    result = run_bench("--design", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


def test_bench_fails_on_missing_wrapper(tmp_path):
    result = run_bench("--wrapper", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "failures" not in result.stdout
