# ==============================================================================
# test_measure.py : tests of the conversion and settling measurements
# ==============================================================================

import pathlib

import numpy as np
import pytest

from caldac import measure, post, stimulus

CASES = pathlib.Path(__file__).parent / "cases"
LSB = measure.LSB_AMPS
UNIT = measure.UNIT_AMPS


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def write_wrdata(path, time, outp, outn, **extra):
    names = ["time", "i_outp", "i_outn"] + list(extra)
    columns = [time, outp, outn] + list(extra.values())
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row)
              for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def whole_wave(meta, errors=None, scale=1.0, shift=0, step=10e-12):
    """Outputs with code k changing in 0.2 ns from 0.5 ns after edge k+1."""
    codes = np.array(meta["codes"])
    t0, period = meta["t0"], meta["period"]
    time = np.arange(0.0, meta["t_stop"] + step / 2, step)
    edges = t0 + (np.arange(codes.size) + 1 + shift) * period + 0.5e-9
    current = np.full(time.size, measure.ideal_amps(codes[0]) * scale)
    for k, edge in enumerate(edges):
        target = measure.ideal_amps(codes[k]) * scale
        if errors and k in errors:
            target += errors[k] * LSB
        previous = current[np.searchsorted(time, edge) - 1]
        ramp = np.clip((time - edge) / 0.2e-9, 0.0, 1.0)
        current = np.where(time >= edge, previous + ramp * (target - previous),
                           current)
    common = 0.5e-3
    return {"time": time, "i_outp": common + current / 2,
            "i_outn": common - current / 2}


def step_wave(meta, delay=0.3e-9, tau_rise=0.1e-9, tau_fall=0.1e-9,
              step=2e-12, amplitude=1.0):
    time = np.arange(0.0, meta["t_stop"] + step / 2, step)
    current = np.full(time.size, measure.ideal_amps(0) * amplitude)
    for item in meta["steps"]:
        target = measure.ideal_amps(item["code_after"]) * amplitude
        start = item["time"] + delay
        tau = tau_rise if item["code_after"] > item["code_before"] else tau_fall
        previous = current[np.searchsorted(time, start) - 1]
        response = previous + (target - previous) * (
            1 - np.exp(-np.clip(time - start, 0, None) / tau))
        current = np.where(time >= start, response, current)
    return {"time": time, "i_outp": 0.5e-3 + current / 2,
            "i_outn": 0.5e-3 - current / 2}


def expected_settle(delay, tau):
    return (delay + tau * np.log(2e-3 / (0.5 * LSB))) * 1e9


@pytest.fixture(scope="module")
def whole_meta():
    return stimulus.whole().meta


@pytest.fixture(scope="module")
def step_meta():
    return stimulus.step().meta


# ------------------------------------------------------------------------------
# Conversion error
# ------------------------------------------------------------------------------
def test_ideal_output_has_no_error(whole_meta):
    figures = measure.conversion(whole_wave(whole_meta), whole_meta)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["offset_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("errors, worst, value", [
    ({40: 0.30, 70: -0.20}, 40, 0.30),
    ({40: 0.20, 70: -0.30}, 70, 0.30),
])
def test_worst_sample_in_both_orders(whole_meta, errors, worst, value):
    figures = measure.conversion(whole_wave(whole_meta, errors), whole_meta)
    assert figures["worst_sample"] == worst
    assert figures["error_lsb"] == pytest.approx(value, abs=1e-6)


def test_warm_up_samples_are_not_judged(whole_meta):
    figures = measure.conversion(whole_wave(whole_meta, {2: 3.0}), whole_meta)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_double_gain_is_caught(whole_meta):
    figures = measure.conversion(whole_wave(whole_meta, scale=2.0),
                                 whole_meta)
    codes = np.array(whole_meta["codes"][4:])
    assert figures["gain"] == pytest.approx(2.0, rel=1e-6)
    assert figures["error_lsb"] == pytest.approx(
        np.max(np.abs(2 * codes - 31)) / 2, rel=1e-6)


def test_swapped_outputs_are_caught(whole_meta):
    wave = whole_wave(whole_meta)
    wave["i_outp"], wave["i_outn"] = wave["i_outn"], wave["i_outp"]
    figures = measure.conversion(wave, whole_meta)
    assert figures["gain"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["error_lsb"] > 20


def test_one_period_early_output_is_caught(whole_meta):
    figures = measure.conversion(whole_wave(whole_meta, shift=-1), whole_meta)
    assert figures["error_lsb"] >= 1.0


def test_offset_is_reported_in_lsb(whole_meta):
    wave = whole_wave(whole_meta)
    wave["i_outp"] = wave["i_outp"] + 0.25 * LSB
    figures = measure.conversion(wave, whole_meta)
    assert figures["offset_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["error_lsb"] == pytest.approx(0.25, abs=1e-6)


def test_sample_beyond_the_data_fails(whole_meta):
    wave = whole_wave(whole_meta)
    keep = wave["time"] < whole_meta["sample_times"][-1] - 1e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.conversion(short, whole_meta)


def test_sparse_data_fails(whole_meta):
    wave = whole_wave(whole_meta, step=1e-9)
    with pytest.raises(measure.MeasureError, match="time step"):
        measure.conversion(wave, whole_meta)


def test_metadata_without_codes_fails(whole_meta):
    meta = dict(whole_meta)
    del meta["codes"]
    with pytest.raises(measure.MeasureError, match="codes"):
        measure.conversion(whole_wave(whole_meta), meta)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_first_order_step_settles_on_time(step_meta):
    figures = measure.settling(step_wave(step_meta), step_meta)
    expected = expected_settle(0.3e-9, 0.1e-9)
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.003)
    assert figures["settle_rise_ns"] == pytest.approx(expected, abs=0.003)
    assert figures["settle_fall_ns"] == pytest.approx(expected, abs=0.003)


@pytest.mark.parametrize("tau_rise, tau_fall", [(0.1e-9, 0.2e-9),
                                                (0.2e-9, 0.1e-9)])
def test_worst_direction_in_both_orders(step_meta, tau_rise, tau_fall):
    figures = measure.settling(
        step_wave(step_meta, tau_rise=tau_rise, tau_fall=tau_fall), step_meta)
    rise = expected_settle(0.3e-9, tau_rise)
    fall = expected_settle(0.3e-9, tau_fall)
    assert figures["settle_rise_ns"] == pytest.approx(rise, abs=0.003)
    assert figures["settle_fall_ns"] == pytest.approx(fall, abs=0.003)
    assert figures["settle_ns"] == pytest.approx(max(rise, fall), abs=0.003)


def test_late_glitch_sets_the_settling_time(step_meta):
    wave = step_wave(step_meta)
    edge = step_meta["steps"][0]["time"]
    glitch = (wave["time"] > edge + 1.2e-9) & (wave["time"] < edge + 1.25e-9)
    wave["i_outp"] = np.where(glitch, wave["i_outp"] + LSB, wave["i_outp"])
    figures = measure.settling(wave, step_meta)
    assert figures["settle_rise_ns"] == pytest.approx(1.25, abs=0.003)
    assert figures["settle_fall_ns"] == pytest.approx(
        expected_settle(0.3e-9, 0.1e-9), abs=0.003)


def test_output_that_never_settles_reports_the_hold(step_meta):
    # drift of 0.2 mA/ns over the last 2 ns of the rising hold
    wave = step_wave(step_meta)
    item = step_meta["steps"][0]
    start = item["until"] - 2e-9
    hold = (wave["time"] > start) & (wave["time"] <= item["until"])
    drift = 0.2e-3 / 1e-9 * (wave["time"] - start)
    wave["i_outp"] = np.where(hold, wave["i_outp"] + drift, wave["i_outp"])
    figures = measure.settling(wave, step_meta)
    assert figures["settle_rise_ns"] == pytest.approx(
        (item["until"] - item["time"]) * 1e9, abs=1e-6)


def test_swapped_edge_fails(step_meta):
    meta = dict(step_meta)
    meta["steps"] = [dict(item) for item in step_meta["steps"]]
    for item in meta["steps"]:
        item["code_before"], item["code_after"] = (item["code_after"],
                                                   item["code_before"])
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.settling(step_wave(step_meta), meta)


def test_output_that_does_not_move_fails(step_meta):
    wave = step_wave(step_meta, amplitude=0.0)
    with pytest.raises(measure.MeasureError, match="moved"):
        measure.settling(wave, step_meta)


def test_step_beyond_the_data_fails(step_meta):
    wave = step_wave(step_meta)
    keep = wave["time"] < step_meta["steps"][1]["until"] - 1e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.settling(short, step_meta)


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_nonfinite.txt", "non-finite"),
    ("wrdata_no_outn.txt", "missing column i_outn"),
    ("wrdata_no_header.txt", "header"),
    ("wrdata_backwards.txt", "backwards"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_good_short.txt", "points"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_wrdata_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / case, ["i_outp", "i_outn"])


def test_reader_takes_columns_by_name(tmp_path):
    path = tmp_path / "out.txt"
    time = np.arange(20) * 1e-10
    write_wrdata(path, time, np.full(20, 1e-3), np.full(20, 2e-3))
    data = measure.read_wrdata(path, ["i_outn"])
    assert data["i_outn"] == pytest.approx(np.full(20, 2e-3))
    assert data["time"] == pytest.approx(time)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
@pytest.fixture
def step_files(tmp_path, step_meta):
    fragment = stimulus.step()
    fragment.write(tmp_path)
    # the load lags the pin, so the two readings differ on purpose
    load = step_wave(step_meta, step=5e-12)
    pin = step_wave(step_meta, delay=0.2e-9, step=5e-12)
    write_wrdata(tmp_path / "step_out.txt", load["time"], load["i_outp"],
                 load["i_outn"], i_pinp=pin["i_outp"], i_pinn=pin["i_outn"])
    return tmp_path


def test_post_prints_figures(step_files, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(step_files))
    assert post.main(["step", "--meta", str(step_files / "step.json")]) == 0
    lines = dict(line.split(" = ") for line in
                 capsys.readouterr().out.splitlines())
    assert float(lines["settle_ns"]) == pytest.approx(
        expected_settle(0.3e-9, 0.1e-9), abs=0.005)
    assert float(lines["settle_pin_ns"]) == pytest.approx(
        expected_settle(0.2e-9, 0.1e-9), abs=0.005)


def test_post_without_pin_columns_fails(step_files, step_meta, capsys):
    wave = step_wave(step_meta, step=5e-12)
    write_wrdata(step_files / "step_out.txt", wave["time"], wave["i_outp"],
                 wave["i_outn"])
    assert post.main(["step", "--data", str(step_files / "step_out.txt"),
                      "--meta", str(step_files / "step.json")]) != 0
    assert "missing column i_pinp" in capsys.readouterr().err


def test_post_without_run_folder_fails(step_files, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["step", "--meta", str(step_files / "step.json")]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_with_missing_output_fails(step_files, monkeypatch, capsys):
    (step_files / "step_out.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(step_files))
    assert post.main(["step", "--meta", str(step_files / "step.json")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_post_with_other_bench_metadata_fails(step_files, capsys):
    stimulus.whole().write(step_files)
    assert post.main(["step", "--data", str(step_files / "step_out.txt"),
                      "--meta", str(step_files / "whole.json")]) != 0
    assert "describes bench" in capsys.readouterr().err


def test_post_with_stale_fragment_fails(step_files, capsys):
    fragment = step_files / "step.spice"
    fragment.write_text(fragment.read_text() + "* edited\n")
    assert post.main(["step", "--data", str(step_files / "step_out.txt"),
                      "--meta", str(step_files / "step.json")]) != 0
    assert "does not match" in capsys.readouterr().err
