# ==============================================================================
# spectrum.py : in-band SFDR of the model's output record
# ==============================================================================

import argparse
import math
import pathlib
import sys

import numpy as np

from caldac import stream
from caldac.measure import UNIT_AMPS, MeasureError

# ------------------------------------------------------------------------------
# Record format
# ------------------------------------------------------------------------------
COLUMNS       = ("index", "code", "settled_p", "settled_n", "charge_p",
                 "charge_n")
INT_COLUMNS   = 2
MIN_SAMPLES   = 64

# ------------------------------------------------------------------------------
# SFDR rules
# ------------------------------------------------------------------------------
COHERENCE_TOLERANCE = 1e-6     # tone periods in the record
DC_BINS             = 3        # bins 0 to 2 are left out of the spur search
TONE_GUARD_BINS     = 2        # tone bin +/- 2 is left out of the spur search
SIDE_BINS           = 1        # bins either side of a peak counted in its power


# ------------------------------------------------------------------------------
# Record reader
# ------------------------------------------------------------------------------
def parse_row(path, number, line):
    fields = line.split()
    if len(fields) != len(COLUMNS):
        raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                           f"expected {len(COLUMNS)}")
    try:
        integers = [int(field) for field in fields[:INT_COLUMNS]]
        reals = [float(field) for field in fields[INT_COLUMNS:]]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number in "
                           f"{line.strip()[:60]!r}") from None
    if not all(math.isfinite(value) for value in reals):
        raise MeasureError(f"{path}:{number}: non-finite value")
    return integers + reals


def read_record(path, min_samples=MIN_SAMPLES):
    """Columns of a per-sample record as arrays keyed by column name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    number, header = lines[0]
    if tuple(header.split()) != COLUMNS:
        raise MeasureError(f"{path}:{number}: header must be "
                           f"{' '.join(COLUMNS)!r}, found "
                           f"{header.strip()[:60]!r}")

    rows = []
    for number, line in lines[1:]:
        row = parse_row(path, number, line)
        index, code = row[:INT_COLUMNS]
        if index != len(rows):
            raise MeasureError(f"{path}:{number}: index {index}, expected "
                               f"{len(rows)}")
        if not 0 <= code <= stream.CODE_MAX:
            raise MeasureError(f"{path}:{number}: code {code} outside 0 to "
                               f"{stream.CODE_MAX}")
        rows.append(row)
    if len(rows) < min_samples:
        raise MeasureError(f"{path}: {len(rows)} samples, at least "
                           f"{min_samples} needed")

    columns = list(zip(*rows))
    record = {name: np.array(values, dtype=int)
              for name, values in zip(COLUMNS[:INT_COLUMNS], columns)}
    record.update({name: np.array(values, dtype=float) for name, values in
                   zip(COLUMNS[INT_COLUMNS:], columns[INT_COLUMNS:])})
    return record


# ------------------------------------------------------------------------------
# Spur-free dynamic range
# ------------------------------------------------------------------------------
def sfdr(samples, tone_hz=stream.TONE_HZ, sample_rate=stream.SAMPLE_RATE,
         bandwidth=stream.BANDWIDTH, full_scale=stream.FULL_SCALE):
    """In-band SFDR in dBc of a coherent tone, with the largest spur."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_SAMPLES:
        raise MeasureError(f"SFDR needs a row of at least {MIN_SAMPLES} "
                           f"samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold a non-finite value")
    if np.ptp(samples) == 0:
        raise MeasureError("samples are constant and hold no tone")
    if not 0 < bandwidth < sample_rate / 2:
        raise MeasureError(f"bandwidth {bandwidth:.6g} Hz must lie between "
                           f"0 and half the sample rate")

    count = samples.size
    periods = tone_hz * count / sample_rate
    tone_bin = round(periods)
    if abs(periods - tone_bin) > COHERENCE_TOLERANCE:
        raise MeasureError(f"{tone_hz:.6g} Hz makes {periods:.6f} periods in "
                           f"{count} samples, a whole number is needed")

    # a band edge that falls on a bin keeps that bin despite rounding
    bin_hz = sample_rate / count
    last_bin = min(int(math.floor(bandwidth / bin_hz + 1e-9)), count // 2 - 1)
    if not DC_BINS <= tone_bin <= last_bin:
        raise MeasureError(f"tone bin {tone_bin} lies outside the search band "
                           f"(bins {DC_BINS} to {last_bin})")

    _, dbfs = stream.spectrum(samples, sample_rate, full_scale)
    power = 10.0 ** (dbfs / 10.0)

    def peak_power(center):
        return power[center - SIDE_BINS:center + SIDE_BINS + 1].sum()

    # Only local maxima count as spur peaks. Without that rule the skirt of
    # a spur just above the band or next to the tone guard would be read in
    # band at nearly its full level.
    candidates = [k for k in range(DC_BINS, last_bin + 1)
                  if abs(k - tone_bin) > TONE_GUARD_BINS
                  and power[k] >= power[k - 1] and power[k] >= power[k + 1]]
    if not candidates:
        raise MeasureError(f"no spur peak in bins {DC_BINS} to {last_bin}")
    spur_bin = max(candidates, key=lambda k: power[k])

    tone_power = peak_power(tone_bin)
    spur_dbc = 10.0 * math.log10(peak_power(spur_bin) / tone_power)
    return {
        "sfdr_dbc": -spur_dbc,
        "tone_dbfs": 10.0 * math.log10(tone_power),
        "spur_hz": spur_bin * bin_hz,
        "spur_dbc": spur_dbc,
        "samples": count,
        "bin_hz": bin_hz,
        "tone_bin": tone_bin,
        "spur_bin": spur_bin,
        "first_bin": DC_BINS,
        "last_bin": last_bin,
        "tone_guard_bins": TONE_GUARD_BINS,
    }


def record_levels(record):
    """Differential charge of each period of a record, in stream levels."""
    # Code D leaves (2 D - 31) unit charges in the differential, so one unit
    # charge per level gives the stream's full scale of 31 levels.
    level_charge = UNIT_AMPS / stream.SAMPLE_RATE
    return (record["charge_p"] - record["charge_n"]) / level_charge


def record_sfdr(path, skip=0, tone_hz=stream.TONE_HZ,
                sample_rate=stream.SAMPLE_RATE, bandwidth=stream.BANDWIDTH):
    """SFDR of the differential charge per period of a record file, from
    sample skip on."""
    levels = record_levels(read_record(path))
    if not 0 <= skip < levels.size:
        raise MeasureError(f"{path}: can't skip {skip} of {levels.size} samples")
    try:
        return sfdr(levels[skip:], tone_hz, sample_rate, bandwidth)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caldac.spectrum")
    parser.add_argument("record", help="per-sample record of the model bench")
    args = parser.parse_args(argv)

    try:
        figures = record_sfdr(args.record)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
