# ==============================================================================
# test_stimulus.py : tests of the bench pin drivers and metadata
# ==============================================================================

import pathlib
import re

import numpy as np
import pytest

from caldac import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 2.5e-9
HALF_EDGE = 25e-12
TOLERANCE = 1e-14


# ------------------------------------------------------------------------------
# Fragment reader
# ------------------------------------------------------------------------------
def joined(text):
    return re.sub(r"\n\+", " ", text)


def spice_number(token):
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "meg": 1e6, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|n|p|u|k)?", token.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def pwl_sources(text):
    """Voltage PWL sources as {name: (node, [(time, level token)])}."""
    sources = {}
    for line in joined(text).splitlines():
        match = re.match(r"(v\S+)\s+(\S+)\s+0\s+pwl\((.*)\)\s*$", line)
        if match:
            tokens = match.group(3).split()
            points = [(spice_number(tokens[i]), tokens[i + 1])
                      for i in range(0, len(tokens), 2)]
            sources[match.group(1)] = (match.group(2), points)
    return sources


def resistors(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(r\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3),
                                     spice_number(match.group(4)))
    return found


def params(text):
    return {name: spice_number(value)
            for name, value in re.findall(r"(\w+)=(\S+)", " ".join(
                line for line in text.splitlines()
                if line.startswith(".param")))}


def pin_wave(text, net):
    """Points of the source that drives net through its series resistor."""
    for name, (node, points) in pwl_sources(text).items():
        resistor = resistors(text).get("r" + name[1:])
        if resistor and resistor[:2] == (node, net):
            return points, resistor[2]
    raise AssertionError(f"no driven pin {net}")


def crossings(points):
    """(50 % time, new level) of every edge, with its 0-100 % width."""
    edges = []
    for (t1, level1), (t2, level2) in zip(points, points[1:]):
        if level1 != level2:
            edges.append(((t1 + t2) / 2, level2, t2 - t1))
    return edges


def level_at(points, time):
    level = points[0][1]
    for t, value in points:
        if t <= time:
            level = value
    return level


@pytest.fixture(scope="module")
def whole():
    return stimulus.whole()


@pytest.fixture(scope="module")
def step():
    return stimulus.step()


@pytest.fixture(scope="module")
def calib():
    return stimulus.calib()


# ------------------------------------------------------------------------------
# Levels, edges and source impedances
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["whole", "step", "calib"])
def test_levels_are_zero_and_vdd(bench):
    text = stimulus.BENCHES[bench]().text
    for node, points in pwl_sources(text).values():
        assert {level for _, level in points} <= {"0", "{vdd}"}, node


@pytest.mark.parametrize("bench", ["whole", "step", "calib"])
def test_logic_edges_are_50_ps(bench):
    text = stimulus.BENCHES[bench]().text
    for name, (node, points) in pwl_sources(text).items():
        if node in ("stim_vdda", "stim_vddd"):
            continue
        for _, _, width in crossings(points):
            assert width == pytest.approx(50e-12, abs=TOLERANCE), name


@pytest.mark.parametrize("bench, net, ohms", [
    ("whole", "CLK", 50), ("whole", "D4", 100), ("whole", "D0", 100),
    ("whole", "RST_N", 100), ("step", "CLK", 50), ("step", "T", 100),
    ("calib", "CLK", 50), ("calib", "T3", 100), ("calib", "RST_N", 100),
    ("calib", "VDDA", 0.1), ("calib", "VDDD", 0.1),
])
def test_series_resistors(bench, net, ohms):
    _, resistance = pin_wave(stimulus.BENCHES[bench]().text, net)
    assert resistance == pytest.approx(ohms)


@pytest.mark.parametrize("bench", ["whole", "step"])
def test_bias_source(bench):
    text = stimulus.BENCHES[bench]().text
    assert "istim_ibias STIM_IBIAS 0 dc 10u" in text
    assert "xstim_ibias VDDA STIM_IBIAS IBIAS ibias_source" in text
    assert "cstim_ibias IBIAS 0 0.2p" in text
    assert "istim_ibias IBIAS" not in text


def test_clock_period_and_first_edge(whole):
    points, _ = pin_wave(whole.text, "CLK")
    rises = [t for t, level, _ in crossings(points) if level == "{vdd}"]
    falls = [t for t, level, _ in crossings(points) if level == "0"]
    assert rises[0] == pytest.approx(10e-9, abs=TOLERANCE)
    assert np.allclose(np.diff(rises), PERIOD, atol=TOLERANCE)
    assert np.allclose(np.array(falls) - rises[:len(falls)], PERIOD / 2,
                       atol=TOLERANCE)


# ------------------------------------------------------------------------------
# Data timing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench, nets", [
    ("whole", stimulus.DATA_NETS),
    ("step", ["T"]),
    ("calib", ["T0", "T1", "T2", "T3"]),
])
def test_data_edges_follow_falling_clock_by_100_ps(bench, nets):
    text = stimulus.BENCHES[bench]().text
    clock, _ = pin_wave(text, "CLK")
    falls = np.array([t for t, level, _ in crossings(clock) if level == "0"])
    rises = np.array([t for t, level, _ in crossings(clock)
                      if level == "{vdd}"])
    count = 0
    for net in nets:
        points, _ = pin_wave(text, net)
        for time, _, _ in crossings(points):
            nearest = falls[np.argmin(np.abs(falls - time))]
            assert time - nearest == pytest.approx(0.1e-9, abs=TOLERANCE)
            setup = rises[rises > time][0] - time
            hold = time - rises[rises < time][-1]
            assert setup == pytest.approx(1.15e-9, abs=TOLERANCE)
            assert hold == pytest.approx(1.35e-9, abs=TOLERANCE)
            count += 1
    assert count > 0


def test_calib_reset_release_sits_on_the_fsm_clock_grid():
    # calib's FSM clock is digital and starts at t0, so RST_N is checked
    # against that grid rather than against the analog CLK bursts.
    meta = stimulus.BENCHES["calib"]().meta
    offset = meta["reset_release"] - (meta["t0"] - PERIOD / 2 + 0.1e-9)
    assert offset / PERIOD == pytest.approx(round(offset / PERIOD), abs=1e-6)
    assert meta["reset_release"] - 200e-9 >= 2e-6


# ------------------------------------------------------------------------------
# Metadata against the waveforms
# ------------------------------------------------------------------------------
def test_whole_codes_sit_on_rising_edges(whole):
    meta = whole.meta
    assert len(meta["codes"]) == 104
    assert (meta["first_judged"], meta["judged"]) == (4, 100)
    assert meta["latency_cycles"] == 2
    waves = [pin_wave(whole.text, net)[0] for net in stimulus.DATA_NETS]
    for k, code in enumerate(meta["codes"]):
        edge = meta["t0"] + k * meta["period"]
        bits = [level_at(points, edge) == "{vdd}" for points in waves]
        assert sum(bit << (4 - j) for j, bit in enumerate(bits)) == code


def test_whole_sample_times_and_stop(whole):
    meta = whole.meta
    samples = np.array(meta["sample_times"])
    expected = 10e-9 + (np.arange(104) + 2) * PERIOD
    assert np.allclose(samples, expected, atol=TOLERANCE)
    assert params(whole.text)["t_stop"] == pytest.approx(meta["t_stop"])
    assert meta["t_stop"] == pytest.approx(samples[-1] + PERIOD)

    clock, _ = pin_wave(whole.text, "CLK")
    rises = [t for t, level, _ in crossings(clock) if level == "{vdd}"]
    assert rises[-1] == pytest.approx(samples[-1], abs=TOLERANCE)


def test_whole_codes_follow_the_stream(whole):
    assert whole.meta["codes"] == stimulus.stream.codes(104).tolist()


def test_reset_held_low_in_whole(whole):
    points, _ = pin_wave(whole.text, "RST_N")
    assert {level for _, level in points} == {"0"}


def test_step_edges_match_metadata(step):
    meta = step.meta
    points, _ = pin_wave(step.text, "T")
    edges = crossings(points)
    assert len(edges) == len(meta["steps"]) == 2
    for (launch, level, _), item in zip(edges, meta["steps"]):
        assert item["time"] - launch == pytest.approx(1.15e-9, abs=TOLERANCE)
        assert (level == "{vdd}") == (item["code_after"] == 31)
        assert item["code_before"] + item["code_after"] == 31
        assert item["until"] - item["time"] == pytest.approx(stimulus.STEP_HOLD * PERIOD)
    assert meta["steps"][0]["time"] == pytest.approx(20e-9)
    assert meta["steps"][1]["time"] == pytest.approx(meta["steps"][0]["until"])
    assert params(step.text)["t_stop"] >= meta["steps"][1]["until"]


def test_calib_windows_and_params(calib):
    meta = calib.meta
    values = params(calib.text)
    names = [w["name"] for w in meta["windows"]]
    assert names == [f"{phase}{k}" for phase in ("pre", "post")
                     for k in range(4)]
    for window in meta["windows"]:
        assert values[f"t_{window['name']}_from"] == pytest.approx(
            window["from"])
        assert values[f"t_{window['name']}_to"] == pytest.approx(window["to"])
        assert window["to"] - window["latch"] == pytest.approx(150e-9)
        assert window["from"] - window["latch"] == pytest.approx(100e-9)
    assert meta["windows"][0]["latch"] == pytest.approx(2.35e-6)
    assert meta["windows"][4]["latch"] == pytest.approx(10.0e-6)
    assert values["t_stop"] >= meta["windows"][-1]["to"]


def test_calib_deck_reads_the_base_windows(calib):
    deck = (ROOT / "benches" / "calib.sp").read_text()
    for phase, base in calib.meta["bases"].items():
        found = re.search(rf"^\.meas tran outp_base_{phase}\s+avg i\(vmp\) from=(\S+)u to=(\S+)u$", deck, re.M)
        assert found, f"no outp_base_{phase} window in the calib deck"
        assert float(found.group(1)) * 1e-6 == pytest.approx(base["from"])
        assert float(found.group(2)) * 1e-6 == pytest.approx(base["to"])


def test_calib_readout_before_trim_after_startup_and_before_release(calib):
    meta = calib.meta
    settled = 200e-9 + 2e-6
    before = [w for w in meta["windows"] if w["name"].startswith("pre")]
    assert meta["bases"]["pre"]["from"] >= settled - TOLERANCE
    assert all(w["from"] >= settled for w in before)
    assert meta["bases"]["pre"]["to"] <= before[0]["latch"]
    assert before[-1]["to"] < meta["reset_release"]


def test_calib_readout_one_net_at_a_time(calib):
    waves = {f"T{k}": pin_wave(calib.text, f"T{k}")[0] for k in range(4)}
    for window in calib.meta["windows"]:
        # the pin leads the latched window by 1.15 ns
        for instant in np.linspace(window["latch"] - 1.1e-9,
                                   window["to"] - 1.2e-9, 7):
            high = [net for net, points in waves.items()
                    if level_at(points, instant) == "{vdd}"]
            assert high == [window["net"]]
    gaps = [1.0e-6, 2.25e-6, 5.0e-6, 9.92e-6]
    for instant in gaps:
        assert all(level_at(points, instant) == "0"
                   for points in waves.values())


def test_calib_supplies_reset_and_clock(calib):
    for net in ("VDDA", "VDDD"):
        points, _ = pin_wave(calib.text, net)
        assert points == [(0.0, "0"), (pytest.approx(200e-9), "{vdd}")]
    assert "istim_ibias STIM_IBIAS 0 pwl(0 0 200n 10u)" in calib.text

    clock, _ = pin_wave(calib.text, "CLK")
    assert crossings(clock)[0][0] > 200e-9
    reset, _ = pin_wave(calib.text, "RST_N")
    (release, level, _), = crossings(reset)
    assert level == "{vdd}"
    assert release == pytest.approx(calib.meta["reset_release"])
    assert stimulus.CALIB_RELEASE - release == pytest.approx(1.15e-9, abs=TOLERANCE)
    assert release - 200e-9 >= 2e-6


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_written_files_are_deterministic(tmp_path):
    stimulus.main(["--out", str(tmp_path / "a")])
    stimulus.main(["--out", str(tmp_path / "b")])
    for name in ("whole", "step", "calib"):
        for suffix in (".spice", ".json"):
            first = (tmp_path / "a" / f"{name}{suffix}").read_text()
            assert first == (tmp_path / "b" / f"{name}{suffix}").read_text()


def test_wrong_code_count_fails():
    with pytest.raises(ValueError):
        stimulus.whole(codes=[0] * 10)
    with pytest.raises(ValueError):
        stimulus.whole(codes=[32] * 104)


def test_calib_drivers_latch_low_before_the_base_window(calib):
    clock, _ = pin_wave(calib.text, "CLK")
    rises = [t for t, level, _ in crossings(clock) if level == "{vdd}"]
    base_start = calib.meta["bases"]["pre"]["from"]
    early = [t for t in rises if t < base_start]
    assert early, "no clock edge before the base window"
    assert any(t == pytest.approx(stimulus.STATE_LATCH, abs=TOLERANCE) for t in early)
    for cell in range(stimulus.CALIB_CELLS):
        points, _ = pin_wave(calib.text, f"T{cell}")
        assert all(level_at(points, t) == "0" for t in early)


def test_calib_bursts_are_one_pulse_ahead_of_each_latch(calib):
    meta = calib.meta
    clock, _ = pin_wave(calib.text, "CLK")
    rises = np.array([t for t, level, _ in crossings(clock) if level == "{vdd}"])
    latches = rises[1::2]
    assert np.allclose(latches - rises[0::2], PERIOD, atol=TOLERANCE)
    assert np.all(np.diff(latches) > 10 * PERIOD)
    expected = {meta["state_latch"]} | {w["latch"] for w in meta["windows"]}
    expected |= {w["latch"] + 150e-9 for w in meta["windows"][:-1]}
    expected = sorted({round(t * 1e12) for t in expected})
    assert np.allclose(latches * 1e12, expected, atol=0.01)


def test_calib_ends_with_the_last_window(calib):
    meta = calib.meta
    last = meta["windows"][-1]
    assert meta["t_stop"] == pytest.approx(last["to"])
    assert params(calib.text)["t_stop"] == pytest.approx(last["to"])
    points, _ = pin_wave(calib.text, last["net"])
    assert level_at(points, last["to"]) == "{vdd}"
