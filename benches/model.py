#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    model fit and sweep in 1 C steps
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import readout  # noqa: E402
import runs  # noqa: E402
from readout import BadInput  # noqa: E402
from runs import RunError  # noqa: E402

SWEEP = (-40.0, 85.0, 1.0)


def sweep_figures(reads):
    temps = sorted(reads)
    errors = readout.errors(temps, [reads[temp] for temp in temps], readout.V0, readout.C2)
    worst = readout.worst(errors)
    return {"sweep_error_max_c": abs(worst), "sweep_error_worst_c": worst,
            "sweep_error_worst_at_c": temps[errors.index(worst)], "sweep_points": len(temps)}


def paired_figures(reads, references):
    """Error of temperature reads each paired with a reference read at its
    own temperature, read through the paired constants."""
    temps = sorted(reads)
    missing = [temp for temp in temps if temp not in references]
    if missing:
        raise BadInput(f"no reference read at {missing} C")
    outputs = [readout.paired_output(reads[temp], references[temp]) for temp in temps]
    errors = readout.errors(temps, outputs, readout.PAIRED_V0, readout.PAIRED_C2)
    worst = readout.worst(errors)
    return {"paired_error_max_c": abs(worst), "paired_error_worst_c": worst,
            "paired_error_worst_at_c": temps[errors.index(worst)],
            "reference_27_mv": 1e3 * references[readout.TRIM_C]}


def block_figures(npn, units, caps, trip, bandgap):
    return {
        "dvbe_27_mv": 1e3 * fit.dvbe(npn, 0, fit.TNOM),
        "dvbe_fit_residual_uv": 1e6 * npn["dvbe_residual"],
        "unit_current_ua": 1e6 * sum(units["unit_current"]) / len(units["unit_current"]),
        "unit_spread_pct": 100 * (max(units["unit_current"]) - min(units["unit_current"]))
                           / min(units["unit_current"]),
        "cin_over_cf_p": caps["cin_p"] / caps["cf_p"],
        "coff_over_cf_p": caps["coff_p"] / caps["cf_p"],
        "detector_trip_v": trip,
        "trim_code": bandgap["code"],
        "vref_fit_residual_uv": 1e6 * bandgap["residual"],
    }


def main():
    folder, header, netlist, vdd, vdd_logic, corner = runs.context()

    code = runs.trim(folder, header, netlist)
    blocks = runs.start_blocks(folder, header, netlist)
    try:
        parameters = runs.fitted(folder, blocks, corner)
    finally:
        runs.stop(blocks)
    model = runs.model_reads(folder, vdd, vdd_logic, *SWEEP, code)
    references = runs.model_reads(folder, vdd, vdd_logic, *SWEEP, code, reference=True)

    values = block_figures(*parameters)
    values.update(sweep_figures(model))
    values.update(paired_figures(model, references))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadInput, RunError) as error:
        readout.fail(str(error))
