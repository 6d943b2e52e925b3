# ==============================================================================
# measure.py : conversion error and settling of the DAC output
# ==============================================================================

import math
import pathlib

import numpy as np

# ------------------------------------------------------------------------------
# Output scale
# ------------------------------------------------------------------------------
FULL_SCALE_AMPS = 1e-3
UNITS           = 31
UNIT_AMPS       = FULL_SCALE_AMPS / UNITS
LSB_AMPS        = 2 * UNIT_AMPS          # differential step of one code
MIN_POINTS      = 16


class MeasureError(ValueError):
    """Input that a measurement can't be taken from."""


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------
def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as float arrays keyed by the requested lower-case names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time', "
                           f"found {lines[0].strip()[:60]!r}")
    wanted = ["time"] + [name.lower() for name in columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} "
                           f"(have {', '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in "
                               f"{line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least "
                           f"{MIN_POINTS} needed")

    table = np.array(rows)
    data = {name: table[:, header.index(name)] for name in wanted}
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def check_covered(time, instant, what, max_gap=None):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{what} at {instant * 1e9:.4f} ns lies outside "
                           f"the data ({time[0] * 1e9:.4f} to "
                           f"{time[-1] * 1e9:.4f} ns)")
    if max_gap is not None:
        index = np.searchsorted(time, instant)
        low = max(index - 1, 0)
        high = min(index, time.size - 1)
        if time[high] - time[low] > max_gap:
            raise MeasureError(f"{what}: time step of "
                               f"{(time[high] - time[low]) * 1e12:.1f} ps "
                               f"around it, at most {max_gap * 1e12:.1f} ps "
                               f"allowed")


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def window_mean(time, signal, start, stop):
    """Time average over start to stop, trapezoidal with interpolated ends."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[value_at(time, signal, start)], signal[inside],
                             [value_at(time, signal, stop)]])
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
                 / (stop - start))


def differential(data):
    return data["i_outp"] - data["i_outn"]


def ideal_amps(code):
    return (2 * np.asarray(code) - UNITS) * UNIT_AMPS


def meta_value(meta, key):
    if key not in meta:
        raise MeasureError(f"metadata has no {key!r}")
    return meta[key]


# ------------------------------------------------------------------------------
# Conversion error of the whole bench
# ------------------------------------------------------------------------------
def sampled(data, meta, max_gap=0.25e-9):
    """Settled differential output at each judged sample, with its index
    and code."""
    time = data["time"]
    current = differential(data)
    codes = list(meta_value(meta, "codes"))
    first = int(meta_value(meta, "first_judged"))
    count = int(meta_value(meta, "judged"))
    period = float(meta_value(meta, "period"))
    t0 = float(meta_value(meta, "t0"))
    latency = int(meta_value(meta, "latency_cycles"))
    if count < 2 or first < 0 or first + count > len(codes):
        raise MeasureError(f"judged samples {first} to {first + count - 1} "
                           f"do not fit {len(codes)} codes")
    if any(not 0 <= code <= UNITS for code in codes):
        raise MeasureError("codes must lie from 0 to 31")

    indices = np.arange(first, first + count)
    instants = t0 + (indices + latency) * period
    if "sample_times" in meta:
        listed = np.asarray(meta["sample_times"], dtype=float)[indices]
        if np.max(np.abs(listed - instants)) > 1e-13:
            raise MeasureError("sample_times disagree with t0, period and "
                               "latency_cycles")

    measured = []
    for index, instant in zip(indices, instants):
        check_covered(time, instant, f"sample {index}", max_gap)
        measured.append(value_at(time, current, instant))
    judged_codes = np.array([codes[index] for index in indices])
    return indices, judged_codes, np.array(measured)


def conversion(data, meta, max_gap=0.25e-9):
    """Worst settled error in LSB over the judged samples, with the fit."""
    indices, judged_codes, measured = sampled(data, meta, max_gap)
    errors = (measured - ideal_amps(judged_codes)) / LSB_AMPS
    worst = int(np.argmax(np.abs(errors)))

    units = 2 * judged_codes - UNITS
    if np.ptp(units) == 0:
        raise MeasureError("a line fit needs at least two different codes")
    slope, intercept = np.polyfit(units, measured, 1)
    return {
        "error_lsb": float(abs(errors[worst])),
        "worst_sample": int(indices[worst]),
        "gain": float(slope / UNIT_AMPS),
        "offset_lsb": float(intercept / LSB_AMPS),
    }


# ------------------------------------------------------------------------------
# Settling of the step bench
# ------------------------------------------------------------------------------
def settle_time(time, current, edge, until, expected_step,
                band=0.5 * LSB_AMPS, final_span=0.5e-9, max_gap=0.1e-9):
    """Time from edge to the last instant outside final +/- band."""
    if until - final_span <= edge:
        raise MeasureError(f"hold after the edge at {edge * 1e9:.4f} ns is "
                           f"shorter than the final-value window")
    check_covered(time, edge, "step edge")
    check_covered(time, until, "end of hold")

    final = window_mean(time, current, until - final_span, until)
    before = value_at(time, current, edge)
    moved = final - before
    if expected_step == 0 or moved / expected_step < 0.5:
        raise MeasureError(
            f"output moved {moved * 1e6:.2f} uA at the edge at "
            f"{edge * 1e9:.4f} ns, expected {expected_step * 1e6:.2f} uA")

    inside = (time > edge) & (time <= until)
    grid = np.concatenate([[edge], time[inside]])
    values = np.concatenate([[before], current[inside]])
    outside = np.nonzero(np.abs(values - final) > band)[0]
    last = int(outside[-1])
    if last == grid.size - 1:
        return float(until - edge)
    if grid[last + 1] - grid[last] > max_gap:
        raise MeasureError(f"time step of "
                           f"{(grid[last + 1] - grid[last]) * 1e12:.1f} ps "
                           f"where the output enters the band, at most "
                           f"{max_gap * 1e12:.1f} ps allowed")

    # crossing of the band edge on the side it was left from
    level = final + band * np.sign(values[last] - final)
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    crossing = grid[last] + fraction * (grid[last + 1] - grid[last])
    return float(crossing - edge)


def settling(data, meta):
    """Worst settling time in ns over all steps, and over each direction."""
    time = data["time"]
    current = differential(data)
    steps = meta_value(meta, "steps")
    if not steps:
        raise MeasureError("metadata lists no steps")

    rise, fall = [], []
    for step in steps:
        before = int(meta_value(step, "code_before"))
        after = int(meta_value(step, "code_after"))
        expected = float(ideal_amps(after) - ideal_amps(before))
        settle = settle_time(time, current, float(meta_value(step, "time")),
                             float(meta_value(step, "until")), expected)
        (rise if after > before else fall).append(settle * 1e9)
    if not rise or not fall:
        raise MeasureError("steps must include a rising and a falling code")
    return {
        "settle_ns": max(rise + fall),
        "settle_rise_ns": max(rise),
        "settle_fall_ns": max(fall),
    }
