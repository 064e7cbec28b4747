#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    model fit, sweep and comparison with the transistors
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import readout  # noqa: E402
from readout import BadInput  # noqa: E402

BLOCKS = {
    "npn":        ROOT / "benches" / "npn.sp",
    "npn_scaled": ROOT / "model" / "npn_scaled.sp",
    "caps":       ROOT / "benches" / "caps.sp",
    "detector":   ROOT / "benches" / "supply_detector.sp",
    "array":      ROOT / "model" / "array_units.sp",
}
CHANNEL   = ROOT / "model" / "channel_read.sp"
MODEL     = [ROOT / "model" / "tempsense_model.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "sweep_tb.sv"]
STDCELLS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI      = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
READ_TEMPS = (-40.0, 27.0, 85.0)
SWEEP      = (-40.0, 85.0, 1.0)


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def expand(path, cells, seen=()):
    """Deck text with its includes inlined, less the files of cells that the
    sign-off netlist already holds."""
    path = Path(path)
    if path in seen:
        raise RunError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.IGNORECASE)
        if not match:
            out.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = Path(match.group(1))
        if target.is_absolute():
            out.append(line)
            continue
        target = (path.parent / target).resolve()
        try:
            defined = subcircuits(target.read_text())
        except OSError as error:
            raise RunError(f"{target}: {error.strerror}") from None
        if defined and defined <= cells:
            out.append(f"* {target.name}: from the sign-off netlist")
        else:
            out += expand(target, cells, seen + (path,))
    return out


def assemble(deck, header, netlist, settings=(), stdcells=False):
    """A deck on the corner's header and netlist; settings replace whole
    control lines ('set read_temp = 27')."""
    cells = subcircuits(Path(netlist).read_text())
    lines = expand(deck, cells)
    title, body = lines[0], lines[1:]
    for old, new in settings:
        hits = [index for index, line in enumerate(body) if line.strip() == old]
        if len(hits) != 1:
            raise RunError(f"{deck}: line '{old}' found {len(hits)} times")
        body[hits[0]] = new
    head = [title, f".include {header}", f".include {netlist}"]
    if stdcells:
        head.append(f".include {STDCELLS}")
    return "\n".join(head + body) + "\n"


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)


def finish(name, folder, process):
    code = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*error\b", line, re.IGNORECASE) or "timestep too small" in line]
    if code != 0 or errors:
        raise RunError(f"{name}: ngspice exit {code} in {folder}" + "".join(f"\n  {line}" for line in errors[:5]))


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_reads(folder, vdd, vdd_logic, first, last, step):
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(image)] + [str(path) for path in MODEL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"model compilation failed:\n{result.stdout}{result.stderr}")
    command = ["vvp", "-n", str(image), f"+vdd={vdd}", f"+vdd_logic={vdd_logic}",
               f"+first={first}", f"+last={last}", f"+step={step}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"model run failed:\n{result.stdout}{result.stderr}")
    return parse_model(result.stdout)


def parse_model(text):
    """Temperature and output of each 'read T vout' line; any other report fails."""
    if "sweep done" not in text:
        raise BadInput("the model sweep did not finish")
    reads = {}
    for line in text.splitlines():
        if line.startswith("read "):
            words = line.split()
            try:
                temp, vout = float(words[1]), float(words[2])
            except (ValueError, IndexError):
                raise BadInput(f"model: garbled read '{line}'") from None
            if len(words) != 3 or temp in reads:
                raise BadInput(f"model: garbled or repeated read '{line}'")
            reads[temp] = vout
        elif line.startswith("no valid"):
            raise BadInput(f"model: {line}")
    if not reads:
        raise BadInput("model: no read")
    return reads


def channel_read(path, vdd_logic):
    rows = readout.read_rows(path)
    if len(rows) != 1 or len(rows[0]) != 3:
        raise BadInput(f"{path}: expected one line 'T vout valid_low'")
    try:
        temp, vout, valid_low = map(float, rows[0])
    except ValueError:
        raise BadInput(f"{path}: not three numbers") from None
    if valid_low < vdd_logic / 2:
        raise BadInput(f"{path}: valid was low while the output was read at {temp:g} C")
    return temp, vout


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sweep_figures(reads):
    temps = sorted(reads)
    errors = readout.errors(temps, [reads[temp] for temp in temps], readout.V0, readout.C2)
    worst = readout.worst(errors)
    return {"sweep_error_max_c": abs(worst), "sweep_error_worst_c": worst,
            "sweep_error_worst_at_c": temps[errors.index(worst)], "sweep_points": len(temps)}


def agreement_figures(model, transistors):
    """Temperatures read by model and transistors, each after its own gain
    trim at 27 C, and the output difference through the transistors' gain."""
    if sorted(transistors) != sorted(READ_TEMPS):
        raise BadInput(f"transistor reads at {sorted(transistors)} C, not at {list(READ_TEMPS)} C")
    missing = [temp for temp in READ_TEMPS if temp not in model]
    if missing:
        raise BadInput(f"no model read at {missing} C")
    temps = list(READ_TEMPS)
    model_errors = readout.errors(temps, [model[temp] for temp in temps], readout.V0, readout.C2)
    transistor_errors = readout.errors(temps, [transistors[temp] for temp in temps], readout.V0, readout.C2)
    g = readout.gain(transistors[readout.TRIM_C], readout.V0)
    values, differences, outputs = {}, [], []
    for temp, model_error, transistor_error in zip(temps, model_errors, transistor_errors):
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        values[f"model_{label}_c"] = temp + model_error
        values[f"transistors_{label}_c"] = temp + transistor_error
        values[f"vout_model_{label}_mv"] = 1e3 * model[temp]
        values[f"vout_transistors_{label}_mv"] = 1e3 * transistors[temp]
        differences.append(model_error - transistor_error)
        outputs.append(readout.read_temperature(model[temp], readout.V0, g, readout.C2)
                       - readout.read_temperature(transistors[temp], readout.V0, g, readout.C2))
    worst = readout.worst(differences)
    values["agreement_max_c"] = abs(worst)
    values["agreement_worst_c"] = worst
    values["untrimmed_difference_c"] = readout.worst(outputs)
    return values


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; the model bench runs under signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, vdd_logic = readout.corner("vdd"), readout.corner("vdd_logic")

    # blocks and the three channel reads, side by side
    runs = []
    try:
        for name, deck in BLOCKS.items():
            runs.append((name, folder / name, start(folder / name, assemble(deck, header, netlist))))
        for temp in READ_TEMPS:
            read_folder = folder / f"read_{temp:g}"
            text = assemble(CHANNEL, header, netlist, [("set read_temp = 27", f"set read_temp = {temp:g}")],
                            stdcells=True)
            runs.append((f"read at {temp:g} C", read_folder, start(read_folder, text)))

        for name, run_folder, process in runs[:len(BLOCKS)]:
            finish(name, run_folder, process)
        npn, units, caps, trip = fit.fit({name: folder / name for name in BLOCKS}, BLOCKS)
        source = (f"the block benches of the model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
                  " (make model-parameters copies the typical one into model/)")
        (folder / "tempsense_parameters.svh").write_text(fit.package(npn, units, caps, trip, source))
        model = model_reads(folder, vdd, vdd_logic, *SWEEP)

        for name, run_folder, process in runs[len(BLOCKS):]:
            finish(name, run_folder, process)
    finally:
        # a failed block leaves no read running behind the bench
        for _, _, process in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
    transistors = dict(channel_read(folder / f"read_{temp:g}" / "channel_read.txt", vdd_logic)
                       for temp in READ_TEMPS)

    values = {
        "dvbe_27_mv": 1e3 * fit.dvbe(npn, 0, fit.TNOM),
        "dvbe_fit_residual_uv": 1e6 * npn["dvbe_residual"],
        "unit_current_ua": 1e6 * sum(units["unit_current"]) / len(units["unit_current"]),
        "unit_spread_pct": 100 * (max(units["unit_current"]) - min(units["unit_current"]))
                           / min(units["unit_current"]),
        "cin_over_cf_p": caps["cin_p"] / caps["cf_p"],
        "coff_over_cf_p": caps["coff_p"] / caps["cf_p"],
        "detector_trip_v": trip,
    }
    values.update(sweep_figures(model))
    values.update(agreement_figures(model, transistors))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadInput, RunError) as error:
        readout.fail(str(error))
