# ==============================================================================
# recal.py : calibrated trims held across a temperature change
# ==============================================================================

import argparse
import math
import os
import pathlib
import re
import sys
import time

from caldac import characterise, model
from caldac.measure import MeasureError
from caldac.model_bench import folder_from_environment, seed_from

TEMPERATURES = (-40, 27, 85)
LIMIT_PCT    = 0.25
SAMPLES      = 3
BENCH        = "recal"

TEMP_LINE   = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR_LINE  = re.compile(r"^error: .*$", re.MULTILINE)
FAILED_RUNS = re.compile(r"(\d+) of \d+ runs failed: (.*)")
FAILED_PATH = re.compile(r"; see (\S+)/command\.log")


class RecalError(Exception):
    pass


def temp_tag(temp):
    text = f"{abs(temp):g}".replace(".", "p")
    return f"m{text}" if temp < 0 else text


# ------------------------------------------------------------------------------
# Header at another temperature
# ------------------------------------------------------------------------------
def temp_line_index(lines):
    hits = [number for number, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(hits) != 1:
        raise RecalError(f"the header holds {len(hits)} .temp lines, expected one")
    return hits[0]


def header_temp(text):
    lines = text.splitlines()
    line = lines[temp_line_index(lines)]
    fields = line.split()
    try:
        return float(fields[1])
    except (IndexError, ValueError):
        raise RecalError(f"the header's .temp line {line.strip()!r} holds no number") from None


def header_at(text, temp):
    """The header with its one .temp line set to temp and every other line kept."""
    lines = text.splitlines(keepends=True)
    lines[temp_line_index(lines)] = f".temp {temp:g}\n"
    return "".join(lines)


# ------------------------------------------------------------------------------
# Errors, drift and the step to the limit
# ------------------------------------------------------------------------------
def cell_errors(params, trims):
    """Each cell's output current at its held trim against the reference, as a fraction."""
    if sorted(trims) != list(range(model.UNITS)):
        raise RecalError(f"trims of {len(trims)} cells, expected {model.UNITS}")
    reference = float(params["ref_out_amps"])
    if not reference > 0:
        raise RecalError(f"reference current {reference:g} A is not positive")
    return [model.cell_amps(params, cell, trims[cell]) / reference - 1
            for cell in range(model.UNITS)]


def drift_rates(errors, own):
    """Change of each cell's error per kelvin of step from own towards each
    other temperature, as (temperature, cell, rate)."""
    rates = []
    for temp, values in errors.items():
        if temp == own:
            continue
        span = abs(temp - own)
        rates += [(temp, cell, (value - errors[own][cell]) / span)
                  for cell, value in enumerate(values)]
    if not rates:
        raise RecalError("no temperature besides the calibration's own")
    return rates


def step_to_limit(residual, rate, limit):
    """Kelvin of step after which residual + rate * step first reaches +-limit."""
    if abs(residual) >= limit:
        return 0.0
    if rate == 0:
        return math.inf
    return (limit - math.copysign(1, rate) * residual) / abs(rate)


def recal_figures(errors, own, limit=LIMIT_PCT / 100):
    """Printed figures from the held errors, keyed by temperature."""
    figures = {"error_own_pct": 100 * max(abs(value) for value in errors[own])}
    for temp, values in errors.items():
        if temp != own:
            figures[f"error_{temp_tag(temp)}_pct"] = 100 * max(abs(value) for value in values)

    rates = drift_rates(errors, own)
    figures["drift_pct_per_k"] = 100 * max(abs(rate) for _, _, rate in rates)
    step = min(step_to_limit(errors[own][cell], rate, limit) for _, cell, rate in rates)
    if math.isinf(step):
        raise RecalError("no cell drifts with temperature, so no step to the limit")
    figures["recal_step_k"] = step
    return figures


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def own_temperature(header_text):
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        own = float(text)
    except ValueError:
        raise RecalError(f"SIGNOFF_TEMP {text!r} is not a number") from None
    if header_temp(header_text) != own:
        raise RecalError(f"the header's .temp is {header_temp(header_text):g}, "
                         f"SIGNOFF_TEMP is {own:g}")
    return int(own) if own == int(own) else own


def run(folder):
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not header.is_file():
        raise RecalError(f"SIGNOFF_HEADER does not name a file ({str(header)!r})")
    header_text = header.read_text()
    own = own_temperature(header_text)
    temps = [own] + [temp for temp in TEMPERATURES if temp != own]
    seed = seed_from(os.environ.get("SIGNOFF_SEED", ""))
    start = time.monotonic()

    # Each temperature runs the same netlist under a header that differs only
    # in its .temp line, and the header's seed line draws the mismatch, so
    # every temperature sees the same mismatch sample.
    params, figures = {}, {}
    for temp in temps:
        tag = temp_tag(temp)
        copy = folder / f"header_{tag}.spice"
        copy.write_text(header_at(header_text, temp))
        params[temp], _ = characterise.characterise(folder / f"blocks_{tag}", str(copy), netlist)
        figures[f"ref_{tag}_ua"] = 1e6 * float(params[temp]["ref_out_amps"])

        # calibration at the corner's own temperature, trims then held
        if temp == own:
            result = model.run(params[own], [], folder / "model", seed, calibrate=True)
            trims = result.trims

    errors = {temp: cell_errors(params[temp], trims) for temp in temps}
    figures.update(recal_figures(errors, own))

    # The FSM bench works out the same error at the own temperature, so a
    # difference means the trims were read against the wrong cells.
    bench_pct = result.figures["trim_error_all_pct"]
    if abs(bench_pct - figures["error_own_pct"]) > 1e-5:
        raise RecalError(f"calibrated error {figures['error_own_pct']:.6f} % differs "
                         f"from the model bench's {bench_pct:.6f} %")
    figures["cal_clocks"] = result.figures["cal_clocks"]
    figures["run_minutes"] = (time.monotonic() - start) / 60
    return figures


# ------------------------------------------------------------------------------
# Summary of the make recal runs
# ------------------------------------------------------------------------------
def figure_names(own):
    return (["error_own_pct"]
            + [f"error_{temp_tag(temp)}_pct" for temp in TEMPERATURES if temp != own]
            + ["drift_pct_per_k", "recal_step_k"])


def read_run(folder):
    """Figures of one run from its command log, or the reason it failed."""
    log = folder / "command.log"
    if not log.is_file():
        return None, f"no command log {log}"
    try:
        names = figure_names(header_temp((folder / "header.spice").read_text()))
    except (OSError, RecalError) as error:
        return None, f"header of the run: {error}"
    text = log.read_text(errors="replace")
    errors = ERROR_LINE.findall(text)
    if errors:
        return None, errors[0]
    found = {}
    for line in text.splitlines():
        if match := FIGURE_LINE.match(line):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"{match.group(1)} = {match.group(2)!r} is not a number"
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        return None, f"printed no {', '.join(missing)}"
    return found, None


def signoff_failures(log):
    """Failed-run count that signoff sim reported, and the run folder it names
    with its reason. It names only the first failed run."""
    if not log.is_file():
        return 0, {}
    count, named = 0, {}
    for line in log.read_text(errors="replace").splitlines():
        if match := FAILED_RUNS.search(line):
            count += int(match.group(1))
            reason = match.group(2)
            if path := FAILED_PATH.search(reason):
                named[pathlib.Path(path.group(1)).name] = reason[:path.start()]
    return count, named


def summary(out, corners, samples=SAMPLES):
    """Table of every run's figures, failed runs included; returns (text, failed)."""
    columns = ["error_own_pct"] + [f"error_{temp_tag(temp)}_pct" for temp in TEMPERATURES]
    columns += ["drift_pct_per_k", "recal_step_k"]
    rows, failed, steps = [], [], []
    for corner in corners:
        reported, named = signoff_failures(out / f"{corner}.log")
        results = {}
        for sample in range(1, samples + 1):
            run_name = f"{corner}_sample_{sample}"
            results[sample] = read_run(out / corner / "spec" / BENCH / run_name)
            if results[sample][0] is not None and run_name in named:
                results[sample] = None, named[run_name]

        # signoff names one failed run, so a count beyond those found fails the rest
        found_failed = sum(1 for found, _ in results.values() if found is None)
        if reported > found_failed:
            for sample, (found, _) in results.items():
                if found is not None:
                    results[sample] = None, f"signoff sim reported {reported} failed runs"

        for sample, (found, reason) in results.items():
            if found is None:
                failed.append(f"{corner} sample {sample}: {reason}")
                rows.append([corner, str(sample), "failed"] + ["-"] * len(columns))
                continue
            rows.append([corner, str(sample), "ok"]
                        + [f"{found[name]:.4g}" if name in found else "-" for name in columns])
            steps.append((found["recal_step_k"], corner, sample))

    header = ["corner", "sample", "status"] + columns
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    lines.append("")
    if steps:
        step, corner, sample = min(steps)
        lines.append(f"smallest recal_step_k: {step:.1f} K ({corner} sample {sample})")
    lines.append(f"runs failed: {len(failed)} of {len(rows)}")
    lines += failed
    return "\n".join(lines) + "\n", failed


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------
def bench_main():
    try:
        figures = run(folder_from_environment())
    except (RecalError, characterise.CharacteriseError, model.ModelError,
            MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def summary_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m caldac.recal summary")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/recal"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    text, failed = summary(args.out, args.corners, args.samples)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["summary"]:
        return summary_main(argv[1:])
    if argv:
        print(f"error: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    return bench_main()


if __name__ == "__main__":
    sys.exit(main())
