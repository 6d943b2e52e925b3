# ==============================================================================
# model.py : parameters and runs of the caldac real-number model
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caldac import spectrum
from caldac.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

UNITS          = 31
ELEMENTS       = 12
MID_CODE       = 128
CODE_MAX       = 31
LATENCY_CLOCKS = 2
CAL_LIMIT      = 8192

TOP            = "caldac_model_tb"
PARAMS_FILE    = "caldac_model_params.svh"
CODES_FILE     = "codes.hex"
IMAGE_FILE     = "caldac_model.vvp"
PRE_RECORD     = "pre_record.txt"
POST_RECORD    = "post_record.txt"
END_LINE       = f"end of {TOP}"

SOURCES = ["model/caldac_model_tb.sv", "model/caldac_model.sv",
           "rtl/thermo_decoder.sv", "rtl/cal_fsm.sv", "rtl/caldac_logic.sv"]
IVERILOG_FLAGS = ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY="]

# Shape of every parameter, () for a scalar
PARAM_SHAPES = {
    "unit_out_amps":     (UNITS,),
    "unit_park_amps":    (UNITS,),
    "ref_out_amps":      (),
    "ref_park_amps":     (),
    "trim_element_amps": (UNITS, ELEMENTS),
    "bleed_p_amps":      (),
    "bleed_n_amps":      (),
    "out_g_siemens":     (2,),
    "out_c_farads":      (2,),
    "load_ohms":         (),
    "load_farads":       (),
    "on_delay_s":        (),
    "off_delay_s":       (),
    "cmp_offset_amps":   (2,),
    "cmp_sense_tau_s":   (),
    "cmp_preamp_tau_s":  (),
    "cmp_noise_amps":    (),
    "cmp_noise_corr":    (),
    "cmp_latch_delay_s": (),
}

POSITIVE     = ("unit_out_amps", "unit_park_amps", "ref_out_amps", "ref_park_amps", "load_ohms",
                "cmp_sense_tau_s", "cmp_preamp_tau_s")
NOT_NEGATIVE = ("bleed_p_amps", "bleed_n_amps", "out_c_farads",
                "load_farads", "cmp_noise_amps", "cmp_latch_delay_s")

# The FSM samples CMP 7.5 ns after CMPCLK rises
LATCH_DELAY_MAX = 7.5e-9

FIGURE_RE = re.compile(r"^(\w+) = (\S+)$")
TRIM_RE   = re.compile(r"^trim cell (\d+) code (\d+) pass0 (\d+) pass1 (\d+)$")
RANGE_RE  = re.compile(r"^range_end cell (\d+) pass ([01]) code (\d+)$")
FINISH_RE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class ModelError(Exception):
    pass


@dataclass
class ModelResult:
    figures:     dict
    trims:       dict = field(default_factory=dict)
    passes:      dict = field(default_factory=dict)
    range_ends:  list = field(default_factory=list)
    pre_record:  Path | None = None
    post_record: Path | None = None
    log:         str = ""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def nominal_params():
    unit = 32.258e-6
    lsb = 16.13e-9
    elements = [516e-9] * 7 + [lsb * weight for weight in (16, 8, 4, 2, 1)]
    return {
        "unit_out_amps":     [unit] * UNITS,
        "unit_park_amps":    [unit] * UNITS,
        "ref_out_amps":      unit,
        "ref_park_amps":     unit,
        "trim_element_amps": [list(elements) for _ in range(UNITS)],
        "bleed_p_amps":      31 * 9.8e-6,
        "bleed_n_amps":      31 * 9.8e-6,
        "out_g_siemens":     [1e-7, 1e-7],
        "out_c_farads":      [0.8e-12, 0.85e-12],
        "load_ohms":         25.0,
        "load_farads":       2e-12,
        "on_delay_s":        0.5e-9,
        "off_delay_s":       0.5e-9,
        "cmp_offset_amps":   [0.1e-6, -0.1e-6],
        "cmp_sense_tau_s":   3.7e-9,
        "cmp_preamp_tau_s":  15e-9,
        "cmp_noise_amps":    14e-9,
        "cmp_noise_corr":    0.3,
        "cmp_latch_delay_s": 1e-9,
    }


def check_params(params):
    """The parameters as float arrays, each checked for presence, shape and range."""
    missing = sorted(set(PARAM_SHAPES) - set(params))
    unknown = sorted(set(params) - set(PARAM_SHAPES))
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")

    checked = {}
    for name, shape in PARAM_SHAPES.items():
        try:
            value = np.asarray(params[name], dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"parameter {name} is not numeric: {error}") from None
        if value.shape != shape:
            raise ModelError(f"parameter {name} has shape {value.shape}, expected {shape}")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"parameter {name} is not finite: {value}")
        if name in POSITIVE and np.any(value <= 0.0):
            raise ModelError(f"parameter {name} must be positive: {value}")
        if name in NOT_NEGATIVE and np.any(value < 0.0):
            raise ModelError(f"parameter {name} must not be negative: {value}")
        checked[name] = value

    if not -1.0 < checked["cmp_noise_corr"] < 1.0:
        raise ModelError(f"cmp_noise_corr must lie between -1 and 1, got {checked['cmp_noise_corr']}")
    if checked["cmp_latch_delay_s"] >= LATCH_DELAY_MAX:
        raise ModelError(f"cmp_latch_delay_s must be below {LATCH_DELAY_MAX:g} s, "
                         f"got {checked['cmp_latch_delay_s']:g}")
    return checked


def write_params(params, path):
    """Write the parameters as the testbench's include file."""
    checked = check_params(params)
    lines = []
    for name, value in checked.items():
        for index in np.ndindex(value.shape):
            target = "dut." + name + "".join(f"[{i}]" for i in index)
            lines.append((target, float(value[index])))
    width = max(len(target) for target, _ in lines)
    text = ["// " + "=" * 77,
            f"// {Path(path).name} : caldac model parameters",
            "// " + "=" * 77,
            ""]
    text += [f"{target:<{width}} = {value:.17e};" for target, value in lines]
    Path(path).write_text("\n".join(text) + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Static equations
# ------------------------------------------------------------------------------
def sinks(element, code):
    if element <= 6:
        return (code >> 5) <= element
    return ((code >> (11 - element)) & 1) == 0


def trim_shift(params, cell, code):
    """Current that trim code adds to the cell against mid code."""
    if not 0 <= code <= 255:
        raise ModelError(f"trim code {code} outside 0 to 255")
    weights = np.asarray(params["trim_element_amps"], dtype=float)[cell]
    return sum(weights[e] * (int(sinks(e, MID_CODE)) - int(sinks(e, code))) for e in range(ELEMENTS))


def cell_amps(params, cell, code, kind="out"):
    if kind not in ("out", "park"):
        raise ModelError(f"cell current kind must be out or park, got {kind}")
    return float(params[f"unit_{kind}_amps"][cell]) + trim_shift(params, cell, code)


def trim_error_pct(params, trims):
    reference = float(params["ref_out_amps"])
    return max(abs(cell_amps(params, cell, code) - reference) / reference * 100.0
               for cell, code in trims.items())


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def write_codes(codes, path):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ModelError("codes must be a non-empty sequence")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ModelError("codes must be integers")
        codes = codes.astype(int)
    if np.any(codes < 0) or np.any(codes > CODE_MAX):
        raise ModelError(f"codes must lie in 0 to {CODE_MAX}")
    Path(path).write_text("".join(f"{int(code):02x}\n" for code in codes))
    return codes.size


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    verilog = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise ModelError(f"kit Verilog model {model} is missing")
    return models


def compile_model(folder):
    """Compile testbench, model, RTL and kit models against folder's parameter file."""
    folder = Path(folder)
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not installed")
    if not (folder / PARAMS_FILE).is_file():
        raise ModelError(f"parameter file {folder / PARAMS_FILE} is missing")
    image = folder / IMAGE_FILE
    command = ["iverilog", *IVERILOG_FLAGS, "-I", str(folder), "-s", TOP, "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    for model in kit_models():
        command += ["-l", str(model)]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "compile.log").write_text(output)
    problems = [line for line in output.splitlines() if "error" in line.lower() and "UNIT_DELAY" not in line]
    if result.returncode != 0 or problems or not image.is_file():
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{output}")
    return image


def simulate(image, plusargs=()):
    image = Path(image)
    if not image.is_file():
        raise ModelError(f"model image {image} is missing")
    if shutil.which("vvp") is None:
        raise ModelError("vvp is not installed")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=image.parent,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (image.parent / "simulate.log").write_text(output)
    if result.returncode != 0 or result.stderr.strip() or END_LINE not in result.stdout.splitlines():
        raise ModelError(f"{image.name} did not end cleanly (exit {result.returncode}):\n{output}")
    return result.stdout


def parse(text):
    """Figures, trims, pass codes and range ends of a run; any other line fails."""
    figures, trims, passes, range_ends = {}, {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line == END_LINE or FINISH_RE.match(line):
            continue
        if match := TRIM_RE.match(line):
            cell, code, first, second = map(int, match.groups())
            trims[cell] = code
            passes[cell] = (first, second)
        elif match := RANGE_RE.match(line):
            range_ends.append(tuple(map(int, match.groups())))
        elif match := FIGURE_RE.match(line):
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise ModelError(f"figure {name} is not a number: {line}\n{text}") from None
            if not math.isfinite(figures[name]):
                raise ModelError(f"figure {name} is not finite: {line}\n{text}")
        else:
            raise ModelError(f"unparsed line from the model bench: {line!r}\n{text}")
    return figures, trims, passes, range_ends


def read_record(path, rows=None):
    """Columns of a record file as arrays, with exactly rows rows if given."""
    try:
        record = spectrum.read_record(path, min_samples=1)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    count = record["index"].size
    if rows is not None and count != rows:
        raise ModelError(f"record {path} holds {count} rows, expected {rows}")
    return record


def run(params, codes, folder, seed, pre=0, calibrate=False, post=0, cal_limit=CAL_LIMIT):
    """Build and run the model bench in folder and return its parsed results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if pre < 0 or post < 0:
        raise ModelError(f"sample counts must not be negative, got pre {pre} and post {post}")
    if int(seed) != seed or not 0 < seed < 2 ** 31:
        raise ModelError(f"seed must be an integer from 1 to 2**31 - 1, got {seed}")

    write_params(params, folder / PARAMS_FILE)
    plusargs = [f"+seed={int(seed)}", f"+cal_limit={int(cal_limit)}"]
    if pre or post:
        count = write_codes(codes, folder / CODES_FILE)
        if max(pre, post) > count:
            raise ModelError(f"{max(pre, post)} samples requested from {count} codes")
        plusargs += [f"+codes={folder / CODES_FILE}", f"+code_count={count}"]
    image = compile_model(folder)

    pre_record = folder / PRE_RECORD if pre else None
    post_record = folder / POST_RECORD if post else None
    for record in (pre_record, post_record):
        if record is not None and record.exists():
            record.unlink()
    if pre:
        plusargs += [f"+pre={int(pre)}", f"+pre_record={pre_record}"]
    if calibrate:
        plusargs.append("+calibrate=1")
    if post:
        plusargs += [f"+post={int(post)}", f"+post_record={post_record}"]

    text = simulate(image, plusargs)
    figures, trims, passes, range_ends = parse(text)

    expected = ["latency_clocks"] + (["cal_clocks", "trim_error_all_pct"] if calibrate else [])
    for name in expected:
        if name not in figures:
            raise ModelError(f"the bench printed no {name}:\n{text}")
    if calibrate and sorted(trims) != list(range(UNITS)):
        raise ModelError(f"the bench printed trims of {len(trims)} of {UNITS} cells:\n{text}")
    for record, rows in ((pre_record, pre), (post_record, post)):
        if record is not None:
            read_record(record, rows)

    return ModelResult(figures=figures, trims=trims, passes=passes, range_ends=range_ends,
                       pre_record=pre_record, post_record=post_record, log=text)
