#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# runs.py    decks on the sign-off netlist, model runs
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import readout  # noqa: E402
from readout import BadInput  # noqa: E402

MODEL    = [ROOT / "model" / "tempsense_model.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "sweep_tb.sv"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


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
    lines ('set read_temp = 27'), each found exactly once."""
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


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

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


def stop(runs):
    """Ends every run still going, so that a failure leaves none behind."""
    for _, _, process in runs:
        if process.poll() is None:
            process.kill()
            process.wait()


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_reads(folder, vdd, vdd_logic, first, last, step, code, reference=False):
    """Outputs of the model's reads from first to last, reference reads if asked."""
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(image)] + [str(path) for path in MODEL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"model compilation failed:\n{result.stdout}{result.stderr}")
    command = ["vvp", "-n", str(image), f"+vdd={vdd}", f"+vdd_logic={vdd_logic}",
               f"+first={first}", f"+last={last}", f"+step={step}", f"+code={code}", f"+reference={int(reference)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / ("reference.log" if reference else "model.log")).write_text(result.stdout + result.stderr)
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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; the bench runs under signoff")
    return value


# ------------------------------------------------------------------------------
# Block benches of the model
# ------------------------------------------------------------------------------

BLOCKS = {
    "npn":        ROOT / "benches" / "npn.sp",
    "npn_scaled": ROOT / "model" / "npn_scaled.sp",
    "caps":       ROOT / "benches" / "caps.sp",
    "detector":   ROOT / "benches" / "supply_detector.sp",
    "array":      ROOT / "model" / "array_units.sp",
}
BANDGAP = ROOT / "benches" / "bandgap_trim.sp"


def trim(folder, header, netlist):
    """The bandgap alone over its codes at 27 C, and its Vref table, with the
    figures of its post script in post.log as signoff would leave them, in
    the folder that the fit reads; the code nearest the target."""
    import bandgap
    run_folder = folder / "bandgap"
    process = start(run_folder, assemble(BANDGAP, header, netlist))
    finish("bandgap", run_folder, process)
    figures = bandgap.trim_bench_figures(str(run_folder))
    (run_folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return int(figures["trim_code"])


def start_blocks(folder, header, netlist):
    return [(name, folder / name, start(folder / name, assemble(deck, header, netlist)))
            for name, deck in BLOCKS.items()]


def fitted(folder, runs, corner):
    """Waits for the block runs, fits the model (its bandgap about the trim
    code that trim left in post.log) and writes its parameter package into
    folder."""
    import fit
    for name, run_folder, process in runs:
        finish(name, run_folder, process)
    folders = {name: folder / name for name in list(BLOCKS) + ["bandgap"]}
    parameters = fit.fit(folders, BLOCKS)
    source = (f"the block benches of the model bench at {corner}"
              " (make model-parameters copies the typical one into model/)")
    (folder / "tempsense_parameters.svh").write_text(fit.package(*parameters, source))
    return parameters


def context():
    """Run folder, sign-off header and netlist, supplies and corner name of a
    command bench."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    return (folder, header, netlist, readout.corner("vdd"), readout.corner("vdd_logic"),
            os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
