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
    exact = {t: ideal_output(t) for t in model.READ_TEMPS}
    transistors = dict(exact)
    transistors[85.0] += 1e-3
    values = model.agreement_figures(exact, transistors)
    g = readout.gain(exact[27.0], readout.V0)
    step = readout.kelvin_per_volt(exact[85.0], readout.V0, g, readout.C2) * 1e-3
    assert values["agreement_worst_c"] == pytest.approx(-step, rel=1e-3)
    assert values["agreement_max_c"] == pytest.approx(step, rel=1e-3)


def test_agreement_picks_the_larger_difference_in_both_orders():
    exact = {t: ideal_output(t) for t in model.READ_TEMPS}
    one = dict(exact)
    one[-40.0] += 0.5e-3
    one[85.0] += 1e-3
    two = dict(exact)
    two[-40.0] += 1e-3
    two[85.0] += 0.5e-3
    first = model.agreement_figures(exact, one)
    second = model.agreement_figures(exact, two)
    assert first["agreement_worst_c"] == pytest.approx(first["model_85_c"] - first["transistors_85_c"])
    assert second["agreement_worst_c"] == pytest.approx(second["model_m40_c"] - second["transistors_m40_c"])
    assert first["agreement_max_c"] > 0.1 and second["agreement_max_c"] > 0.1


def test_agreement_needs_every_read():
    exact = {t: ideal_output(t) for t in model.READ_TEMPS}
    with pytest.raises(readout.BadInput):
        model.agreement_figures(exact, {27.0: exact[27.0], 85.0: exact[85.0]})


def test_model_log_must_finish():
    with pytest.raises(readout.BadInput):
        model.parse_model("read -40.000 -0.28\n")
    with pytest.raises(readout.BadInput):
        model.parse_model("read -40.000 -0.28\nno valid at 27.000 C after 200 cycles\nsweep done\n")
    with pytest.raises(readout.BadInput):
        model.parse_model("read -40.000 x\nsweep done\n")
    assert model.parse_model("read -40.000 -0.28\nread 27.000 0.065\nsweep done\n") == {-40.0: -0.28, 27.0: 0.065}


def test_channel_read_refuses_a_low_valid(tmp_path):
    path = tmp_path / "channel_read.txt"
    path.write_text("27 0.065 0.1\n")
    with pytest.raises(readout.BadInput):
        model.channel_read(path, 1.2)
    path.write_text("27 0.065 1.2\n")
    assert model.channel_read(path, 1.2) == (27.0, 0.065)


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
    text = model.assemble(deck, tmp_path / "header.spice", netlist, [("set read_temp = 27", "set read_temp = 85")])
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert "R1 a b 1k" not in text
    assert ".subckt top a" in text
    assert "set read_temp = 85" in lines
    with pytest.raises(model.RunError):
        model.assemble(deck, tmp_path / "header.spice", netlist, [("set read_temp = 40", "x")])
