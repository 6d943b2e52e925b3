# ==============================================================================
# test_logic.py : Icarus benches of the decoder and calibration FSM
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from caldac.steering import STEERING as DECODED

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
IVERILOG_FLAGS = ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY="]
FSM_SOURCES = ["tb/cal_fsm_tb.sv", "rtl/cal_fsm_cosim.sv", "rtl/cal_fsm.sv"]
KIT_MODELS = ["-l", str(KIT_VERILOG / "primitives.v"), "-l", str(KIT_VERILOG / "sky130_fd_sc_hd.v")]

FIGURE_RE = re.compile(r"^(\w+) = (-?[\d.]+)$", re.M)
TRIM_RE = re.compile(r"^trim cell (\d+) code (\d+)$", re.M)
RANGE_RE = re.compile(r"^range_end cell (\d+) pass (\d) code (\d+)$", re.M)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench runner
# ------------------------------------------------------------------------------
def compile_bench(image, top, sources, parameters=(), models=(), defines=()):
    command = ["iverilog", *IVERILOG_FLAGS, *(f"-D{name}" for name in defines), "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(ROOT / source) for source in sources] + list(models)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{result.stderr}")
    return image


def run_bench(image, *plusargs):
    image = Path(image)
    if not image.is_file():
        raise BenchError(f"bench image {image} is missing")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "end of " not in result.stdout:
        raise BenchError(f"{image.name} did not finish (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    figures = {name: float(value) for name, value in FIGURE_RE.findall(result.stdout)}
    return result.stdout, figures


def check_clean(figures):
    """Raise on any failure or unknown output that a bench reports."""
    for name in ("failures", "unknown_outputs"):
        if name not in figures:
            raise BenchError(f"bench printed no {name}")
        if figures[name] != 0:
            raise BenchError(f"bench reports {name} = {figures[name]:g}")


def run_calibration(image, balances, offset=0.0, *extra):
    plusargs = [f"+balance{k}={value}" for k, value in enumerate(balances)]
    plusargs += [f"+offset={offset}", *extra]
    text, figures = run_bench(image, *plusargs)
    trims = {int(cell): int(code) for cell, code in TRIM_RE.findall(text)}
    ranges = [tuple(map(int, match)) for match in RANGE_RE.findall(text)]
    return trims, ranges, figures


# ------------------------------------------------------------------------------
# Reference arithmetic
# ------------------------------------------------------------------------------
# Bits decided after a held slot, whose firings see no earlier trial
HELD_BITS = (5, 4)


def search(keep, memory=0.0, held=HELD_BITS):
    """Seven-bit successive approximation, MSB first.

    With memory, each decision that follows the previous one without a held
    slot sees that fraction of the previous trial's difference, as the bench
    comparator does.
    """
    code, previous = 0, None
    for bit in reversed(range(7)):
        trial = code | 1 << bit
        seen = trial
        if previous is not None and bit not in held:
            seen = trial + memory * (previous - trial)
        previous = trial
        if keep(seen):
            code = trial
    return code


def former_search(keep, memory=0.0):
    """The search before the held slots."""
    return search(keep, memory, held=())


def expected_trim(balance, offset, memory=0.0, search=search):
    # Pass 0 keeps a trial while the cell is not above the reference; pass 1
    # sees the swapped inputs, so the offset enters with the opposite sign.
    first = search(lambda code: code - balance + offset <= 0, memory)
    second = search(lambda code: balance - code + offset > 0, memory)
    return first + second + 1, first, second


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    if not KIT_VERILOG.is_dir():
        pytest.fail(f"kit Verilog models not found at {KIT_VERILOG}")
    folder = tmp_path_factory.mktemp("logic")
    return {
        4: compile_bench(folder / "cal_fsm_tb_n4.vvp", "cal_fsm_tb", FSM_SOURCES, [("NUNITS", 4)], KIT_MODELS),
        31: compile_bench(folder / "cal_fsm_tb_n31.vvp", "cal_fsm_tb", FSM_SOURCES, [("NUNITS", 31)], KIT_MODELS),
        "decoder": compile_bench(folder / "thermo_decoder_tb.vvp", "thermo_decoder_tb",
                                 ["tb/thermo_decoder_tb.sv", "rtl/thermo_decoder.sv"]),
    }


# ------------------------------------------------------------------------------
# Code arithmetic
# ------------------------------------------------------------------------------
def test_half_step_sum_at_known_balance(images):
    trims, ranges, figures = run_calibration(images[4], [70.99, 64.0, 40.2, 100.5])
    check_clean(figures)
    assert trims[0] == 141
    assert trims[1] == 128
    assert trims == {k: expected_trim(b, 0.0)[0] for k, b in enumerate([70.99, 64.0, 40.2, 100.5])}
    assert ranges == []


@pytest.mark.parametrize("offset", [3.4, -3.4, 5.7, -0.6])
def test_offset_cancels_between_passes(images, offset):
    balances = [70.99, 33.3, 90.5, 12.0]
    trims, _, figures = run_calibration(images[4], balances, offset)
    check_clean(figures)
    for cell, balance in enumerate(balances):
        assert trims[cell] == expected_trim(balance, offset)[0]
        assert abs(trims[cell] - 2 * balance) <= 1.0, f"cell {cell} misses by more than a half-step"


def test_majority_outvotes_one_wrong_firing(images):
    balances = [70.99, 20.6, 111.1, 64.5]
    clean, _, _ = run_calibration(images[4], balances)
    flipped, _, figures = run_calibration(images[4], balances, 0.0, "+flip_second=1")
    check_clean(figures)
    assert flipped == clean


# Balances just past the trial after the 32 step, where a tenth of the
# previous trial's difference at the firings turned the former search
MEMORY_BALANCES = [32.6, 33.4, 95.4, 94.6]


@pytest.mark.parametrize("memory", [0.1, 0.15])
def test_search_holds_through_trial_memory(images, memory):
    trims, _, figures = run_calibration(images[4], MEMORY_BALANCES, 0.0, f"+memory={memory}")
    check_clean(figures)
    for cell, balance in enumerate(MEMORY_BALANCES):
        assert trims[cell] == expected_trim(balance, 0.0, memory)[0]
        assert abs(trims[cell] - 2 * balance) <= 2.0, f"cell {cell} ends more than a search step from balance"

    former = [expected_trim(balance, 0.0, memory, former_search)[0] for balance in MEMORY_BALANCES]
    assert max(abs(trim - 2 * balance) for trim, balance in zip(former, MEMORY_BALANCES)) > 2.0


def test_held_slots_fire_no_comparator(images):
    _, _, figures = run_calibration(images[4], [64.0] * 4)
    check_clean(figures)
    assert figures["firings"] == 3 * 7 * 2 * 4


def test_range_ends_are_reported(images):
    balances = [127.4, 0.4, 64.2, -3.0]
    trims, ranges, figures = run_calibration(images[4], balances)
    check_clean(figures)
    assert sorted(ranges) == [(0, 0, 127), (0, 1, 127), (1, 0, 0), (1, 1, 0), (3, 0, 0), (3, 1, 0)]
    assert trims[0] == 255
    assert trims[1] == 1


# ------------------------------------------------------------------------------
# Clock counts and the clock gate
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("units, clocks", [(4, 84), (31, 624)])
def test_calibration_clocks(images, units, clocks):
    balances = [40.0 + 1.37 * k for k in range(units)]
    trims, _, figures = run_calibration(images[units], balances)
    check_clean(figures)
    assert figures["clocks"] == clocks
    assert figures["gated_edges_cal"] == 32 * clocks
    assert len(trims) == units
    assert all(trims[k] == expected_trim(b, 0.0)[0] for k, b in enumerate(balances))


def test_gated_clock_stops_in_reset_and_after_done(images):
    _, _, figures = run_calibration(images[4], [64.0] * 4)
    check_clean(figures)
    assert figures["gated_edges_reset"] == 0
    assert figures["gated_edges_done"] == 0


# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------
def test_decoder_truth_table_and_hold(images):
    _, figures = run_bench(images["decoder"])
    assert figures["checked"] == 65
    assert figures["failures"] == 0


@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not installed")
def test_decoder_gates_truth_table_and_hold(tmp_path):
    netlist = tmp_path / "thermo_decoder.v"
    result = subprocess.run(["yosys", "-q", "-c", "rtl/synth_logic.tcl", "--", "thermo_decoder", str(netlist)],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stderr
    image = compile_bench(tmp_path / "gates.vvp", "thermo_decoder_tb",
                          ["tb/thermo_decoder_tb.sv", str(tmp_path / "thermo_decoder.gates.v")], models=KIT_MODELS)
    _, figures = run_bench(image)
    assert figures["checked"] == 65
    assert figures["failures"] == 0


# ------------------------------------------------------------------------------
# Steering lines of the calibration bench's image against the transistor decoder
# ------------------------------------------------------------------------------
# Every upper code, each with both levels of every binary bit
DECODER_CODES = [(upper << 5) | (0b10101 if upper % 2 else 0b01010) for upper in range(8)] + [0, 255]


def image_lines(tmp_path):
    image = compile_bench(tmp_path / "decoded.vvp", "decoded_trim_tb",
                          ["tb/decoded_trim_tb.sv", "rtl/cal_fsm_cosim.sv", "rtl/cal_fsm.sv"],
                          models=KIT_MODELS, defines=["DECODED_TRIM"])
    text, _ = run_bench(image)
    lines = {int(code): bits for code, bits in re.findall(r"^code (\d+) lines ([01]{24})$", text, re.M)}
    if sorted(lines) != list(range(256)):
        raise BenchError(f"decoded_trim_tb printed {len(lines)} of 256 codes")
    return lines


def transistor_lines(tmp_path, codes):
    """Logic level of each steering line of spice/trim_decoder.spice at tt, 1.8 V."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if shutil.which("ngspice") is None or not library.is_file():
        raise BenchError(f"ngspice or the kit's model library {library} is missing")
    bits = [f"B{bit}" for bit in range(7, -1, -1)]
    deck = ["trim_decoder at static codes", f".lib {library} tt",
            f".include {ROOT / 'spice' / 'trim_decoder.spice'}", "vvdda VDDA 0 1.8"]
    deck += [f"v{bit.lower()} {bit} 0 0" for bit in bits]
    deck += ["xdec VDDA 0 " + " ".join(bits + DECODED) + " trim_decoder", ".control"]
    for code in codes:
        deck += [f"alter v{bit.lower()} dc={1.8 if code >> (7 - k) & 1 else 0}" for k, bit in enumerate(bits)]
        deck += ["op", f"echo code {code}", "print " + " ".join(f"v({line})" for line in DECODED)]
    deck += ["quit", ".endc", ".end"]
    (tmp_path / "decoder.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "decoder.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    found, code = {}, None
    for line in result.stdout.splitlines():
        if match := re.match(r"^code (\d+)$", line.strip()):
            code = int(match.group(1))
            found[code] = {}
        elif match := re.match(r"^v\((\w+)\) = (\S+)$", line.strip()):
            found[code][match.group(1).upper()] = float(match.group(2))
    if result.returncode != 0 or sorted(found) != sorted(codes) or any(len(v) != 24 for v in found.values()):
        raise BenchError(f"ngspice did not print every line of every code (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    levels = {}
    for code, volts in found.items():
        if any(0.2 < value < 1.6 for value in volts.values()):
            raise BenchError(f"code {code}: a steering line sits between the rails: {volts}")
        levels[code] = "".join("1" if volts[line] > 0.9 else "0" for line in DECODED)
    return levels


def test_bench_image_decodes_like_the_transistor_decoder(tmp_path):
    image = image_lines(tmp_path)
    for code in range(256):
        upper, lower = code >> 5, code & 31
        expected = "".join(f"{int(upper > k)}{int(upper <= k)}" for k in range(7))
        expected += "".join(f"{lower >> bit & 1}{1 - (lower >> bit & 1)}" for bit in range(4, -1, -1))
        assert image[code] == expected, f"code {code}"
    transistors = transistor_lines(tmp_path, DECODER_CODES)
    for code in DECODER_CODES:
        assert transistors[code] == image[code], f"code {code}: transistors {transistors[code]}, image {image[code]}"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_image_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run_bench(tmp_path / "nothing.vvp")


def test_unknown_comparator_output_fails(images):
    _, _, figures = run_calibration(images[4], [64.0] * 4, 0.0, "+unknown_cmp=1")
    assert figures["unknown_outputs"] > 0
    with pytest.raises(BenchError, match="unknown_outputs"):
        check_clean(figures)

