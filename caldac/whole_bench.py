# ==============================================================================
# whole_bench.py : the whole DAC on transistors, then the model on its stream
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from caldac import characterise, measure, model, post

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK       = ROOT / "benches/whole.sp"
CORE       = ROOT / "spice/caldac_core.spice"
LOGIC      = [ROOT / "build/logic/thermo_decoder.spice",
              ROOT / "build/logic/cal_fsm_n31.spice"]
FSM_IMAGE  = ROOT / "build/logic/cal_fsm_n31.vvp"
STIMULUS   = ROOT / "build/stimulus/whole.spice"
META       = ROOT / "build/stimulus/whole.json"
OWN_CELLS  = [ROOT / "benches/ibias_source.spice", ROOT / "spice/unit_cell.spice"]
MEAS_RE    = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def kit_cells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise measure.MeasureError("PDK_ROOT is not set")
    path = pathlib.Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    return path


def body(path):
    """A deck or netlist without its title line and its .include lines."""
    lines = path.read_text().splitlines()
    return [line for line in lines[1:] if not line.lower().startswith(".include")]


def whole_deck(header, netlist, folder):
    """benches/whole.sp with the sign-off header and cells in place of its
    includes, as signoff builds a deck."""
    for path in [DECK, CORE, FSM_IMAGE, STIMULUS, *LOGIC, *OWN_CELLS]:
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file (run make)")

    # The FSM's image is copied into the run folder, so that parallel runs
    # never share one d_cosim file.
    image = folder / "cal_fsm_n31.vvp"
    shutil.copyfile(FSM_IMAGE, image)

    cells_text = pathlib.Path(netlist).read_text().lower()
    lines = [DECK.read_text().splitlines()[0],
             f".include {header}", f".include {netlist}",
             f".include {kit_cells()}", f".include {STIMULUS}"]
    for path in OWN_CELLS:
        name = re.search(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I).group(1)
        if f".subckt {name.lower()} " not in cells_text:
            lines.append(f".include {path}")
    for path in LOGIC:
        lines += [line.replace("$ROOT/build/logic/cal_fsm_n31.vvp", str(image))
                  for line in path.read_text().splitlines()]
    lines += body(CORE) + body(DECK)
    return "\n".join(lines) + "\n"


def transistors(folder, header, netlist):
    deck = folder / "whole.sp"
    log = folder / "whole.log"
    deck.write_text(whole_deck(header, netlist, folder))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise measure.MeasureError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise measure.MeasureError(f"{deck}: {errors[0].strip()} (see {log})")
    found = dict(MEAS_RE.findall(text))
    if "power_mw" not in found:
        raise measure.MeasureError(f"{log}: no power_mw measurement")
    return float(found["power_mw"])


def run(folder, header, netlist):
    start = time.monotonic()
    meta = post.load_meta(META)
    power_mw = transistors(folder, header, netlist)
    data = measure.read_wrdata(folder / "whole_out.txt", ["i_outp", "i_outn"])
    figures = measure.conversion(data, meta)
    indices, codes, measured = measure.sampled(data, meta)
    transistor_minutes = (time.monotonic() - start) / 60

    # The model converts the same codes with every trim at mid code, as the
    # transistor run holds the FSM in reset, from its own block simulations.
    params, blocks = characterise.characterise(folder / "blocks", header, netlist)
    result = model.run(params, meta["codes"], folder / "model", seed=1,
                       pre=len(meta["codes"]))
    record = model.read_record(result.pre_record, len(meta["codes"]))
    if np.any(record["code"][indices] != codes):
        raise measure.MeasureError("the model's record holds other codes than "
                                   "the transistor run")
    settled = record["settled_p"][indices] - record["settled_n"][indices]
    difference = (settled - measured) / measure.LSB_AMPS
    worst = int(np.argmax(np.abs(difference)))

    figures.update({
        "power_mw": power_mw,
        "agree_lsb": float(abs(difference[worst])),
        "agree_worst_sample": int(indices[worst]),
        "agree_mean_lsb": float(np.mean(difference)),
        "transistor_minutes": transistor_minutes,
        "model_minutes": (time.monotonic() - start) / 60 - transistor_minutes,
    })
    return figures


def main():
    environment = {name: os.environ.get(name) for name in
                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        figures = run(pathlib.Path(environment["SIGNOFF_DIR"]),
                      environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    except (characterise.CharacteriseError, model.ModelError,
            measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
