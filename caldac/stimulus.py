# ==============================================================================
# stimulus.py : SPICE pin drivers and metadata of the benches
# ==============================================================================

import argparse
import hashlib
import json
import pathlib
import sys

from caldac import stream

# ------------------------------------------------------------------------------
# Bench timing and source impedances
# ------------------------------------------------------------------------------
PERIOD          = 2.5e-9
EDGE            = 50e-12       # 0 to 100 %
DATA_DELAY      = 0.1e-9       # data 50 % after CLK falling 50 %
CLOCK_OHMS      = 50.0
DATA_OHMS       = 100.0
SUPPLY_OHMS     = 0.1
IBIAS_AMPS      = 10e-6
HIGH            = "{vdd}"

WHOLE_T0        = 10e-9
WHOLE_WARMUP    = 4
WHOLE_JUDGED    = 100
WHOLE_TAIL      = 2
WHOLE_LATENCY   = 2

STEP_T0         = 10e-9
STEP_LEAD       = 4
STEP_HOLD       = 8
STEP_LATENCY    = 1

RAMP            = 200e-9
CALIB_T0        = 202.5e-9     # first CLK edge, VDDD up at 200 ns
SETTLED         = 2.2e-6       # bias and trim currents settled, 2 us after the ramp
CALIB_RELEASE   = 3.0025e-6    # after the readout before trim, seen 2.8013 us after the ramp
WINDOW          = 150e-9
WINDOW_SETTLE   = 100e-9
BASE_PRE        = 100e-9
BASE_POST       = 50e-9
PRE_START       = 2.35e-6
POST_START      = 10.0e-6
CALIB_CELLS     = 4
STATE_LATCH     = 0.9e-6       # every driver takes T low before the base window
BURST_EDGES     = (-1, 0)      # rising edges of CLK around a readout latch

DATA_NETS = ["D4", "D3", "D2", "D1", "D0"]


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def exact(value):
    """Time rounded to the 10 fs grid of the PWL text, for the metadata."""
    return float(f"{value:.8e}")


def seconds(value):
    """Time in ns with 0.01 ps resolution, as SPICE text."""
    text = f"{value * 1e9:.5f}".rstrip("0").rstrip(".")
    return f"{text}n"


def pwl_card(name, node, points, per_line=6):
    pairs = [f"{seconds(t)} {level}" for t, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines[-1] += ")"
    return "\n".join(lines)


def driven_pin(net, points, ohms):
    """PWL source behind a series resistor onto the pin net."""
    source = f"stim_{net.lower()}"
    return "\n".join([
        pwl_card(f"v{source}", source, points),
        f"r{source} {source} {net} {ohms:g}",
    ])


def bias_pin(ramp=None):
    """IBIAS source: a PMOS mirror of the bench's reference, with the
    source's own capacitance on the pin."""
    if ramp is None:
        reference = "istim_ibias STIM_IBIAS 0 dc 10u"
    else:
        reference = f"istim_ibias STIM_IBIAS 0 pwl(0 0 {seconds(ramp)} 10u)"
    return "\n".join([reference,
                      "xstim_ibias VDDA STIM_IBIAS IBIAS ibias_source",
                      "cstim_ibias IBIAS 0 0.2p"])


# ------------------------------------------------------------------------------
# Logic waveforms
# ------------------------------------------------------------------------------
def logic_points(initial, changes):
    """PWL points of a 0/1 waveform whose 50 % crossings are at the change times.

    changes is a list of (time, new_bit). Repeated values are dropped, so
    only real edges appear.
    """
    points = [(0.0, HIGH if initial else 0)]
    level = initial
    last = 0.0
    for time, bit in changes:
        if bit == level:
            continue
        start = time - EDGE / 2
        if start <= last:
            raise ValueError(f"edge at {time:.4e} s overlaps the previous one")
        points.append((start, HIGH if level else 0))
        points.append((time + EDGE / 2, HIGH if bit else 0))
        level = bit
        last = time + EDGE / 2
    return points


def clock_points(t0, count):
    """count periods of CLK, first rising 50 % crossing at t0."""
    changes = []
    for n in range(count):
        rise = t0 + n * PERIOD
        changes.append((rise, 1))
        changes.append((rise + PERIOD / 2, 0))
    return logic_points(0, changes)


def burst_points(t0, edges):
    """CLK pulses only at the given rising edge indices, low in between."""
    changes = []
    for n in sorted(set(edges)):
        rise = t0 + n * PERIOD
        changes.append((rise, 1))
        changes.append((rise + PERIOD / 2, 0))
    return logic_points(0, changes)


def launch_time(t0, edge_index):
    """50 % time of data launched for rising edge edge_index."""
    return t0 + edge_index * PERIOD - PERIOD / 2 + DATA_DELAY


def bus_points(t0, codes, width=5):
    """One point list a bit, MSB first, code k valid around rising edge k."""
    buses = []
    for bit in reversed(range(width)):
        values = [(code >> bit) & 1 for code in codes]
        changes = [(launch_time(t0, k), values[k]) for k in range(1, len(codes))]
        buses.append(logic_points(values[0], changes))
    return buses


# ------------------------------------------------------------------------------
# Fragments
# ------------------------------------------------------------------------------
def rounded(item):
    if isinstance(item, float):
        return exact(item)
    if isinstance(item, dict):
        return {key: rounded(value) for key, value in item.items()}
    if isinstance(item, list):
        return [rounded(value) for value in item]
    return item


class Fragment:
    def __init__(self, name, title, cards, meta):
        self.name = name
        rule = "* " + "=" * 78
        self.text = "\n".join([rule, f"* {name}.spice : {title}", rule, "",
                               *cards, ""])
        self.meta = rounded(meta)
        self.meta["bench"] = name
        self.meta["fragment_sha256"] = hashlib.sha256(
            self.text.encode()).hexdigest()

    def write(self, folder):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{self.name}.spice").write_text(self.text)
        (folder / f"{self.name}.json").write_text(
            json.dumps(self.meta, indent=1) + "\n")


def common_meta(t0):
    return {
        "period": PERIOD,
        "t0": t0,
        "edge": EDGE,
        "data_delay": DATA_DELAY,
        "clock_ohms": CLOCK_OHMS,
        "data_ohms": DATA_OHMS,
        "ibias_amps": IBIAS_AMPS,
        "high": HIGH,
    }


def whole(codes=None):
    count = WHOLE_WARMUP + WHOLE_JUDGED
    if codes is None:
        codes = stream.codes(count)
    codes = [int(code) for code in codes]
    if len(codes) != count or min(codes) < 0 or max(codes) > stream.CODE_MAX:
        raise ValueError(f"whole needs {count} codes from 0 to 31")

    t0 = WHOLE_T0
    periods = count + WHOLE_TAIL
    t_stop = t0 + periods * PERIOD
    sample_edges = [k + WHOLE_LATENCY for k in range(count)]

    cards = [f".param t_stop={seconds(t_stop)}", "", "* clock"]
    cards.append(driven_pin("CLK", clock_points(t0, periods), CLOCK_OHMS))
    cards += ["", "* data, MSB first"]
    for net, points in zip(DATA_NETS, bus_points(t0, codes)):
        cards.append(driven_pin(net, points, DATA_OHMS))
    cards += ["", "* reset held, FSM idle"]
    cards.append(driven_pin("RST_N", [(0.0, 0)], DATA_OHMS))
    cards += ["", "* bias"]
    cards.append(bias_pin())

    meta = common_meta(t0)
    meta.update({
        "codes": codes,
        "first_judged": WHOLE_WARMUP,
        "judged": WHOLE_JUDGED,
        "latency_cycles": WHOLE_LATENCY,
        "sample_times": [t0 + n * PERIOD for n in sample_edges],
        "t_stop": t_stop,
    })
    return Fragment("whole", "stream, clock and bias of the whole DAC",
                    cards, meta)


def step():
    t0 = STEP_T0
    rise_edge = STEP_LEAD
    fall_edge = rise_edge + STEP_HOLD
    end_edge = fall_edge + STEP_HOLD
    periods = end_edge + 1
    t_stop = t0 + periods * PERIOD

    changes = [(launch_time(t0, rise_edge), 1), (launch_time(t0, fall_edge), 0)]
    cards = [f".param t_stop={seconds(t_stop)}", "", "* clock"]
    cards.append(driven_pin("CLK", clock_points(t0, periods), CLOCK_OHMS))
    cards += ["", "* all 31 driver inputs on one net"]
    cards.append(driven_pin("T", logic_points(0, changes), DATA_OHMS))
    cards += ["", "* bias"]
    cards.append(bias_pin())

    edge_time = [t0 + n * PERIOD for n in (rise_edge, fall_edge, end_edge)]
    meta = common_meta(t0)
    meta.update({
        "steps": [
            {"time": edge_time[0], "code_before": 0, "code_after": 31,
             "until": edge_time[1]},
            {"time": edge_time[1], "code_before": 31, "code_after": 0,
             "until": edge_time[2]},
        ],
        "latency_cycles": STEP_LATENCY,
        "t_stop": t_stop,
    })
    return Fragment("step", "clock, full-scale step and bias of the step bench",
                    cards, meta)


def calib_windows():
    windows = []
    for phase, start in (("pre", PRE_START), ("post", POST_START)):
        for cell in range(CALIB_CELLS):
            latch = start + cell * WINDOW
            windows.append({
                "name": f"{phase}{cell}",
                "net": f"T{cell}",
                "latch": latch,
                "from": latch + WINDOW_SETTLE,
                "to": latch + WINDOW,
            })
    return windows


def calib_bases():
    """IOUTP with every T low, before and after calibration."""
    return {
        "pre": {"from": SETTLED, "to": SETTLED + BASE_PRE},
        "post": {"from": POST_START - 2 * BASE_POST, "to": POST_START - BASE_POST},
    }


def calib():
    t0 = CALIB_T0
    windows = calib_windows()
    bases = calib_bases()
    t_stop = windows[-1]["to"]

    def edge_of(time):
        index = (time - t0) / PERIOD
        if abs(index - round(index)) > 1e-6:
            raise ValueError(f"{time:.4e} s is not a CLK rising edge")
        return int(round(index))

    release = launch_time(t0, edge_of(CALIB_RELEASE))
    ramp = [(0.0, 0), (RAMP, HIGH)]

    cards = [f".param t_stop={seconds(t_stop)}"]
    for window in windows:
        cards.append(f".param t_{window['name']}_from={seconds(window['from'])}"
                     f" t_{window['name']}_to={seconds(window['to'])}")
    cards += ["", "* supplies and bias ramp together"]
    cards.append(driven_pin("VDDA", ramp, SUPPLY_OHMS))
    cards.append(driven_pin("VDDD", ramp, SUPPLY_OHMS))
    cards.append(bias_pin(RAMP))
    # The FSM takes its 400 MHz clock as a digital source in the deck. The
    # analog clock pin only needs edges where the drivers latch a readout code,
    # and a free-running one would cost most of the run time. Each latch edge
    # gets one pulse ahead of it for the launch of T off a falling edge. The
    # run ends with the last window, which needs no closing latch.
    latches = sorted({edge_of(window["latch"]) for window in windows}
                     | {edge_of(window["latch"] + WINDOW) for window in windows[:-1]}
                     | {edge_of(STATE_LATCH)})
    bursts = [latch + offset for latch in latches for offset in BURST_EDGES]
    cards += ["", "* clock bursts around the readout latch edges and the state latch"]
    cards.append(driven_pin("CLK", burst_points(t0, bursts), CLOCK_OHMS))
    cards += ["", "* reset release launched on a falling edge, seen at 3.0 us"]
    cards.append(driven_pin("RST_N", logic_points(0, [(release, 1)]),
                            DATA_OHMS))

    # one readout net high at a time
    cards += ["", "* readout of the four calibrated cells"]
    for cell in range(CALIB_CELLS):
        changes = []
        for window in windows:
            if window["net"] == f"T{cell}":
                changes.append((launch_time(t0, edge_of(window["latch"])), 1))
                if window is not windows[-1]:
                    changes.append(
                        (launch_time(t0, edge_of(window["latch"] + WINDOW)), 0))
        cards.append(driven_pin(f"T{cell}", logic_points(0, changes),
                                DATA_OHMS))

    meta = common_meta(t0)
    meta.update({
        "ramp": RAMP,
        "supply_ohms": SUPPLY_OHMS,
        "reset_release": release,
        "clock_edges": [t0 + n * PERIOD for n in sorted(set(bursts))],
        "state_latch": STATE_LATCH,
        "windows": windows,
        "bases": bases,
        "t_stop": t_stop,
    })
    return Fragment("calib", "supply ramp, clock, reset and readout of calib",
                    cards, meta)


BENCHES = {"whole": whole, "step": step, "calib": calib}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m caldac.stimulus",
        description="Write the SPICE stimulus fragments and their metadata.")
    parser.add_argument("--out", default="build/stimulus")
    parser.add_argument("benches", nargs="*", default=sorted(BENCHES))
    args = parser.parse_args(argv)
    for name in args.benches:
        if name not in BENCHES:
            parser.error(f"unknown bench {name!r}, expected one of "
                         f"{', '.join(sorted(BENCHES))}")
        BENCHES[name]().write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
