# ==============================================================================
# recal.py : recalibration deck built from the calib bench
# ==============================================================================

# Writes OUT/recal.sp and its sign-off configuration OUT/recal.toml (default
# OUT is build/recal, never committed) from benches/calib.sp.

import argparse
import os
import pathlib
import re
import sys

from caldac.steering import STEERING

CALIB_DECK = pathlib.Path("benches/calib.sp")
OUT_DIR = pathlib.Path("build/recal")

UNITS = 4
BITS = 8
READ_TEMPS = (27, -40, 85)
LOGIC_THRESHOLD = 0.8

# Reference park around the bleed window, in ns
REFPARK_LEAD = 200
REFPARK_TAIL = 50

# Largest readout step, in ns. The readouts carry no d_cosim instance, so the
# 2.5 ns floor of the calibration does not apply.
READ_STEP = 5

# Window measures of the calib deck, repeated in the control section
POST_MEASURES = ["outp_base_post", "refp_bleed"] + [f"{kind}{unit}_post"
                                                    for unit in range(UNITS)
                                                    for kind in ("cell", "ref")]


class RecalError(Exception):
    pass


def temp_tag(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


# ------------------------------------------------------------------------------
# Reading the calib deck
# ------------------------------------------------------------------------------
def cards(lines):
    """Index of each card's first line, with its continuation lines joined."""
    joined = []
    for number, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.strip()))
    return joined


def find_card(lines, pattern, what):
    hits = [(number, text) for number, text in cards(lines)
            if re.match(pattern, text, re.IGNORECASE)]
    if len(hits) != 1:
        raise RecalError(f"calib deck: expected one {what}, found {len(hits)}")
    return hits[0]


def window_measures(lines, stimulus, wanted):
    """The wanted avg measures of the deck as control commands, windows resolved."""
    found = {}
    for _, text in cards(lines):
        match = re.match(r"\.meas\s+tran\s+(\w+)\s+(avg\s+\S+\s+from=\S+\s+to=\S+)$",
                         text, re.IGNORECASE)
        if not match or match.group(1) not in wanted:
            continue

        def resolve(param):
            name = param.group(1)
            if name not in stimulus:
                raise RecalError(f"calib stimulus: no parameter {name} for measure "
                                 f"{match.group(1)}")
            return stimulus[name]

        found[match.group(1)] = re.sub(r"\{(\w+)\}", resolve, match.group(2))
    return found


def stimulus_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value
    return params


def nanoseconds(value, what):
    match = re.fullmatch(r"([0-9.]+)([nu])", value or "")
    if not match:
        raise RecalError(f"{what} missing or not in ns or us ({value!r})")
    return float(match.group(1)) * (1000 if match.group(2) == "u" else 1)


# ------------------------------------------------------------------------------
# Writing the recal deck
# ------------------------------------------------------------------------------
def rebase_include(line, deck_dir, out_dir):
    target = line.split(None, 1)[1].strip()
    resolved = os.path.normpath(deck_dir / target)
    return f".include {os.path.relpath(resolved, out_dir)}"


def hold_sources():
    lines = []
    for unit in range(UNITS):
        for bit in range(BITS):
            # braces in a B-source are substituted as bare text, so the bit
            # needs its own parentheses
            level = (f"({{floor(code{unit}/{2 ** bit})-2*floor(code{unit}/{2 ** (bit + 1)})}})"
                     f"*{{vdd}}")
            lines.append(f"bhold{unit}_{bit} HTRIM{unit}_{bit} VSS "
                         f"v={{hold}}>0.5 ? {level} : v(TRIM{unit}_{bit})")
    return lines


def worst(values):
    """Largest magnitude, since ngspice's let has no max of two values."""
    if len(values) == 1:
        return f"abs({values[0]})"
    half = len(values) // 2
    left, right = worst(values[:half]), worst(values[half:])
    return f"(({left})+({right})+abs(({left})-({right})))/2"


def readout_figures(tag, windows):
    """Error of each cell against the reference in percent, and the worst."""
    lines = [f"meas tran {name} {windows[name]}" for name in POST_MEASURES]
    errors = [f"error{unit}_pct_{tag}" for unit in range(UNITS)]
    lines += [f"let {error} = 100*((cell{unit}_post-outp_base_post)"
              f"/(ref{unit}_post-refp_bleed)-1)" for unit, error in enumerate(errors)]
    lines += [f"let trim_error_pct_{tag} = {worst(errors)}",
              f"let ref_ua_{tag} = 1e6*(ref0_post-refp_bleed)",
              f"let bleed_ua_{tag} = 1e6*refp_bleed"]
    lines.append("print " + " ".join(errors + [f"trim_error_pct_{tag}", f"ref_ua_{tag}",
                                               f"bleed_ua_{tag}"]))
    return lines


def held_codes():
    lines = ["let last = length(time) - 1",
             f"let cal_done = v(CAL_DONE)[last] gt {LOGIC_THRESHOLD}"]
    for unit in range(UNITS):
        bits = " + ".join(f"{2 ** bit}*(v(TRIM{unit}_{bit})[last] gt {LOGIC_THRESHOLD})"
                          for bit in range(BITS))
        lines.append(f"let code{unit} = {bits}")
    lines.append("print cal_done " + " ".join(f"code{unit}" for unit in range(UNITS)))
    return lines


def build_deck(calib_lines, deck_dir, out_dir, stimulus):
    stop = nanoseconds(stimulus.get("t_stop"), "calib stimulus: t_stop")
    windows = window_measures(calib_lines, stimulus, POST_MEASURES)
    missing = [name for name in POST_MEASURES if name not in windows]
    if missing:
        raise RecalError("calib deck: no avg measure " + ", ".join(missing))
    bleed = re.fullmatch(r"avg i\(\w+\) from=(\S+) to=(\S+)", windows["refp_bleed"])
    if not bleed:
        raise RecalError(f"calib deck: refp_bleed is not a current window ({windows['refp_bleed']})")
    refpark_from = nanoseconds(bleed.group(1), "calib deck: refp_bleed start") - REFPARK_LEAD
    refpark_to = nanoseconds(bleed.group(2), "calib deck: refp_bleed end") + REFPARK_TAIL

    lines = list(calib_lines)

    # The FSM image decodes its trim codes itself in the calib bench. Here its
    # steering lines are left open, and transistor decoders read the hold
    # lines instead.
    number, _ = find_card(lines, r"xfsm\s", "xfsm card")
    end = number + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    renamed = 0
    for index in range(number, end):
        lines[index], count = re.subn(r"\b((?:U\d|L\d)N?_\d)\b", r"FSM_\1", lines[index])
        renamed += count
    if renamed != UNITS * len(STEERING):
        raise RecalError(f"calib deck: the xfsm card carries {renamed} steering lines, "
                         f"not {UNITS * len(STEERING)}")
    decoders = [f"xdecode{unit} VDDA VSS "
                + " ".join(f"HTRIM{unit}_{bit}" for bit in reversed(range(BITS)))
                + " " + " ".join(f"{line}_{unit}" for line in STEERING) + " trim_decoder"
                for unit in range(UNITS)]
    lines[end:end] = ["* Transistor decoders on the hold lines", *decoders]

    # Reference park through the window pulse as well as the FSM
    number, _ = find_card(lines, r"xdriver31\s", "xdriver31 card")
    first, count = re.subn(r"\bPARK31\b", "HPARK31", lines[number])
    if count != 1:
        raise RecalError("calib deck: xdriver31 does not take PARK31 on its first line")
    lines[number] = first

    for number, line in enumerate(lines):
        if line.lower().startswith(".include"):
            lines[number] = rebase_include(line, deck_dir, out_dir)

    control_from = find_card(lines, r"\.control\b", ".control")[0]
    control_to = find_card(lines, r"\.endc\b", ".endc")[0]
    run_line = [number for number in range(control_from, control_to)
                if lines[number].strip().lower() == "run"]
    if len(run_line) != 1:
        raise RecalError("calib deck: expected one run command in .control")

    # The calib measures would fail in the short readouts, and a failed measure
    # is an error of the run, so they are dropped and the control section
    # measures the same windows itself.
    netlist = []
    in_measure = False
    for line in lines[1:control_from]:
        if not line.startswith("+"):
            in_measure = line.lower().startswith(".meas")
        if not in_measure:
            netlist.append(line)

    title = "recal: calibration at the corner's temperature, held codes read at "
    title += ", ".join(f"{temp} C" for temp in READ_TEMPS)

    deck = [title] + netlist
    deck += [
        "* ==============================================================================",
        "* Held codes",
        "* ==============================================================================",
        "* Each decoder reads its hold lines, which follow the FSM until hold is set",
        "* and then carries the code found by the calibration. libvvp runs once a",
        "* process, so after a reset the FSM only reports that it cannot be reused",
        "* and leaves its outputs low, the levels it has in reset. The readouts",
        "* therefore use the windows after CAL_DONE, when every PARK line is low too.",
        ".param hold=0 " + " ".join(f"code{unit}=128" for unit in range(UNITS)),
        *hold_sources(),
        "",
        "* The FSM parks the reference through the bleed window while it calibrates,",
        "* and this pulse does the same once the FSM is gone.",
        f".param t_refpark_from={refpark_from:g}n t_refpark_to={refpark_to:g}n",
        "vrefpark REFPARK VSS pwl(0 0 {t_refpark_from} 0 {t_refpark_from+50p} {vdd}"
        " {t_refpark_to} {vdd} {t_refpark_to+50p} 0)",
        "bhpark HPARK31 VSS v=max(v(PARK31), v(REFPARK))",
        "",
    ]
    deck += lines[control_from:run_line[0] + 1]
    deck += ["", "* Codes found by the calibration"]
    deck += held_codes()
    deck += readout_figures("cal", windows)
    deck += ["", "* Codes held from here on"]
    deck += [f"alterparam code{unit} = $&code{unit}" for unit in range(UNITS)]
    deck += ["alterparam hold = 1"]
    for temp in READ_TEMPS:
        deck += ["", f"* Held codes read at {temp} C",
                 "reset", f"option temp={temp}",
                 f"tran 20p {stop:g}n 0 {READ_STEP}n"]
        deck += readout_figures(temp_tag(temp), windows)
    deck += ["", "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def build_config(name, deck_path):
    return (f'include = "signoff/caldac.toml"\n'
            f'name    = "{name}"\n\n'
            f'[[bench]]\n'
            f'name    = "recal"\n'
            f'deck    = "{deck_path.as_posix()}"\n'
            f'minutes = 150\n')


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caldac.recal")
    parser.add_argument("--calib", type=pathlib.Path, default=CALIB_DECK)
    parser.add_argument("--out", type=pathlib.Path, default=OUT_DIR)
    parser.add_argument("--name", default="recal", help="sign-off configuration name")
    args = parser.parse_args(argv)

    try:
        if not args.calib.is_file():
            raise RecalError(f"{args.calib}: no such file")
        calib_lines = args.calib.read_text().splitlines()
        if not calib_lines or not calib_lines[0].lower().startswith("calib"):
            raise RecalError(f"{args.calib}: title line is not the calib bench's")
        stimulus_line = [line for line in calib_lines if line.lower().startswith(".include")
                         and line.rstrip().endswith("stimulus/calib.spice")]
        if len(stimulus_line) != 1:
            raise RecalError(f"{args.calib}: no include of the calib stimulus")
        stimulus_path = args.calib.parent / stimulus_line[0].split(None, 1)[1].strip()
        if not stimulus_path.is_file():
            raise RecalError(f"{stimulus_path}: no such file (run make stimuli)")
        deck = build_deck(calib_lines, args.calib.parent, args.out,
                          stimulus_params(stimulus_path))
    except RecalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)
    deck_path = args.out / "recal.sp"
    deck_path.write_text(deck)
    (args.out / "recal.toml").write_text(build_config(args.name, deck_path))
    print(f"wrote {deck_path} and {args.out / 'recal.toml'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
