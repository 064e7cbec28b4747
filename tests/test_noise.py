# ------------------------------------------------------------------------------
# test_noise.py    noise sum of one read
# ------------------------------------------------------------------------------

import math

import pytest

import noise
import readout


def kelvin_per_volt(dvbe, temp=27.0):
    vout = 20 * dvbe - readout.VOFF
    return (temp + readout.KELVIN) / (vout + readout.V0) * (1 + 2 * readout.C2 * (temp - 27.0))


PAIRS = ((1, 2), (1, 3), (1, 4), (2, 3), (2, 4), (3, 4))


def pair_lines(state, own, common=0.0):
    """Pair totals of four nodes, each its own noise plus one noise common to nodes 1 and 3."""
    shares = {1: common, 2: 0.0, 3: common, 4: 0.0}
    lines = []
    for i, j in PAIRS:
        # the common part cancels between nodes that both carry it
        variance = own[i - 1] ** 2 + own[j - 1] ** 2 + (shares[i] - shares[j]) ** 2
        lines.append(f"{state} {i} {j} {math.sqrt(variance):.9g}")
    return lines


def bench_text(autozero=(10e-6,) * 4, sample=(10e-6,) * 4, transfer=1e-6, hold=1e-6, common=0.0, dvbe=0.075,
               vref=1e-9):
    lines = [f"dvbe {dvbe}"] + pair_lines("autozero", autozero, common) + [f"transfer {transfer}"]
    return "\n".join(lines + pair_lines("sample", sample, common) + [f"hold {hold}", f"vref {vref}"]) + "\n"


def test_known_sum():
    values = noise.figures(bench_text(autozero=(20e-6, 1e-12, 1e-12, 1e-12), sample=(3e-6, 4e-6, 1e-12, 1e-12), transfer=40e-6,
                                      hold=30e-6), 27.0)
    variance = 2 * (5 * 5e-6) ** 2 + (20e-6) ** 2 + 2 * (40e-6) ** 2 + (30e-6) ** 2
    assert values["rms_out_uv"] == pytest.approx(1e6 * math.sqrt(variance), rel=1e-6)
    assert values["rms_c"] == pytest.approx(math.sqrt(variance) * kelvin_per_volt(0.075), rel=1e-6)
    assert values["autozero_rms_uv"] == pytest.approx(20.0, rel=1e-6)
    assert values["sample_rms_uv"] == pytest.approx(5.0, rel=1e-6)


def test_independent_sides_add():
    values = noise.figures(bench_text(sample=(1e-6, 2e-6, 3e-6, 4e-6)), 27.0)
    assert values["sample_rms_uv"] == pytest.approx(math.sqrt(1 + 4 + 9 + 16), rel=1e-6)
    assert values["sample_one_side_uv"] == pytest.approx(math.sqrt(5), rel=1e-6)


def test_common_noise_cancels():
    quiet = noise.figures(bench_text(), 27.0)
    loud = noise.figures(bench_text(common=70e-6), 27.0)
    assert loud["sample_rms_uv"] == pytest.approx(quiet["sample_rms_uv"], rel=1e-6)
    assert loud["autozero_rms_uv"] == pytest.approx(quiet["autozero_rms_uv"], rel=1e-6)
    # on one side the common noise stays
    assert loud["sample_one_side_uv"] == pytest.approx(1e6 * math.sqrt(2e-10 + 70e-6 ** 2), rel=1e-6)


def test_sampling_noise_dominates_by_gain():
    small = noise.figures(bench_text(autozero=(1e-6,) * 4, sample=(1e-6,) * 4), 27.0)["rms_out_uv"]
    large = noise.figures(bench_text(autozero=(1e-6,) * 4, sample=(2e-6,) * 4), 27.0)["rms_out_uv"]
    # sample 2 * 25 * 4 v^2, auto-zero 4 v^2, transfer 2, hold 1 (in 1e-12 V^2)
    assert large / small == pytest.approx(math.sqrt((2 * 25 * 16 + 4 + 3) / (2 * 25 * 4 + 4 + 3)), rel=1e-6)


def test_noise_terms_are_not_swapped():
    autozero = noise.figures(bench_text(autozero=(50e-6, 1e-12, 1e-12, 1e-12), sample=(1e-6, 1e-12, 1e-12, 1e-12)), 27.0)
    hold = noise.figures(bench_text(autozero=(1e-6, 1e-12, 1e-12, 1e-12), sample=(1e-6, 1e-12, 1e-12, 1e-12), hold=50e-6), 27.0)
    assert autozero["rms_out_uv"] > hold["rms_out_uv"]
    assert autozero["autozero_rms_uv"] == pytest.approx(50.0, rel=1e-6)
    assert hold["hold_rms_uv"] == pytest.approx(50.0)
    transfer = noise.figures(bench_text(autozero=(1e-6, 1e-12, 1e-12, 1e-12), sample=(1e-6, 1e-12, 1e-12, 1e-12), transfer=50e-6), 27.0)
    assert transfer["transfer_rms_uv"] == pytest.approx(50.0)
    assert transfer["autozero_rms_uv"] == pytest.approx(1.0, rel=1e-6)


def garbled():
    good = bench_text().splitlines()
    return ["",
            "\n".join(good[:-2] + good[-1:]),                            # hold missing
            "\n".join(good[:-1]),                                        # vref missing
            "\n".join(good).replace("vref 1e-09", "vref 0"),
            "\n".join(good[:3] + good[4:]),                              # one auto-zero pair missing
            "\n".join(good + [good[2]]),                                 # a pair twice
            "\n".join(good).replace("transfer 1e-06", "transfer x"),     # not a number
            "\n".join(good).replace("transfer 1e-06", "transfer -1e-06"),
            "\n".join(good).replace("dvbe 0.075", "dvbe 0.9"),           # not a 17:1 pair
            "\n".join(good).replace("sample 1 2", "sample 1 5"),         # no such node
            "\n".join(good + ["stray 1"]),
            # pair totals that give no positive variance
            "\n".join(line if not line.startswith("sample 1 4") else "sample 1 4 1" for line in good)]


@pytest.mark.parametrize("text", garbled())
def test_refuses_garbled(text):
    with pytest.raises(readout.BadInput):
        noise.figures(text, 27.0)


def test_vref_noise_in_both_reads():
    quiet = noise.figures(bench_text(vref=1e-9), 27.0)
    loud = noise.figures(bench_text(vref=100e-6), 27.0)
    channel = quiet["rms_out_uv"]
    assert loud["rms_out_uv"] == pytest.approx(math.sqrt(channel ** 2 + (1.2 * 100) ** 2), rel=1e-6)
    assert loud["reference_rms_uv"] == pytest.approx(math.sqrt(channel ** 2 + (0.6 * 100) ** 2), rel=1e-6)
    assert loud["reference_vref_rms_uv"] == pytest.approx(loud["reference_rms_uv"] / 0.6, rel=1e-9)
    assert loud["vref_c"] == pytest.approx(1.2 * 100e-6 * kelvin_per_volt(0.075), rel=1e-6)
    assert loud["vref_rms_uv"] == pytest.approx(100.0)
