# ==============================================================================
# test_recal.py : tests of the held-trim temperature run
# ==============================================================================

import math
import pathlib
import shutil

import pytest

from caldac import model, recal
from caldac.recal import RecalError

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 32.258e-6
TRIM_LSB = 16.13e-9
MID_TRIMS = {cell: model.MID_CODE for cell in range(model.UNITS)}


def scaled(params, cell, factor):
    """A copy of params with one cell's output current scaled."""
    copy = dict(params)
    copy["unit_out_amps"] = list(params["unit_out_amps"])
    copy["unit_out_amps"][cell] *= factor
    return copy


def flat(value, cell=None, other=0.0):
    """Errors of the 31 cells, value at one cell (or every cell) and other elsewhere."""
    return [value if cell is None or k == cell else other for k in range(model.UNITS)]


# ------------------------------------------------------------------------------
# Header at another temperature
# ------------------------------------------------------------------------------
def test_header_rewrite_changes_only_the_temp_line():
    text = (CASES / "recal_header.spice").read_text()
    cold = recal.header_at(text, -40)
    before, after = text.splitlines(), cold.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [(".temp 27", ".temp -40")]
    assert recal.header_temp(text) == 27
    assert recal.header_temp(cold) == -40


def test_header_without_temp_line_fails():
    text = (CASES / "recal_header_no_temp.spice").read_text()
    with pytest.raises(RecalError, match="0 .temp lines, expected one"):
        recal.header_at(text, 85)
    with pytest.raises(RecalError, match="0 .temp lines"):
        recal.header_temp(text)


def test_header_with_two_temp_lines_fails():
    text = (CASES / "recal_header_two_temps.spice").read_text()
    with pytest.raises(RecalError, match="2 .temp lines, expected one"):
        recal.header_at(text, -40)


def test_header_temp_that_is_no_number_fails():
    with pytest.raises(RecalError, match="holds no number"):
        recal.header_temp((CASES / "recal_header_bad_temp.spice").read_text())


def test_corner_temperature_must_match_the_header(monkeypatch):
    text = (CASES / "recal_header.spice").read_text()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert recal.own_temperature(text) == 27
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(RecalError, match="header's .temp is 27, SIGNOFF_TEMP is 85"):
        recal.own_temperature(text)
    monkeypatch.setenv("SIGNOFF_TEMP", "")
    with pytest.raises(RecalError, match="is not a number"):
        recal.own_temperature(text)


def test_temperature_tags():
    assert [recal.temp_tag(temp) for temp in (-40, 27, 85, 12.5)] == ["m40", "27", "85", "12p5"]


# ------------------------------------------------------------------------------
# Errors against the reference
# ------------------------------------------------------------------------------
def test_nominal_cells_at_mid_code_have_no_error():
    assert recal.cell_errors(model.nominal_params(), MID_TRIMS) == [0.0] * model.UNITS


def test_error_follows_the_cell_current_and_its_trim():
    params = scaled(model.nominal_params(), 3, 1.001)
    trims = dict(MID_TRIMS)
    trims[7] = model.MID_CODE + 1
    errors = recal.cell_errors(params, trims)
    assert errors[3] == pytest.approx(0.001, rel=1e-9)
    assert errors[7] == pytest.approx(TRIM_LSB / UNIT, rel=1e-9)
    assert errors[0] == 0.0


def test_error_is_taken_against_the_reference_of_its_own_temperature():
    params = model.nominal_params()
    params["ref_out_amps"] = UNIT * 1.002
    errors = recal.cell_errors(params, MID_TRIMS)
    assert errors == pytest.approx([1 / 1.002 - 1] * model.UNITS, rel=1e-9)


def test_trims_of_too_few_cells_fail():
    trims = dict(MID_TRIMS)
    del trims[30]
    with pytest.raises(RecalError, match="trims of 30 cells, expected 31"):
        recal.cell_errors(model.nominal_params(), trims)


# ------------------------------------------------------------------------------
# Drift per kelvin and step to the limit
# ------------------------------------------------------------------------------
def test_drift_from_the_parameters_of_each_temperature():
    nominal = model.nominal_params()
    params = {27: nominal, -40: scaled(nominal, 5, 1.00134), 85: scaled(nominal, 9, 0.99942)}
    errors = {temp: recal.cell_errors(values, MID_TRIMS) for temp, values in params.items()}
    rates = {(temp, cell): rate for temp, cell, rate in recal.drift_rates(errors, 27)}
    assert len(rates) == 2 * model.UNITS
    assert rates[(-40, 5)] == pytest.approx(0.00134 / 67, rel=1e-6)
    assert rates[(85, 9)] == pytest.approx(-0.00058 / 58, rel=1e-6)
    assert rates[(85, 5)] == 0.0

    figures = recal.recal_figures(errors, 27)
    assert figures["error_own_pct"] == 0.0
    assert figures["error_m40_pct"] == pytest.approx(0.134, rel=1e-6)
    assert figures["error_85_pct"] == pytest.approx(0.058, rel=1e-6)
    assert figures["drift_pct_per_k"] == pytest.approx(0.134 / 67, rel=1e-6)
    assert figures["recal_step_k"] == pytest.approx(0.25 / (0.134 / 67), rel=1e-6)


def test_drift_is_per_kelvin_of_the_step_from_the_own_temperature():
    errors = {-40: flat(0.0), 27: flat(0.0006, cell=2), 85: flat(0.0012, cell=2)}
    rates = {(temp, cell): rate for temp, cell, rate in recal.drift_rates(errors, -40)}
    assert rates[(27, 2)] == pytest.approx(0.0006 / 67)
    assert rates[(85, 2)] == pytest.approx(0.0012 / 125)
    assert sorted(recal.recal_figures(errors, -40)) == [
        "drift_pct_per_k", "error_27_pct", "error_85_pct", "error_own_pct", "recal_step_k"]


def test_step_counts_the_residual_with_its_sign():
    # 0.05 % residual, 0.002 %/K towards it or away from it
    assert recal.step_to_limit(0.0005, 0.00002, 0.0025) == pytest.approx(100.0)
    assert recal.step_to_limit(0.0005, -0.00002, 0.0025) == pytest.approx(150.0)
    assert recal.step_to_limit(-0.0005, -0.00002, 0.0025) == pytest.approx(100.0)
    assert recal.step_to_limit(0.0005, 0.0, 0.0025) == math.inf
    assert recal.step_to_limit(0.0026, -0.00002, 0.0025) == 0.0


def test_worst_cell_sets_the_step():
    # cell 4 has the larger drift, cell 11 the larger residual in the drift's direction
    own = flat(0.0, other=0.0)
    own[11] = 0.0015
    cold = list(own)
    cold[4] = 0.0013
    cold[11] = 0.0015 + 0.0006
    errors = {27: own, -40: cold, 85: list(own)}
    figures = recal.recal_figures(errors, 27)
    assert figures["error_own_pct"] == pytest.approx(0.15)
    assert figures["error_m40_pct"] == pytest.approx(0.21)
    assert figures["drift_pct_per_k"] == pytest.approx(0.13 / 67)
    assert figures["recal_step_k"] == pytest.approx((0.25 - 0.15) / (0.06 / 67))


def test_no_drift_at_all_fails():
    errors = {temp: flat(0.001) for temp in (-40, 27, 85)}
    with pytest.raises(RecalError, match="no cell drifts"):
        recal.recal_figures(errors, 27)


def test_only_the_own_temperature_fails():
    with pytest.raises(RecalError, match="no temperature besides"):
        recal.drift_rates({27: flat(0.001)}, 27)


# ------------------------------------------------------------------------------
# Command bench without its environment
# ------------------------------------------------------------------------------
def test_bench_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert recal.main([]) == 2
    assert capsys.readouterr().err.startswith("error: SIGNOFF_DIR is not set")


def test_bench_without_its_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert recal.main([]) == 2
    assert "error: SIGNOFF_HEADER does not name a file" in capsys.readouterr().err


def test_bench_refuses_arguments(capsys):
    assert recal.main(["--out", "build/recal"]) == 2
    assert "unknown arguments" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Summary of the runs
# ------------------------------------------------------------------------------
def place_run(out, corner, sample, log, header="recal_header.spice"):
    folder = out / corner / "spec" / "recal" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "command.log")
    shutil.copy(CASES / header, folder / "header.spice")


def summary_rows(text):
    return {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()
            if line.startswith("tt_")}


def test_summary_of_passing_runs(tmp_path):
    for sample in (1, 2, 3):
        place_run(tmp_path, "tt_1v80_27c", sample, "recal_run_ok.log")
    text, failed = recal.summary(tmp_path, ["tt_1v80_27c"])
    assert failed == []
    rows = summary_rows(text)
    assert rows[("tt_1v80_27c", "2")] == ["ok", "0.0712", "0.2034", "-", "0.1588", "0.00231", "61.4"]
    assert "smallest recal_step_k: 61.4 K (tt_1v80_27c sample 1)" in text
    assert "runs failed: 0 of 3" in text


def test_summary_lists_every_failed_run(tmp_path):
    place_run(tmp_path, "tt_1v80_27c", 1, "recal_run_error.log")
    place_run(tmp_path, "tt_1v80_27c", 2, "recal_run_cut.log")
    place_run(tmp_path, "ss_1v62_m40c", 1, "recal_run_ok.log", header="recal_header_m40.spice")
    text, failed = recal.summary(tmp_path, ["tt_1v80_27c", "ss_1v62_m40c"], samples=2)
    assert failed == [
        "tt_1v80_27c sample 1: error: /tmp/blocks_m40/array.sp: ngspice exit 1, "
        "see /tmp/blocks_m40/array.log",
        "tt_1v80_27c sample 2: printed no error_85_pct, drift_pct_per_k, recal_step_k",
        # a run at -40 C must print error_27_pct
        "ss_1v62_m40c sample 1: printed no error_27_pct",
        "ss_1v62_m40c sample 2: no command log "
        f"{tmp_path}/ss_1v62_m40c/spec/recal/ss_1v62_m40c_sample_2/command.log"]
    assert "runs failed: 4 of 4" in text
    assert "smallest" not in text


def test_summary_fails_a_run_that_prints_nan(tmp_path):
    place_run(tmp_path, "tt_1v80_27c", 1, "recal_run_garbled.log")
    _, failed = recal.summary(tmp_path, ["tt_1v80_27c"], samples=1)
    assert failed == ["tt_1v80_27c sample 1: printed no error_85_pct"]


def test_summary_takes_the_failures_that_signoff_reports(tmp_path):
    for sample in (1, 2, 3):
        place_run(tmp_path, "tt_1v80_27c", sample, "recal_run_ok.log")
    shutil.copy(CASES / "recal_sim_failed.log", tmp_path / "tt_1v80_27c.log")
    _, failed = recal.summary(tmp_path, ["tt_1v80_27c"])
    # signoff names sample 2 and counts two, so the other runs can't be told apart
    assert failed == [
        "tt_1v80_27c sample 1: signoff sim reported 2 failed runs",
        "tt_1v80_27c sample 2: the command of bench recal exited with 2: error: planted",
        "tt_1v80_27c sample 3: signoff sim reported 2 failed runs"]


def test_summary_takes_a_failure_that_names_no_run(tmp_path):
    for sample in (1, 2, 3):
        place_run(tmp_path, "tt_1v80_27c", sample, "recal_run_ok.log")
    shutil.copy(CASES / "recal_sim_unnamed.log", tmp_path / "tt_1v80_27c.log")
    _, failed = recal.summary(tmp_path, ["tt_1v80_27c"])
    assert len(failed) == 3


def test_summary_fails_a_run_without_its_header(tmp_path):
    place_run(tmp_path, "tt_1v80_27c", 1, "recal_run_ok.log", header="recal_header_no_temp.spice")
    _, failed = recal.summary(tmp_path, ["tt_1v80_27c"], samples=1)
    assert failed == ["tt_1v80_27c sample 1: header of the run: the header holds 0 .temp lines, "
                      "expected one"]


def test_summary_command_writes_its_file_and_exits_on_failure(tmp_path, capsys):
    place_run(tmp_path, "tt_1v80_27c", 1, "recal_run_ok.log")
    place_run(tmp_path, "tt_1v80_27c", 2, "recal_run_error.log")
    code = recal.main(["summary", "--out", str(tmp_path), "--samples", "2", "tt_1v80_27c"])
    assert code == 1
    text = (tmp_path / "summary.txt").read_text()
    assert text == capsys.readouterr().out
    assert "runs failed: 1 of 2" in text

    (tmp_path / "tt_1v80_27c" / "spec" / "recal" / "tt_1v80_27c_sample_2" / "command.log").write_text(
        (CASES / "recal_run_ok.log").read_text())
    assert recal.main(["summary", "--out", str(tmp_path), "--samples", "2", "tt_1v80_27c"]) == 0
