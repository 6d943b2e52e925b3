# ==============================================================================
# test_spectrum.py : tests of the record reader and the in-band SFDR
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from caldac import measure, spectrum, stream

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
COUNT = stream.COHERENT_LENGTH
TONE_BIN = 61
BLEED_AMPS = 0.31e-3
PERIOD = 1 / stream.SAMPLE_RATE


# ------------------------------------------------------------------------------
# Synthetic signals and records
# ------------------------------------------------------------------------------
def sine(bin_number, dbfs, phase=0.0, count=COUNT):
    amplitude = stream.FULL_SCALE * 10 ** (dbfs / 20)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bin_number * n / count + phase)


def tone_with_spurs(*spurs):
    """Tone at -1 dBFS in bin 61, plus (bin, dBc) spurs at their own phases."""
    signal = sine(TONE_BIN, stream.TONE_DBFS)
    for number, (bin_number, dbc) in enumerate(spurs):
        signal += sine(bin_number, stream.TONE_DBFS + dbc, phase=0.7 + number)
    return signal


def write_record(path, codes, bleed=BLEED_AMPS):
    codes = np.asarray(codes)
    settled_p = codes * measure.UNIT_AMPS + bleed
    settled_n = (stream.CODE_MAX - codes) * measure.UNIT_AMPS + bleed
    lines = ["index code settled_p settled_n charge_p charge_n"]
    for index, row in enumerate(zip(codes, settled_p, settled_n,
                                    settled_p * PERIOD, settled_n * PERIOD)):
        lines.append(f"{index:5d} {row[0]:3d}  " +
                     "  ".join(f"{value:.12e}" for value in row[1:]))
    path.write_text("\n".join(lines) + "\n")
    return path


def warm_levels(count, warm_up=1000):
    return stream.levels(warm_up + count)[warm_up:]


# ------------------------------------------------------------------------------
# Known tones and spurs
# ------------------------------------------------------------------------------
def test_spur_at_minus_70_dbc_reads_back():
    figures = spectrum.sfdr(tone_with_spurs((183, -70.0)))
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.1)
    assert figures["spur_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert figures["tone_dbfs"] == pytest.approx(-1.0, abs=0.01)
    assert figures["spur_hz"] == pytest.approx(18.3e6, abs=1.0)
    assert figures["bin_hz"] == pytest.approx(100e3)
    assert figures["samples"] == COUNT
    assert figures["last_bin"] == 200


def test_doubled_spur_amplitude_reads_6_db_higher():
    base = tone_with_spurs((122, -70.0))
    doubled = base + sine(122, stream.TONE_DBFS - 70.0, phase=0.7)
    assert spectrum.sfdr(doubled)["sfdr_dbc"] == pytest.approx(63.98, abs=0.1)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-70.0, -76.0),
                                               (-76.0, -70.0)])
def test_larger_of_two_spurs_is_reported(low_dbc, high_dbc):
    figures = spectrum.sfdr(tone_with_spurs((122, low_dbc), (183, high_dbc)))
    larger_bin = 122 if low_dbc > high_dbc else 183
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.1)
    assert figures["spur_bin"] == larger_bin
    assert figures["spur_hz"] == pytest.approx(larger_bin * 100e3, abs=1.0)


def test_spur_on_the_band_edge_counts():
    figures = spectrum.sfdr(tone_with_spurs((150, -85.0), (200, -75.0)))
    assert figures["spur_hz"] == pytest.approx(20e6, abs=1.0)
    assert figures["sfdr_dbc"] == pytest.approx(75.0, abs=0.1)


@pytest.mark.parametrize("bin_number", [201, 250, 2, TONE_BIN + 2],
                         ids=["above_band", "far_above_band", "dc_bins",
                              "tone_guard"])
def test_spur_outside_the_search_does_not_count(bin_number):
    figures = spectrum.sfdr(tone_with_spurs((150, -80.0),
                                            (bin_number, -50.0)))
    assert figures["spur_bin"] == 150
    assert figures["sfdr_dbc"] == pytest.approx(80.0, abs=0.1)


def test_dc_offset_does_not_count():
    figures = spectrum.sfdr(tone_with_spurs((150, -80.0)) + 5.0)
    assert figures["spur_bin"] == 150
    assert figures["sfdr_dbc"] == pytest.approx(80.0, abs=0.1)


# ------------------------------------------------------------------------------
# Rejected signals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("signal, options", [
    (sine(TONE_BIN, -1.0), {"tone_hz": 6.15e6}),
    (sine(TONE_BIN, -1.0)[:-1], {}),
    (np.where(np.arange(COUNT) == 1234, np.nan, sine(TONE_BIN, -1.0)), {}),
    (sine(TONE_BIN, -1.0), {"tone_hz": 30e6}),
    (sine(TONE_BIN, -1.0), {"bandwidth": 200e6}),
    (sine(1, -1.0, count=32), {"tone_hz": 12.5e6}),
    (np.full(COUNT, 3.0), {}),
], ids=["non_coherent", "one_sample_short", "nan_sample", "tone_above_band",
        "band_at_nyquist", "too_few_samples", "constant"])
def test_bad_signal_is_rejected(signal, options):
    with pytest.raises(measure.MeasureError):
        spectrum.sfdr(signal, **options)


# ------------------------------------------------------------------------------
# Record reader
# ------------------------------------------------------------------------------
def test_record_reads_its_columns(tmp_path):
    codes = stream.codes(100)
    record = spectrum.read_record(write_record(tmp_path / "record.txt", codes))
    assert sorted(record) == sorted(spectrum.COLUMNS)
    assert record["index"].tolist() == list(range(100))
    assert np.array_equal(record["code"], codes)
    assert record["code"].dtype.kind == "i"
    assert np.allclose(record["charge_p"], record["settled_p"] * PERIOD,
                       rtol=1e-9)


@pytest.mark.parametrize("name, message", [
    ("record_empty.txt", "empty file"),
    ("record_wrong_header.txt", ":1: header"),
    ("record_short_row.txt", ":8: 5 fields"),
    ("record_garbled.txt", ":10: not a number"),
    ("record_nonfinite.txt", ":11: non-finite"),
    ("record_skipped_index.txt", ":7: index 6, expected 5"),
    ("record_code_range.txt", ":6: code 32"),
    ("record_too_short.txt", "20 samples"),
])
def test_bad_record_is_rejected(name, message):
    with pytest.raises(measure.MeasureError, match=message) as error:
        spectrum.read_record(CASES / name)
    assert name in str(error.value)


def test_missing_record_is_rejected(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        spectrum.read_record(tmp_path / "record.txt")


# ------------------------------------------------------------------------------
# Ideal shaped stream
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("count", [COUNT, 4 * COUNT])
def test_ideal_stream_sfdr(count):
    figures = spectrum.sfdr(warm_levels(count))
    value = figures["sfdr_dbc"]
    assert value > 70.0, f"SFDR {value:.2f} dBc at {count} samples"
    assert figures["tone_dbfs"] == pytest.approx(-1.0, abs=0.02)


def test_record_of_the_ideal_stream(tmp_path):
    levels = warm_levels(COUNT)
    path = write_record(tmp_path / "record.txt", stream.level_to_code(levels))
    figures = spectrum.record_sfdr(path)
    assert figures["tone_dbfs"] == pytest.approx(-1.0, abs=0.02)
    assert figures["sfdr_dbc"] == pytest.approx(
        spectrum.sfdr(levels)["sfdr_dbc"], abs=1e-6)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_prints_figures(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt",
                        stream.level_to_code(warm_levels(COUNT)))
    assert spectrum.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["sfdr_dbc"]) > 70.0
    assert float(figures["tone_dbfs"]) == pytest.approx(-1.0, abs=0.02)


def test_command_fails_on_a_bad_record():
    result = subprocess.run(
        [sys.executable, "-m", "caldac.spectrum",
         str(CASES / "record_garbled.txt")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("error: ")
    assert "record_garbled.txt:10" in result.stderr
