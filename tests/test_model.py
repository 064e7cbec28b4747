# ------------------------------------------------------------------------------
# test_model.py    model fit and model bench figures
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import model  # noqa: E402
import readout  # noqa: E402
import runs  # noqa: E402
import transfer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


# ------------------------------------------------------------------------------
# Fit helpers
# ------------------------------------------------------------------------------

def test_polynomial_fit_recovers_a_cubic():
    xs = [float(x) for x in range(-67, 59)]
    ys = [1.0 - 2e-3 * x + 3e-6 * x * x - 4e-9 * x ** 3 for x in xs]
    coefficients = fit.polynomial_fit(xs, ys)
    assert coefficients == pytest.approx([1.0, -2e-3, 3e-6, -4e-9], rel=1e-6)


def test_polynomial_fit_needs_enough_points():
    with pytest.raises(fit.BadInput):
        fit.polynomial_fit([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])


def sweep(n, re, low, high):
    temps = [float(t) for t in range(-40, 86)]
    dvbe = [n * fit.thermal_voltage(t) * math.log(high / low) + re * (high - low) for t in temps]
    return {"temps": temps, "dvbe": [dvbe, dvbe], "vbe_low": [0.65 - 2e-3 * (t - 27) for t in temps],
            "low": low, "high": high}


def test_npn_fit_separates_ideality_and_resistance():
    result = fit.fit_npn(sweep(1.02, 7.0, 2e-6, 34e-6), sweep(1.02, 7.0, 2.5e-6, 42.5e-6))
    for side in (0, 1):
        assert result["ideality"][side][0] == pytest.approx(1.02, rel=1e-6)
        assert result["resistance"][side][0] == pytest.approx(7.0, rel=1e-4)
    assert result["dvbe_residual"] < 1e-9
    step = 1.02 * fit.thermal_voltage(27.0) * math.log(17) + 7.0 * 32e-6
    assert fit.dvbe(result, 0, 27.0) == pytest.approx(step, rel=1e-7)


def test_npn_fit_refuses_another_ratio():
    with pytest.raises(fit.BadInput):
        fit.fit_npn(sweep(1.02, 7.0, 2e-6, 34e-6), sweep(1.02, 7.0, 2.5e-6, 40e-6))


def test_npn_sweep_refuses_a_garbled_current(tmp_path):
    deck = tmp_path / "npn.sp"
    deck.write_text("title\n.param ilow  = {2u}\n.param ihigh = 34u\n")
    with pytest.raises(fit.BadInput):
        fit.npn_sweep(tmp_path / "npn_sweep.txt", deck)


def test_npn_sweep_reads_the_deck_currents(tmp_path):
    deck = tmp_path / "npn.sp"
    deck.write_text("title\n.param ilow  = 2u\n.param ihigh = 34u\n")
    data = tmp_path / "npn_sweep.txt"
    data.write_text("".join(f"{t} 0.07 {t} 0.07 {t} 0.65 {t} 0.72\n" for t in range(-40, 86)))
    result = fit.npn_sweep(data, deck)
    assert (result["low"], result["high"]) == (2e-6, 34e-6)
    assert len(result["temps"]) == 126


# ------------------------------------------------------------------------------
# Array fit
# ------------------------------------------------------------------------------

def array_lines(currents, slope=-5e-5, tempco=1e-3):
    lines = []
    for temp in (-40, 27, 85):
        scale = 1 + tempco * (temp - 27)
        for k, current in enumerate(currents):
            low = current * scale
            rest = (sum(currents) - current) * scale * (1 + slope * 0.075)
            lines.append(f"{temp} {k} {low:.9e} {-rest:.9e} 0.647 0.722")
    return "\n".join(lines) + "\n"


def test_array_fit_known_answer(tmp_path):
    currents = [2e-6 * (1 + 1e-3 * k) for k in range(18)]
    path = tmp_path / "array_units.txt"
    path.write_text(array_lines(currents))
    result = fit.fit_array(path)
    assert result["unit_current"] == pytest.approx(currents, rel=1e-7)
    assert result["output_slope"] == pytest.approx(-5e-5, rel=1e-3)
    assert result["tempco"][0] == pytest.approx(1e-3, rel=1e-6)
    assert result["node_reference"] == pytest.approx(0.647)


def test_array_fit_refuses_a_missing_unit(tmp_path):
    path = tmp_path / "array_units.txt"
    path.write_text("".join(line + "\n" for line in array_lines([2e-6] * 18).splitlines()[:-1]))
    with pytest.raises(fit.BadInput):
        fit.fit_array(path)


def test_array_fit_refuses_garbled_lines():
    with pytest.raises(fit.BadInput):
        fit.fit_array(CASES / "array_units_garbled.txt")


def test_array_fit_refuses_a_missing_file(tmp_path):
    with pytest.raises(fit.BadInput):
        fit.fit_array(tmp_path / "absent.txt")


def test_caps_need_every_capacitor(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cin_p_pf = 20\ncin_n_pf = 20\ncf_p_pf = 4\ncf_n_pf = 4\ncoff_p_pf = 1.2\n")
    with pytest.raises(fit.BadInput):
        fit.fit_caps(log)
    log.write_text(log.read_text() + "coff_n_pf = 1.2\n")
    assert fit.fit_caps(log)["coff_n"] == pytest.approx(1.2e-12)


# ------------------------------------------------------------------------------
# Model bench figures
# ------------------------------------------------------------------------------

def ideal_output(temp):
    """Output whose design readout gives temp exactly."""
    linear = readout.linear_temperature(temp)
    return 5.245e-3 * (linear + readout.KELVIN) - readout.V0


def test_sweep_of_an_exact_model_reads_true():
    reads = {float(t): ideal_output(t) for t in range(-40, 86)}
    values = model.sweep_figures(reads)
    assert values["sweep_error_max_c"] < 1e-9
    assert values["sweep_points"] == 126


def test_sweep_finds_the_worst_with_its_sign():
    reads = {float(t): ideal_output(t) for t in range(-40, 86)}
    reads[-40.0] += 1e-3
    reads[85.0] -= 2e-3
    values = model.sweep_figures(reads)
    assert values["sweep_error_worst_at_c"] == 85.0
    assert values["sweep_error_worst_c"] < 0
    reads[-40.0] += 3e-3
    assert model.sweep_figures(reads)["sweep_error_worst_at_c"] == -40.0


def test_agreement_of_a_shifted_read():
    exact = {t: ideal_output(t) for t in transfer.TEMPERATURES}
    transistors = dict(exact)
    transistors[85.0] += 1e-3
    values = transfer.agreement_figures(exact, transistors)
    g = readout.gain(exact[27.0], readout.V0)
    step = readout.kelvin_per_volt(exact[85.0], readout.V0, g, readout.C2) * 1e-3
    assert values["agreement_worst_c"] == pytest.approx(-step, rel=1e-3)
    assert values["agreement_max_c"] == pytest.approx(step, rel=1e-3)


def test_agreement_picks_the_larger_difference_in_both_orders():
    exact = {t: ideal_output(t) for t in transfer.TEMPERATURES}
    one = dict(exact)
    one[-40.0] += 0.5e-3
    one[85.0] += 1e-3
    two = dict(exact)
    two[-40.0] += 1e-3
    two[85.0] += 0.5e-3
    first = transfer.agreement_figures(exact, one)
    second = transfer.agreement_figures(exact, two)
    read_one, read_two = transfer.figures(one), transfer.figures(two)
    assert first["agreement_worst_c"] == pytest.approx(first["model_85_c"] - read_one["read_85_c"])
    assert second["agreement_worst_c"] == pytest.approx(second["model_m40_c"] - read_two["read_m40_c"])
    assert first["agreement_max_c"] > 0.1 and second["agreement_max_c"] > 0.1


def test_agreement_needs_every_read():
    exact = {t: ideal_output(t) for t in transfer.TEMPERATURES}
    with pytest.raises(readout.BadInput):
        transfer.agreement_figures(exact, {27.0: exact[27.0], 85.0: exact[85.0]})


def test_model_log_must_finish():
    with pytest.raises(readout.BadInput):
        runs.parse_model("read -40.000 -0.28\n")
    with pytest.raises(readout.BadInput):
        runs.parse_model("read -40.000 -0.28\nno valid at 27.000 C after 200 cycles\nsweep done\n")
    with pytest.raises(readout.BadInput):
        runs.parse_model("read -40.000 x\nsweep done\n")
    assert runs.parse_model("read -40.000 -0.28\nread 27.000 0.065\nsweep done\n") == {-40.0: -0.28, 27.0: 0.065}


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def test_assembly_drops_the_netlist_cells(tmp_path):
    (tmp_path / "leaf.sp").write_text(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    (tmp_path / "top.sp").write_text(".include leaf.sp\n.subckt top a\nXleaf a 0 leaf\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include top.sp\nset read_temp = 27\nXtop n top\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nR1 a b 2k\n.ends leaf\n")
    text = runs.assemble(deck, tmp_path / "header.spice", netlist, [("set read_temp = 27", "set read_temp = 85")])
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert "R1 a b 1k" not in text
    assert ".subckt top a" in text
    assert "set read_temp = 85" in lines
    with pytest.raises(runs.RunError):
        runs.assemble(deck, tmp_path / "header.spice", netlist, [("set read_temp = 40", "x")])


# ------------------------------------------------------------------------------
# Bandgap
# ------------------------------------------------------------------------------

BANDGAP_TEMPS = range(-40, 86, 5)


def bandgap_vref(temp, code):
    offset = temp - 27.0
    return 1.19 + 1.2e-3 * (1 + 2e-4 * offset) * (code - 32) + offset * (1e-5 + offset * (-2e-7 + offset * 1e-9))


def write_bandgap(folder, code=40, vref=bandgap_vref, codes=(0, 16, 32, 48, 63), log=None):
    folder.mkdir(exist_ok=True)
    lines = [f"{t} {c} {vref(t, c):.12f}" for t in BANDGAP_TEMPS for c in sorted(set(codes) | {code})]
    (folder / "bandgap_table.txt").write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text(log if log is not None else f"trim_code = {code}\n")
    return folder


def test_bandgap_fit_recovers_the_table(tmp_path):
    bandgap = fit.fit_bandgap(write_bandgap(tmp_path / "bandgap"))
    assert bandgap["code"] == 40
    assert bandgap["step"] == pytest.approx(1.2e-3, rel=1e-6)
    assert bandgap["step_tempco"] == pytest.approx(2e-4, rel=1e-4)
    assert bandgap["tempco"] == pytest.approx([1e-5, -2e-7, 1e-9], rel=1e-4)
    for temp in (-40.0, 27.0, 85.0):
        assert fit.vref(bandgap, temp, 40) == pytest.approx(bandgap_vref(temp, 40), abs=1e-9)


def test_bandgap_fit_is_exact_at_the_trim_code(tmp_path):
    # a bow in the code is carried at the trim code, not averaged away
    def bowed(temp, code):
        return bandgap_vref(temp, code) + 1e-6 * (code - 32) ** 2

    bandgap = fit.fit_bandgap(write_bandgap(tmp_path / "bandgap", code=10, vref=bowed))
    assert fit.vref(bandgap, 27.0, 10) == pytest.approx(bowed(27.0, 10), abs=1e-9)
    assert fit.vref(bandgap, 85.0, 10) == pytest.approx(bowed(85.0, 10), abs=2e-6)


@pytest.mark.parametrize("log", ["", "trim_code = 40\ntrim_code = 41\n", "trim_code = x\n"])
def test_bandgap_fit_needs_one_trim_code(tmp_path, log):
    with pytest.raises(readout.BadInput):
        fit.fit_bandgap(write_bandgap(tmp_path / "bandgap", log=log))


def test_bandgap_fit_refuses_a_falling_step(tmp_path):
    with pytest.raises(readout.BadInput):
        fit.fit_bandgap(write_bandgap(tmp_path / "bandgap", vref=lambda t, c: 1.25 - 1e-3 * c))


def test_bandgap_table_refuses_garbled_or_missing_lines(tmp_path):
    folder = write_bandgap(tmp_path / "bandgap")
    table = folder / "bandgap_table.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(readout.BadInput):
        fit.fit_bandgap(folder)
    table.write_text("\n".join(lines + ["27 32 1.2 extra"]) + "\n")
    with pytest.raises(readout.BadInput):
        fit.fit_bandgap(folder)
    table.write_text("\n".join(lines + [lines[0]]) + "\n")
    with pytest.raises(readout.BadInput):
        fit.fit_bandgap(folder)


def test_drift_left_after_trim_against_the_design_bow(tmp_path, monkeypatch):
    bandgap = fit.fit_bandgap(write_bandgap(tmp_path / "bandgap"))
    monkeypatch.setattr(readout, "VREF_BOW", (1e-5 + 2e-4 * 1.2e-3 * 8, -2e-7, 1e-9))
    assert transfer.drift_figures(bandgap, 5e-3)["vref_drift_mv"] == pytest.approx(0.0, abs=1e-6)

    # 0.5 mV more at 85 C than the design's bow, 0.2 mV less at -40 C
    cold, hot = readout.vref_bow(-40.0), readout.vref_bow(85.0)
    monkeypatch.setattr(readout, "VREF_BOW", (0.0, 0.0, 0.0))
    shifted = fit.vref(bandgap, 85.0, 40) - fit.vref(bandgap, 27.0, 40)
    values = transfer.drift_figures(bandgap, 5e-3)
    assert values["vref_drift_mv"] == pytest.approx(1e3 * readout.worst([cold, hot]), rel=1e-6)
    assert abs(values["vref_drift_mv"]) == pytest.approx(1e3 * max(abs(cold), abs(shifted)), rel=1e-6)
    assert values["vref_drift_c"] == pytest.approx(1.2 * values["vref_drift_mv"] * 1e-3 / 5e-3, rel=1e-9)


# ------------------------------------------------------------------------------
# Paired reads
# ------------------------------------------------------------------------------

def paired_reads(vref_of):
    """Temperature and reference reads of one part whose vref follows vref_of."""
    reads, references = {}, {}
    for temp in range(-40, 86):
        linear = readout.linear_temperature(temp, readout.PAIRED_C2)
        steps = 5.245e-3 * (linear + readout.KELVIN) - readout.PAIRED_V0 + readout.VOFF
        reads[float(temp)] = steps - readout.OFFSET_GAIN * vref_of(temp)
        references[float(temp)] = -2 * readout.COFF_UNITS / readout.CF_UNITS * vref_of(temp)
    return reads, references


def test_paired_reads_remove_a_drifting_vref():
    reads, references = paired_reads(lambda temp: 1.2 + 20e-6 * (temp - 27))
    values = model.paired_figures(reads, references)
    assert values["paired_error_max_c"] < 1e-6
    assert values["reference_27_mv"] == pytest.approx(-720.0, abs=1e-6)
    # the same drift read without the reference reads is about 0.3 C off
    assert model.sweep_figures(reads)["sweep_error_max_c"] > 0.2


def test_paired_reads_find_the_worst_with_its_sign():
    reads, references = paired_reads(lambda temp: 1.2)
    references[85.0] += 1e-3
    values = model.paired_figures(reads, references)
    assert values["paired_error_worst_at_c"] == 85.0
    assert values["paired_error_worst_c"] < 0
    references[-40.0] -= 3e-3
    assert model.paired_figures(reads, references)["paired_error_worst_at_c"] == -40.0


def test_paired_reads_need_every_reference():
    reads, references = paired_reads(lambda temp: 1.2)
    del references[0.0]
    with pytest.raises(readout.BadInput):
        model.paired_figures(reads, references)
