#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transfer.py    trimmed channel reads against the model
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

TEMPERATURES = (-40.0, 27.0, 85.0)
READ = runs.ROOT / "benches" / "transfer_read.sp"
CODE_LINE = ".param trim_code = 32"
TEMP_LINE = "set read_temp = 27"


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def read_reads(path, vdd_logic):
    """Temperature and output of each read, from lines 'temp vout valid_low'."""
    lines = readout.read_rows(path)
    reads = {}
    for number, words in enumerate(lines, 1):
        try:
            temp, vout, valid_low = map(float, words)
        except ValueError:
            raise BadInput(f"{path}:{number}: '{' '.join(words)}' is not three numbers") from None
        if valid_low < vdd_logic / 2:
            raise BadInput(f"{path}:{number}: valid was low while the output was read at {temp:g} C")
        if temp in reads:
            raise BadInput(f"{path}:{number}: a second read at {temp:g} C")
        reads[temp] = vout
    if sorted(reads) != sorted(TEMPERATURES):
        raise BadInput(f"{path}: reads at {sorted(reads)} C, not at {list(TEMPERATURES)} C")
    return reads


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(reads, v0=readout.V0, c2=readout.C2):
    temps = sorted(reads)
    vouts = [reads[temp] for temp in temps]
    errors = readout.errors(temps, vouts, v0, c2)
    values = {"error_max_c": max(map(abs, errors)), "slope_mv_per_k": 1e3 * readout.slope(temps, vouts)}
    for temp, vout, error in zip(temps, vouts, errors):
        values[f"vout_{label(temp)}_mv"] = 1e3 * vout
        values[f"error_{label(temp)}_c"] = error
        values[f"read_{label(temp)}_c"] = temp + error
    return values


def agreement_figures(model, transistors):
    """Temperatures read by model and transistors, each after its own gain
    trim at 27 C, and the output difference through the transistors' gain."""
    if sorted(transistors) != sorted(TEMPERATURES):
        raise BadInput(f"transistor reads at {sorted(transistors)} C, not at {list(TEMPERATURES)} C")
    missing = [temp for temp in TEMPERATURES if temp not in model]
    if missing:
        raise BadInput(f"no model read at {missing} C")
    temps = list(TEMPERATURES)
    model_errors = readout.errors(temps, [model[temp] for temp in temps], readout.V0, readout.C2)
    transistor_errors = readout.errors(temps, [transistors[temp] for temp in temps], readout.V0, readout.C2)
    g = readout.gain(transistors[readout.TRIM_C], readout.V0)
    values, differences, outputs = {}, [], []
    for temp, model_error, transistor_error in zip(temps, model_errors, transistor_errors):
        values[f"model_{label(temp)}_c"] = temp + model_error
        values[f"vout_model_{label(temp)}_mv"] = 1e3 * model[temp]
        differences.append(model_error - transistor_error)
        outputs.append(readout.read_temperature(model[temp], readout.V0, g, readout.C2)
                       - readout.read_temperature(transistors[temp], readout.V0, g, readout.C2))
    worst = readout.worst(differences)
    values["agreement_max_c"] = abs(worst)
    values["agreement_worst_c"] = worst
    values["untrimmed_difference_c"] = readout.worst(outputs)
    return values


def drift_figures(bandgap, slope):
    """Vref's change from 27 C at the trim code, less the design's own bow
    that V0 and C2 absorb, in mV and in C through the offset gain."""
    drifts = [fit.vref(bandgap, temp, bandgap["code"]) - fit.vref(bandgap, readout.TRIM_C, bandgap["code"])
              - readout.vref_bow(temp) for temp in (-40.0, 85.0)]
    worst = readout.worst(drifts)
    return {"vref_drift_mv": 1e3 * worst, "vref_drift_c": readout.OFFSET_GAIN * worst / slope}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder, header, netlist, vdd, vdd_logic, corner = runs.context()

    # the production trim's stand-in: the code from the bandgap alone at 27 C
    code = runs.trim(folder, header, netlist)

    started = []
    try:
        for temp in TEMPERATURES:
            text = runs.assemble(READ, header, netlist, [(TEMP_LINE, f"set read_temp = {temp:g}"),
                                                         (CODE_LINE, f".param trim_code = {code}")], stdcells=True)
            read_folder = folder / f"read_{label(temp)}"
            started.append((f"read at {temp:g} C", read_folder, runs.start(read_folder, text)))
        blocks = runs.start_blocks(folder, header, netlist)
        started += blocks
        npn, units, caps, trip, bandgap = runs.fitted(folder, blocks, corner)
        model = runs.model_reads(folder, vdd, vdd_logic, *TEMPERATURES[::2], 1.0, code)
        for name, read_folder, process in started[:len(TEMPERATURES)]:
            runs.finish(name, read_folder, process)
    finally:
        runs.stop(started)

    lines = [readout.read_text(folder / f"read_{label(temp)}" / "transfer_read.txt") for temp in TEMPERATURES]
    (folder / "transfer_reads.txt").write_text("".join(lines))
    transistors = read_reads(folder / "transfer_reads.txt", vdd_logic)

    values = {"trim_code": code}
    values.update(figures(transistors))
    values.update(agreement_figures(model, transistors))
    values.update(drift_figures(bandgap, values["slope_mv_per_k"] * 1e-3))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadInput, RunError) as error:
        readout.fail(str(error))
