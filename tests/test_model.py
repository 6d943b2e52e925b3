# ==============================================================================
# test_model.py : tests of the caldac real-number model
# ==============================================================================

import pathlib

import numpy as np
import pytest

from caldac import model, stream

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 32.258e-6
TRIM_LSB = 16.13e-9

# Released on a falling edge, the reset passes two synchronizer edges and the
# clock gate opens on the next rising edge, 3.75 ns in all. CAL_DONE then
# rises after exactly 624 calibration clocks of 80 ns.
CAL_CLOCKS = 624 + 3.75 / 80.0


def error_pct(params, cell, code):
    reference = params["ref_out_amps"]
    return (model.cell_amps(params, cell, code) - reference) / reference * 100.0


def planted_params():
    """Cells 0 to 15 at +1 % and the rest at -1 %, trim elements off by 2 % sigma, 0.3 % comparator offset."""
    params = model.nominal_params()
    factors = [1.01 if cell < 16 else 0.99 for cell in range(model.UNITS)]
    params["unit_out_amps"] = [UNIT * factor for factor in factors]
    params["unit_park_amps"] = list(params["unit_out_amps"])
    spread = 1.0 + 0.02 * np.random.default_rng(7).standard_normal((model.UNITS, model.ELEMENTS))
    params["trim_element_amps"] = (np.array(params["trim_element_amps"]) * spread).tolist()
    offset = 0.003 * UNIT
    params["cmp_offset_amps"] = [offset, -offset]
    return params


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    params = model.nominal_params()
    return params, model.run(params, [], tmp_path_factory.mktemp("nominal"), seed=1, calibrate=True)


@pytest.fixture(scope="module")
def planted_run(tmp_path_factory):
    params = planted_params()
    return params, model.run(params, [], tmp_path_factory.mktemp("planted"), seed=1, calibrate=True)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
def test_nominal_calibration_clocks_and_trims(nominal_run):
    params, result = nominal_run
    assert result.figures["cal_clocks"] == pytest.approx(CAL_CLOCKS, abs=1e-6)
    assert sorted(result.trims) == list(range(model.UNITS))
    assert all(abs(code - model.MID_CODE) <= 2 for code in result.trims.values())
    assert all(result.trims[cell] == first + second + 1 for cell, (first, second) in result.passes.items())
    assert result.range_ends == []
    assert result.figures["trim_error_all_pct"] < 0.11
    assert result.figures["trim_error_all_pct"] == pytest.approx(model.trim_error_pct(params, result.trims),
                                                                 abs=2e-6)


def test_noiseless_nominal_trims_to_mid_code(tmp_path):
    # Pass 0 keeps trials up to +0.1 uA (search code 67, 6 trim LSB above mid
    # code), pass 1 below -0.1 uA (search code 60, 8 LSB below).
    params = model.nominal_params()
    params["cmp_noise_amps"] = 0.0
    result = model.run(params, [], tmp_path, seed=1, calibrate=True)
    assert set(result.passes.values()) == {(67, 60)}
    assert set(result.trims.values()) == {128}
    assert result.figures["trim_error_all_pct"] == 0.0


def test_planted_mismatch_trims_within_a_tenth_of_a_percent(planted_run):
    params, result = planted_run
    errors = [error_pct(params, cell, code) for cell, code in result.trims.items()]
    assert max(abs(error) for error in errors) < 0.1
    assert result.figures["trim_error_all_pct"] == pytest.approx(max(abs(error) for error in errors), abs=2e-6)
    assert result.range_ends == []


def test_chopping_removes_the_comparator_offset(planted_run):
    # Either pass alone, centred by half a search step, carries most of the
    # 0.3 % offset with its own sign.
    params, result = planted_run
    for cell, (first, second) in result.passes.items():
        assert error_pct(params, cell, 2 * first + 1) > 0.15
        assert error_pct(params, cell, 2 * second + 1) < -0.15
        assert abs(error_pct(params, cell, result.trims[cell])) < 0.1


def test_cells_beyond_the_trim_range_are_reported(tmp_path):
    params = model.nominal_params()
    params["unit_out_amps"][4] = UNIT * 1.08
    params["unit_park_amps"][4] = UNIT * 1.08
    params["unit_out_amps"][9] = UNIT * 0.92
    params["unit_park_amps"][9] = UNIT * 0.92
    result = model.run(params, [], tmp_path, seed=1, calibrate=True)
    assert sorted(result.range_ends) == [(4, 0, 0), (4, 1, 0), (9, 0, 127), (9, 1, 127)]
    assert result.trims[4] == 1
    assert result.trims[9] == 255


def test_calibration_beyond_the_clock_limit_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no CAL_DONE within 100 calibration clocks"):
        model.run(model.nominal_params(), [], tmp_path, seed=1, calibrate=True, cal_limit=100)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
STATIC_CODES = [0, 31, 5, 17, 17, 17, 30, 1]


def test_record_matches_the_static_equations(tmp_path):
    params = model.nominal_params()
    amps = [32e-6 + 0.05e-6 * cell for cell in range(model.UNITS)]
    params.update(unit_out_amps=amps, unit_park_amps=list(amps), bleed_p_amps=0.30e-3, bleed_n_amps=0.31e-3,
                  out_g_siemens=[2e-4, 6e-4], out_c_farads=[0.8e-12, 1.1e-12], on_delay_s=0.4e-9,
                  off_delay_s=0.6e-9)
    result = model.run(params, STATIC_CODES, tmp_path, seed=1, pre=len(STATIC_CODES))
    record = model.read_record(result.pre_record, len(STATIC_CODES))
    assert record["code"].tolist() == STATIC_CODES

    load, load_cap, period = 25.0, 2e-12, 2.5e-9
    g0, g1 = params["out_g_siemens"]
    c0, c1 = params["out_c_farads"]

    def side(cells, bleed):
        current = sum(amps[cell] for cell in cells) + bleed
        conductance = g0 + len(cells) * (g1 - g0) / 31
        volts = current / (1.0 / load + conductance)
        return current, conductance, c0 + len(cells) * (c1 - c0) / 31, volts

    # Row 0 follows a lead-in at its own code
    previous = STATIC_CODES[0]
    for row, code in enumerate(STATIC_CODES):
        on, off = set(range(code)), set(range(code, 31))
        was_on, was_off = set(range(previous)), set(range(previous, 31))
        for name, cells, earlier, bleed in (("p", on, was_on, 0.30e-3), ("n", off, was_off, 0.31e-3)):
            current, conductance, cap, volts = side(cells, bleed)
            _, _, cap_before, volts_before = side(earlier, bleed)
            delays = (-sum(amps[cell] for cell in cells - earlier) * 0.4e-9
                      + sum(amps[cell] for cell in earlier - cells) * 0.6e-9)
            charge = (current * period - (load_cap + cap) * volts + (load_cap + cap_before) * volts_before
                      + delays) / (1.0 + load * conductance)
            assert record[f"settled_{name}"][row] == pytest.approx(volts / load, rel=2e-9), (row, name)
            assert record[f"charge_{name}"][row] == pytest.approx(charge, rel=2e-9), (row, name)
        previous = code

    # A held code delivers its settled current over the whole period
    for row in (4, 5):
        assert record["charge_p"][row] == pytest.approx(record["settled_p"][row] * period, rel=2e-9)
        assert record["charge_n"][row] == pytest.approx(record["settled_n"][row] * period, rel=2e-9)


def test_latency_is_two_clocks(tmp_path):
    codes = [0, 0, 31, 0, 0]
    result = model.run(model.nominal_params(), codes, tmp_path, seed=1, pre=len(codes))
    assert model.LATENCY_CLOCKS == 2
    assert result.figures["latency_clocks"] == model.LATENCY_CLOCKS
    record = model.read_record(result.pre_record, len(codes))
    assert np.argmax(record["settled_p"]) == 2


def test_full_run_reduces_the_nonlinearity(tmp_path):
    codes = stream.codes(17000)
    result = model.run(planted_params(), codes, tmp_path, seed=5, pre=17000, calibrate=True, post=16000)
    pre = model.read_record(result.pre_record, 17000)
    post = model.read_record(result.post_record, 16000)
    assert np.array_equal(pre["code"], codes)
    assert np.array_equal(post["code"], codes[:16000])

    # Largest distance of the settled levels from their fitted line, in steps
    def inl_lsb(record):
        used = np.unique(record["code"])
        levels = np.array([(record["settled_p"] - record["settled_n"])[record["code"] == code][0]
                           for code in used])
        slope, intercept = np.polyfit(used, levels, 1)
        return np.max(np.abs(levels - slope * used - intercept)) / slope

    assert inl_lsb(post) < inl_lsb(pre) / 3


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_parameter_fails_in_python(tmp_path):
    params = model.nominal_params()
    del params["cmp_noise_corr"]
    with pytest.raises(model.ModelError, match="missing model parameters: cmp_noise_corr"):
        model.run(params, [], tmp_path, seed=1, calibrate=True)


def test_missing_parameter_fails_in_the_bench(tmp_path):
    path = model.write_params(model.nominal_params(), tmp_path / model.PARAMS_FILE)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("dut.ref_park_amps ")]
    path.write_text("\n".join(lines) + "\n")
    image = model.compile_model(tmp_path)
    with pytest.raises(model.ModelError, match="ref_park_amps is not set"):
        model.simulate(image)


@pytest.mark.parametrize("name, value, message", [
    ("cmp_sense_tau_s", float("nan"), "not finite"),
    ("out_g_siemens", [1e-7], "shape"),
    ("load_ohms", 0.0, "positive"),
    ("cmp_noise_corr", 1.0, "between -1 and 1"),
    ("cmp_latch_delay_s", 8e-9, "below"),
])
def test_bad_parameter_fails(tmp_path, name, value, message):
    params = model.nominal_params()
    params[name] = value
    with pytest.raises(model.ModelError, match=message):
        model.write_params(params, tmp_path / model.PARAMS_FILE)


def test_unknown_parameter_fails(tmp_path):
    params = model.nominal_params()
    params["load_henries"] = 1e-9
    with pytest.raises(model.ModelError, match="unknown model parameters: load_henries"):
        model.write_params(params, tmp_path / model.PARAMS_FILE)


@pytest.mark.parametrize("codes, pre, message", [
    ([0, 32, 5], 3, "0 to 31"),
    ([0, 1.5], 2, "integers"),
    ([0, 1, 2], 4, "4 samples requested from 3 codes"),
])
def test_bad_codes_fail(tmp_path, codes, pre, message):
    with pytest.raises(model.ModelError, match=message):
        model.run(model.nominal_params(), codes, tmp_path, seed=1, pre=pre)


@pytest.mark.parametrize("case, message", [
    ("model_record_garbled.txt", ":3: not a number"),
    ("model_record_no_header.txt", ":1: header"),
    ("model_record_nonfinite.txt", ":3: non-finite"),
])
def test_bad_record_fails(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_record(CASES / case)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_record(tmp_path / "nothing.txt")


def test_record_of_another_length_fails(tmp_path):
    rows = [f"{index} {code} 3.2e-04 7.1e-04 8.0e-13 1.8e-12" for index, code in enumerate((3, 4, 5))]
    path = tmp_path / "record.txt"
    path.write_text("index code settled_p settled_n charge_p charge_n\n" + "\n".join(rows) + "\n")
    assert model.read_record(path, 3)["code"].tolist() == [3, 4, 5]
    with pytest.raises(model.ModelError, match="holds 3 rows, expected 4"):
        model.read_record(path, 4)


def test_unparsed_bench_line_fails():
    with pytest.raises(model.ModelError, match="unparsed line"):
        model.parse("latency_clocks = 2\nWARNING: something odd\nend of caldac_model_tb\n")


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(model.ModelError, match="not finite"):
        model.parse("trim_error_all_pct = nan\nend of caldac_model_tb\n")
