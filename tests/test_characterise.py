# ==============================================================================
# test_characterise.py : tests of the block-simulation readers
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from caldac import characterise, measure, model, stimulus
from caldac.characterise import CharacteriseError

CASES = pathlib.Path(__file__).parent / "cases"
UNARY_AMPS = 516e-9
TRIM_LSB = 16.1e-9
BLEED_AMPS = 0.304e-3


def write_table(path, header, columns, form="%.12e"):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt=form, header=" ".join(header), comments="")
    return path


# ------------------------------------------------------------------------------
# Tables and printed figures
# ------------------------------------------------------------------------------
def test_table_reads_its_columns():
    data = characterise.read_columns(CASES / "char_good.txt", ["i_p", "i_ref"], 4)
    assert sorted(data) == ["i_p", "i_ref", "sweep"]
    assert data["sweep"].tolist() == [-1.0, 0.0, 1.0, 2.0]
    assert data["i_p"][1] == pytest.approx(3.360581e-4, rel=1e-12)
    assert np.all(data["i_ref"] == 3.225806e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.read_columns(tmp_path / "array_out.txt", ["i_p"])


def test_empty_table_fails(tmp_path):
    path = tmp_path / "array_out.txt"
    path.write_text("\n\n")
    with pytest.raises(CharacteriseError, match="empty file"):
        characterise.read_columns(path, ["i_p"])


@pytest.mark.parametrize("name, message", [
    ("char_short_row.txt", ":3: 3 fields, expected 4"),
    ("char_garbled.txt", ":4: not a number"),
    ("char_nan.txt", "non-finite value"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(CharacteriseError, match=message) as error:
        characterise.read_columns(CASES / name, ["i_p"])
    assert name in str(error.value)


def test_table_without_rows_fails():
    with pytest.raises(CharacteriseError):
        characterise.read_columns(CASES / "char_header_only.txt", ["i_p"])


def test_table_of_another_length_fails():
    with pytest.raises(CharacteriseError, match="4 points, expected 32"):
        characterise.read_columns(CASES / "char_good.txt", ["i_p"], 32)


def test_table_without_the_column_fails():
    with pytest.raises(CharacteriseError, match="no column i_a"):
        characterise.read_columns(CASES / "char_good.txt", ["i_p", "i_a"])


def test_figures_are_read():
    text = "Circuit: array\nsink_unit0 = 2.047e-06\ntrim_node_v = 0.412  \n"
    values = characterise.figures(text, ["sink_unit0", "trim_node_v"], "array.log")
    assert values == {"sink_unit0": 2.047e-6, "trim_node_v": 0.412}


@pytest.mark.parametrize("text, message", [
    ("sink_unit0 = 2.047e-06\n", "array.log: printed no trim_node_v"),
    ("sink_unit0 = 2.047e-06\ntrim_node_v = 0.41.2\n", "'0.41.2' is not a number"),
    ("sink_unit0 = 2.047e-06\ntrim_node_v = nan\n", "trim_node_v is not finite"),
    ("sink_unit0 = -inf\ntrim_node_v = 0.412\n", "sink_unit0 is not finite"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.figures(text, ["sink_unit0", "trim_node_v"], "array.log")


# ------------------------------------------------------------------------------
# Zero crossing and comparator threshold
# ------------------------------------------------------------------------------
def test_straight_line_crossing_is_exact():
    x = np.linspace(-1.0, 1.0, 21)
    assert characterise.crossing(x, 3.0 * (x - 0.237), "line") == pytest.approx(0.237, abs=1e-12)


def test_curved_crossing_is_read_to_interpolation_accuracy():
    # Linear interpolation of exp misses its root by at most step^2 / 8
    # times the largest f'' / f' over the step, which is about 1 here.
    x = np.linspace(-1.0, 1.0, 21)
    found = characterise.crossing(x, np.expm1(x - 0.237), "curve")
    assert found == pytest.approx(0.237, abs=0.1 ** 2 / 8 * 1.1)


@pytest.mark.parametrize("y, count", [
    (lambda x: x ** 2 + 0.1, 0),
    (lambda x: x ** 2 - 0.2, 2),
])
def test_other_crossing_counts_fail(y, count):
    x = np.linspace(-1.0, 1.0, 21)
    with pytest.raises(CharacteriseError, match=f"sweep: {count} zero crossings"):
        characterise.crossing(x, y(x), "sweep")


def test_crossing_on_a_sweep_point():
    x = np.linspace(-1.0, 1.0, 21)
    assert characterise.crossing(x, x - x[13], "sweep") == pytest.approx(x[13])


def threshold_file(path, offset, gain=4e4):
    probe = np.arange(-1e-6, 1e-6 + 1e-12, characterise.PROBE_STEP)
    i_a = 32.30e-6 + 0.002 * probe
    i_b = 32.10e-6 - 0.001 * probe
    v_out = gain * (i_a + probe - i_b - offset)
    return write_table(path, ["i-sweep", "i_a", "i_b", "v_out"], [probe, i_a, i_b, v_out])


@pytest.mark.parametrize("offset", [0.45e-6, 0.21e-6, -0.03e-6])
def test_threshold_is_the_current_difference_at_the_crossing(tmp_path, offset):
    path = threshold_file(tmp_path / "offset_swap0.txt", offset)
    assert characterise.comparator_threshold(path) == pytest.approx(offset, abs=1e-12)


def test_threshold_outside_the_sweep_fails(tmp_path):
    path = threshold_file(tmp_path / "offset_swap1.txt", 2e-6)
    with pytest.raises(CharacteriseError, match="offset_swap1.txt: 0 zero crossings"):
        characterise.comparator_threshold(path)


# ------------------------------------------------------------------------------
# Comparator bandwidth and noise
# ------------------------------------------------------------------------------
def test_first_order_corner():
    freq = 1e3 * 10 ** (np.arange(141) / 20)
    corner = 137e6
    magnitude = 2.4e4 / np.sqrt(1 + (freq / corner) ** 2)
    found = characterise.bandwidth(freq, magnitude, "sense nodes")
    assert found == pytest.approx(corner, rel=0.01)


def test_flat_response_has_no_corner():
    freq = 1e3 * 10 ** (np.arange(141) / 20)
    with pytest.raises(CharacteriseError, match="sense nodes: no -3 dB point"):
        characterise.bandwidth(freq, np.full(freq.size, 2.4e4), "sense nodes")


def test_white_noise_sigma_and_correlation(tmp_path):
    density, band, gain = 2.5e-15, 20e6, 3e4
    freq = np.linspace(0.0, 4 * band, 4001)
    spectrum = np.where(freq <= band, density, 0.0)
    path = write_table(tmp_path / "comparator_noise.txt", ["frequency", "density"], [freq, spectrum])
    sigma, correlation = characterise.noise_figures(path, gain)
    x = 2 * math.pi * band * characterise.FIRING_SPACING
    assert sigma == pytest.approx(math.sqrt(density * band) / gain, rel=1e-3)
    assert correlation == pytest.approx(math.sin(x) / x, abs=2e-3)


def test_zero_noise_fails(tmp_path):
    freq = np.linspace(0.0, 80e6, 401)
    path = write_table(tmp_path / "comparator_noise.txt", ["frequency", "density"],
                       [freq, np.zeros(freq.size)])
    with pytest.raises(CharacteriseError, match="no output noise"):
        characterise.noise_figures(path, 3e4)


# ------------------------------------------------------------------------------
# Trim DAC elements
# ------------------------------------------------------------------------------
def element_weights(units, seed=3):
    nominal = np.array([UNARY_AMPS] * 7 + [TRIM_LSB * weight for weight in (16, 8, 4, 2, 1)])
    spread = 1 + 0.02 * np.random.default_rng(seed).standard_normal((len(units), model.ELEMENTS))
    return {unit: nominal * row for unit, row in zip(units, spread)}


def trim_file(path, weights, codes=characterise.TRIM_CODES, leakage=3e-9, vg=None):
    # Sinks follow the model's own element order, so the weights read back
    # are the ones the model applies.
    units = sorted(weights)
    columns = [np.arange(len(codes), dtype=float)]
    for unit in units:
        columns.append(np.array([leakage + sum(weights[unit][element]
                                               for element in range(model.ELEMENTS)
                                               if model.sinks(element, code))
                                 for code in codes]))
    gate = np.full(len(codes), 0.7) if vg is None else np.asarray(vg)
    columns += [np.full(len(codes), 0.7) for unit in units[:-1]] + [gate]
    return write_table(path, ["v-sweep"] + [f"sink{unit}" for unit in units]
                       + [f"vg{unit}" for unit in units], columns)


def test_mirror_gate_that_moves_fails(tmp_path):
    units = [0, 1]
    gate = np.full(len(characterise.TRIM_CODES), 0.7)
    gate[-1] += 1e-3
    path = trim_file(tmp_path / "trim_0.txt", element_weights(units), vg=gate)
    with pytest.raises(CharacteriseError, match="vg1 moved by 1.000 mV"):
        characterise.trim_elements(path, units)


def test_element_weights_read_back(tmp_path):
    units = list(range(8, 16))
    weights = element_weights(units)
    elements = characterise.trim_elements(trim_file(tmp_path / "trim_8.txt", weights), units)
    assert sorted(elements) == units
    for unit in units:
        assert elements[unit]["weights"] == pytest.approx(weights[unit].tolist(), abs=1e-17)
        mid = 3e-9 + sum(weights[unit][4:])
        assert elements[unit]["mid_sink"] == pytest.approx(mid, abs=1e-17)


def test_inverted_element_is_returned(tmp_path):
    units = [24, 25]
    weights = element_weights(units)
    weights[25][2] = -UNARY_AMPS
    elements = characterise.trim_elements(trim_file(tmp_path / "trim_24.txt", weights), units)
    assert elements[25]["weights"][2] == pytest.approx(-UNARY_AMPS, abs=1e-17)


@pytest.mark.parametrize("weight", [
    40e-6,
    -40e-6,
])
def test_element_beyond_a_unit_fails(tmp_path, weight):
    units = [0, 1]
    weights = element_weights(units)
    weights[1][5] = weight
    path = trim_file(tmp_path / "trim_0.txt", weights)
    with pytest.raises(CharacteriseError, match=f"unit 1 has an element of {weight:.3g} A"):
        characterise.trim_elements(path, units)


def test_trim_sweep_of_another_length_fails(tmp_path):
    weights = element_weights([0])
    path = trim_file(tmp_path / "trim_0.txt", weights, characterise.TRIM_CODES[:-1])
    with pytest.raises(CharacteriseError, match="12 points, expected 13"):
        characterise.trim_elements(path, [0])


# ------------------------------------------------------------------------------
# Switching delays
# ------------------------------------------------------------------------------
def switching_file(path, on_delay, off_delay, step=characterise.SWITCH_CELLS * measure.UNIT_AMPS):
    """Ideal steps of eight units between the outputs, each a 20 ps ramp
    centred on its edge plus the delay of the side it enters or leaves."""
    period = stimulus.PERIOD
    t_stop = characterise.SWITCH_T0 + (characterise.SWITCH_EDGES[-1] + 5) * period
    half_ramp = 10e-12
    edges = [characterise.SWITCH_T0 + edge * period for edge in characterise.SWITCH_EDGES]
    corners = [edge + delay + side * half_ramp for edge in edges
               for delay in (on_delay, off_delay) for side in (-1, 1)]
    time = np.union1d(np.linspace(0.0, t_stop, round(t_stop / 5e-12) + 1), corners)

    # Steering starts on IOUTN and goes to IOUTP at the first edge
    state_p = np.zeros(time.size)
    state_n = np.ones(time.size)
    for number, edge in enumerate(edges):
        rise_p = number % 2 == 0
        delay_p = on_delay if rise_p else off_delay
        delay_n = off_delay if rise_p else on_delay
        ramp_p = np.clip((time - edge - delay_p + half_ramp) / (2 * half_ramp), 0, 1)
        ramp_n = np.clip((time - edge - delay_n + half_ramp) / (2 * half_ramp), 0, 1)
        state_p += ramp_p if rise_p else -ramp_p
        state_n += -ramp_n if rise_p else ramp_n
    columns = [time, BLEED_AMPS + step * state_p, BLEED_AMPS + step * state_n]
    return write_table(path, ["time", "i_outp", "i_outn"], columns, form="%.15e")


@pytest.mark.parametrize("on_delay, off_delay", [
    (0.4137e-9, 0.5821e-9),
    (0.6020e-9, 0.3310e-9),
])
def test_switching_delays_read_back(tmp_path, on_delay, off_delay):
    timing = characterise.switching_delays(switching_file(tmp_path / "switching.txt",
                                                          on_delay, off_delay))
    assert timing["on_delay_s"] == pytest.approx(on_delay, abs=1e-12)
    assert timing["off_delay_s"] == pytest.approx(off_delay, abs=1e-12)
    assert min(on_delay, off_delay) < timing["switch_delay_s"] < max(on_delay, off_delay) + 20e-12


def test_output_that_does_not_move_fails(tmp_path):
    path = switching_file(tmp_path / "switching.txt", 0.5e-9, 0.5e-9, step=0.0)
    with pytest.raises(CharacteriseError, match="i_outp moved 0.00 uA at 15.00 ns"):
        characterise.switching_delays(path)


# ------------------------------------------------------------------------------
# Starting point of the DC sweeps
# ------------------------------------------------------------------------------
DECK = """title
vvdda VDDA 0 {vdd}
bsel GP3 0 v = v(SEL) > 0.5 ? 1.8 : 0
iprobe VSS CALA dc 0
.nodeset v(xdon.M)={vdd} v(xdon.MB)=0
xbias VDDA VSS IBIAS VBP VBC VBA bias
.option klu
.control
op
.endc
"""


def node_list(extra=""):
    lines = [f"n{k} = {0.1 * k:e}" for k in range(12)]
    lines += ["vdda = 1.800000e+00", "gp3 = 9.834569e-01", "xdon.m = 1.8",
              "xbias.net1 = 7.0e-01", "xarray.xcell2_com = 1.2",
              "vvdda#branch = -1.0e-03",
              "m.xarray.x0.msky130_fd_pr__pfet_01v8_lvt#body = 6.8e-01", extra]
    return "\n".join(lines) + "\n"


def test_driven_nodes_are_source_and_nodeset_nodes():
    driven = characterise.driven_nodes(DECK)
    assert {"vdda", "gp3", "xdon.m", "xdon.mb"} <= driven
    assert "cala" not in driven and "vss" not in driven


def test_nodeset_card_keeps_free_nodes_only():
    card = characterise.nodeset_card(node_list(), characterise.driven_nodes(DECK))
    assert card.startswith(".nodeset v(n0)=0")
    assert "v(xbias.net1)=0.7" in card and "v(n11)=1.1" in card
    for gone in ("vdda", "gp3", "xdon.m", "xarray.", "#"):
        assert gone not in card.replace(".nodeset", "")
    assert card.count("\n+ ") == 12


def test_nodeset_card_refuses_a_garbled_value():
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.nodeset_card(node_list("n99 = 1.2.3"), set())


def test_nodeset_card_refuses_a_short_list():
    with pytest.raises(characterise.CharacteriseError, match="only 2 node voltages"):
        characterise.nodeset_card("a = 1\nb = 2\n", set())


def test_with_start_puts_the_card_ahead_of_the_control_section():
    text = characterise.with_start(DECK, ".nodeset v(n1)=0.1")
    assert text.index(".nodeset v(n1)=0.1") < text.index(".control")
    assert text.index(".option klu") < text.index(".nodeset v(n1)=0.1")


def test_threshold_sweep_pairs_stop_half_a_step_past_their_second_point():
    lines = characterise.threshold_sweep("offset.txt")
    step = characterise.PROBE_STEP
    assert f"let high = low + {3 * step:g}" in lines
    assert f"let high = low + {1.5 * step:g}" in lines
    assert lines[-1] == "wrdata offset.txt i_a i_b v_out"


def test_alike_takes_mismatch():
    characterise.alike(32e-6 * np.array([1.0, 1.02, 0.98, 1.015]), "cells")


def test_alike_refuses_a_point_in_another_state():
    currents = np.full(31, 32e-6)
    currents[4] = 1.27e-3
    with pytest.raises(CharacteriseError, match="point 4 reads 1270.000 uA"):
        characterise.alike(currents, "array_out.txt")
