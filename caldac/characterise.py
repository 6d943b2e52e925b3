# ==============================================================================
# characterise.py : block simulations behind the model's parameters
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import time

import numpy as np

from caldac import measure, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Circuit facts
# ------------------------------------------------------------------------------
UNITS          = 31
REFERENCE      = 31
ELEMENTS       = 12
MID_SINK_AMPS  = 2.05e-6       # 127 LSB, what a trim DAC sinks at mid code
LOAD_OHMS      = 25.0
LOAD_FARADS    = 2e-12
SIGNAL_HZ      = (6.1e6, 20e6)
FIRING_SPACING = 15e-9         # StrongARM firings of one decision
LATCH_DELAY    = 1e-9
PROBE_SPAN     = 1.2e-6        # coarse threshold sweep, +- amps on CALA
PROBE_STEP     = 20e-9         # fine threshold sweep step

# Trim codes of the trim decks: u * 32 for u = 0 to 7, then mid code with one
# binary bit set, bits 0 to 4
TRIM_CODES = [32 * u for u in range(8)] + [128 + (1 << bit) for bit in range(5)]

# Units whose parked current is simulated; the others take the mean ratio of
# parked to output current of these four (section 3 of the note on the
# model's block runs)
PARKED_UNITS = 4

# Switching transient: cells 0 to 7 (leaf CK0) move at these rising edges
SWITCH_T0      = 5e-9
SWITCH_EDGES   = (4, 8)
SWITCH_CELLS   = 8
SWITCH_TAIL    = 0.5e-9        # final value taken over the last 0.5 ns of a hold

MID_LINES = " ".join(["VDDA VSS"] * 4 + ["VSS VDDA"] * 3 + ["VSS VDDA"] * 5)
FIGURE_RE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class CharacteriseError(RuntimeError):
    """A block simulation that failed or printed what can't be read."""


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------
def run_deck(folder, name, text):
    """Write NAME.sp into folder, run it, and return its log."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    # run time of each deck, for the transient-cost note
    with open(folder / "deck_seconds.txt", "a") as handle:
        handle.write(f"{name} {time.monotonic() - start:.1f}\n")
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CharacteriseError(f"{deck}: ngspice exit {result.returncode}, "
                                f"see {log}")
    bad = [line for line in output.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I)
           or "simulation interrupted" in line.lower()
           or "doanalyses" in line.lower()]
    if bad:
        raise CharacteriseError(f"{deck}: {bad[0].strip()} (see {log})")
    return output


# ------------------------------------------------------------------------------
# Starting point of the DC sweeps
# ------------------------------------------------------------------------------
# Under the sign-off's start-up file (ngbehavior=hsa) ngspice solves every
# DC sweep point of the array deck from scratch, about 340 Newton iterations
# a point. Nodesets at the deck's own operating point cut that to about a
# dozen and leave the solution where it was. Nodes driven by a source take
# none, because KLU has no diagonal element for them, and the array's own
# nodes are left out, because every nodeset costs time at each iteration.
NODE_RE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)


def driven_nodes(text):
    """Nodes set by a top-level voltage or behavioural source, or named in the
    deck's own nodesets."""
    driven = set()
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "vb" and len(words) > 2:
            driven.update(word for word in words[1:3] if word != "0")
        elif words[0] == ".nodeset":
            driven.update(re.findall(r"v\(([^)]+)\)", line))
    return driven


def nodeset_card(text, driven, skip=("xarray.",), source="node list"):
    """A .nodeset card from ngspice's 'print all' of an operating point."""
    pairs = []
    for node, value in NODE_RE.findall(text):
        node = node.lower()
        if "#" in node or node in driven or node.startswith(skip):
            continue
        try:
            volts = float(value)
        except ValueError:
            raise CharacteriseError(f"{source}: {node} = {value!r} is not a number") from None
        if not math.isfinite(volts):
            raise CharacteriseError(f"{source}: {node} is not finite")
        pairs.append(f"v({node})={volts:.9g}")
    if len(pairs) < 10:
        raise CharacteriseError(f"{source}: only {len(pairs)} node voltages read")
    return ".nodeset " + "\n+ ".join(pairs)


def starting_point(folder, name, text):
    """Run the deck's circuit to its operating point and return a .nodeset
    card of its node voltages."""
    circuit = text[:text.index("\n.control")]
    run_deck(folder, f"{name}_op", circuit + "\n.control\nset num_threads=1\nop\n"
             f"print all > {name}_nodes.txt\nquit\n.endc\n.end\n")
    path = pathlib.Path(folder) / f"{name}_nodes.txt"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    return nodeset_card(path.read_text(errors="replace"), driven_nodes(circuit),
                        source=str(path))


def with_start(text, card):
    """The deck with the nodeset card ahead of its control section."""
    at = text.index("\n.control")
    return text[:at] + "\n* Starting point: the deck's own operating point\n" + card + text[at:]


def figures(text, names, source):
    found = {name: value for name, value in FIGURE_RE.findall(text)}
    values = {}
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{source}: printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise CharacteriseError(f"{source}: {name} = {found[name]!r} "
                                    f"is not a number") from None
        if not math.isfinite(values[name]):
            raise CharacteriseError(f"{source}: {name} is not finite")
    return values


def head(title, header, netlist, bias=True):
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches/ibias_source.spice'}", "",
             "* Supplies",
             "vvss  VSS  0 0",
             "vvdda VDDA 0 {vdd}",
             "vvddd VDDD 0 {vdd}", ""]
    if bias:
        lines += ["* Bias",
                  "iref IBREF 0 10u",
                  "xsource VDDA IBREF IBIAS ibias_source",
                  "cstim_ibias IBIAS 0 0.2p",
                  "xbias VDDA VSS IBIAS VBP VBC VBA bias", ""]
    return lines


def nets(prefix, count=UNITS + 1):
    return " ".join(f"{prefix}{k}" for k in range(count))


def array_card(tail):
    return (f"xarray VDDA VSS VBP VBC {nets('TR')} {nets('GP')} {nets('GN')} "
            f"{nets('GC')} {tail} cell_array")


# ------------------------------------------------------------------------------
# Array, comparator and output impedance
# ------------------------------------------------------------------------------
def threshold_sweep(name):
    # Under the sign-off header a DC point with a unit parked costs about
    # 2.5 s, so the threshold is found in three short sweeps: five coarse
    # points centred where the probe balances the two parked currents, then
    # two points either side of its crossing, then two points either side of
    # the line through those. The preamp output is linear in the probe
    # current to 0.1 % over +-100 nA of the crossing (tt_1v80_27c, sample 1),
    # so the last pair holds the crossing; the reading fails where it does
    # not. The coarse crossing alone missed the true one by more than 20 nA
    # in two samples.
    coarse = PROBE_SPAN / 4
    return [
        f"let low = $balance - {2 * coarse:g}",
        f"let high = $balance + {2 * coarse:g}",
        f"dc iprobe $&low $&high {coarse:g}",
        "let v_out = v(PA) - v(PB)",
        "meas dc coarse when v_out=0",
        # two-point sweeps stop half a step past their second point, so
        # that rounding can neither drop it nor add a third
        f"let low = coarse - {PROBE_STEP:g}",
        f"let high = low + {3 * PROBE_STEP:g}",
        # vectors stay in the plot they were made in, variables do not
        "set pair_low = \"$&low\"",
        f"dc iprobe $&low $&high {2 * PROBE_STEP:g}",
        "let v_out = v(PA) - v(PB)",
        f"let secant = $pair_low - v_out[0] * {2 * PROBE_STEP:g} / (v_out[1] - v_out[0])",
        f"let low = secant - {PROBE_STEP / 2:g}",
        f"let high = low + {1.5 * PROBE_STEP:g}",
        f"dc iprobe $&low $&high {PROBE_STEP:g}",
        "let i_a = i(vcala)",
        "let i_b = i(vcalb)",
        "let v_out = v(PA) - v(PB)",
        f"wrdata {name} i_a i_b v_out"]


# KLU cuts the time of a point of the array. ngspice runs no noise analysis
# with it, so the comparator's AC and noise go in a deck of their own.
FAST_DC = ".option klu"


def array_circuit(title, header, netlist):
    """The drawn array with the comparator on its calibration buses."""
    lines = head(title, header, netlist)

    # The switch gates take the levels of two real drivers, one steering to
    # IOUTP and one parked. A DC solution can't choose the state of 32
    # latches, and a cell's static current sees its gate level only through
    # COM, so the gates follow these copies.
    lines += [
        "* Drivers whose levels the switch gates copy",
        "xdon VDDD VSS VDDD VDDD VSS DON_GP DON_GN DON_GC driver",
        "xdpk VDDD VSS VDDD VSS VDDD DPK_GP DPK_GN DPK_GC driver",
        ".nodeset v(xdon.M)={vdd} v(xdon.MB)=0 v(xdon.Q)={vdd} v(xdon.QB)=0",
        ".nodeset v(xdpk.M)=0 v(xdpk.MB)={vdd} v(xdpk.Q)=0 v(xdpk.QB)={vdd}",
        "",
        "* Selectors: unit steered to IOUTP, unit parked, all units to IOUTP",
        "vselo SELO 0 dc -1",
        "vselp SELP 0 dc -1",
        "vallp ALLP 0 dc 0",
        "vswsel SWSEL 0 dc 0",
        "bswap SWAP 0 v = v(SWSEL) > 0.5 ? v(VDDD) : 0",
        ""]
    for k in range(UNITS):
        parked = f"abs(v(SELP) - {k}) < 0.25"
        steered = f"(abs(v(SELO) - {k}) < 0.25 || v(ALLP) > 0.5)"
        lines += [
            f"bgp{k} GP{k} 0 v = {parked} ? v(DPK_GP) : ({steered} ? v(DON_GP) : v(DON_GN))",
            f"bgn{k} GN{k} 0 v = {parked} ? v(DPK_GN) : ({steered} ? v(DON_GN) : v(DON_GP))",
            f"bgc{k} GC{k} 0 v = {parked} ? v(DPK_GC) : v(DON_GC)"]
    lines += [
        "bgp31 GP31 0 v = v(SELP) > -0.5 ? v(DPK_GP) : v(DON_GP)",
        "bgn31 GN31 0 v = v(SELP) > -0.5 ? v(DPK_GN) : v(DON_GN)",
        "bgc31 GC31 0 v = v(SELP) > -0.5 ? v(DPK_GC) : v(DON_GC)",
        ""]

    # Trim nodes: the trim decks give each unit DAC's own currents, so the
    # units sink a fixed mid-code current here. Unit 0 and the reference have
    # their real DACs, whose noise the comparator sees.
    lines.append("* Trim nodes")
    for k in range(1, UNITS):
        lines.append(f"itr{k} TR{k} VSS dc {MID_SINK_AMPS:g}")
    for k in (0, REFERENCE):
        lines += [f"xtrim{k} VDDA VSS VBP {MID_LINES} TRD{k} trim_dac",
                  f"vtr{k} TR{k} TRD{k} 0"]
    lines += [
        "",
        "* Array, loads behind ammeters, reference to ground as in the core",
        array_card("IOUTP IOUTN REFP VSS CALAX CALBX"),
        "vmp IOUTP LOADP dc 0 ac 0",
        "vmn IOUTN LOADN dc 0",
        f"rlp LOADP VSS {LOAD_OHMS:g}",
        f"clp LOADP VSS {LOAD_FARADS:g}",
        f"rln LOADN VSS {LOAD_OHMS:g}",
        f"cln LOADN VSS {LOAD_FARADS:g}",
        "vrefp REFP VSS 0",
        "",
        "* Comparator on the calibration buses, latch in reset",
        "vcala CALAX CALA 0",
        "vcalb CALBX CALB 0",
        "iprobe VSS CALA dc 0 ac 1",
        "rclk CMPCLK VSS 500",
        "xsense VDDA VDDD VSS CALA CALB SWAP SA SB sense",
        "xpreamp VDDA VSS VBA SA SB PA PB preamp",
        "xlatch VDDA VSS CMPCLK PA PB CMP strongarm",
        "xlp CMPB CMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
        "xln CMPB CMP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        ".nodeset v(xlatch.Q)=0 v(xlatch.QB)={vdd}",
    ]
    return lines


def comparator_deck(header, netlist):
    """AC transfer and output noise of the sense nodes and preamp, with unit
    0 and the reference parked."""
    lines = array_circuit("comparator: transfer and noise on the drawn buses",
                          header, netlist)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "alter vselp dc = 0",
        "ac dec 20 1k 10g",
        "let sense_mag = mag(v(SA) - v(SB))",
        "let chain_mag = mag(v(PA) - v(PB))",
        "wrdata comparator_ac.txt sense_mag chain_mag",
        "noise v(PA,PB) iprobe dec 20 1k 10g 1",
        "setplot noise1",
        "let density = onoise_spectrum^2",
        "wrdata comparator_noise.txt density",
        "quit",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def array_deck(header, netlist):
    """Cell currents, comparator thresholds and output admittance."""
    lines = array_circuit("array: cell currents, thresholds and output admittance",
                          header, netlist)
    lines += [
        FAST_DC,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Operating point",
        "op",
        "let sink_unit0 = i(vtr0)",
        "let sink_reference = i(vtr31)",
        "let trim_node_v = v(TR1)",
        "let vbp_v = v(VBP)",
        "echo \"vbp_v = $&vbp_v\"",
        "echo \"sink_unit0 = $&sink_unit0\"",
        "echo \"sink_reference = $&sink_reference\"",
        "echo \"trim_node_v = $&trim_node_v\"",
        "",
        "* Each unit alone on IOUTP, then each parked with the reference",
        "dc vselo -1 30 1",
        "let i_p = i(vmp)",
        "let i_n = i(vmn)",
        "let i_ref = i(vrefp)",
        "let vbp = v(VBP)",
        "wrdata array_out.txt i_p i_n i_ref vbp",
        f"dc vselp -1 {PARKED_UNITS - 1} 1",
        "let i_a = i(vcala)",
        "let i_b = i(vcalb)",
        "let i_ref = i(vrefp)",
        "let vbp = v(VBP)",
        "wrdata array_park.txt i_a i_b i_ref vbp",
        "let balance = i_b[1] - i_a[1]",
        "set balance = \"$&balance\"",
        "",
        "* Comparator threshold with unit 0 parked, SWAP low and high: a coarse",
        "* sweep finds the crossing and a fine one around it is read",
        "alter vselp dc = 0",
        *threshold_sweep("offset_swap0.txt"),
        "alter vswsel dc = 1",
        *threshold_sweep("offset_swap1.txt"),
        "alter vswsel dc = 0",
        "alter vselp dc = -1",
        "",
        "* Output admittance of the array at IOUTP, none and all units there",
        "alter @iprobe[acmag] = 0",
        "alter @vmp[acmag] = 1",
        f"ac lin 3 {SIGNAL_HZ[0]:g} {SIGNAL_HZ[1]:g}",
        "let y = -i(vmp) / v(IOUTP)",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        "wrdata admittance_code0.txt y_re y_im",
        "alter vallp dc = 1",
        f"ac lin 3 {SIGNAL_HZ[0]:g} {SIGNAL_HZ[1]:g}",
        "let y = -i(vmp) / v(IOUTP)",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        "wrdata admittance_code31.txt y_re y_im",
        "quit",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Trim DACs
# ------------------------------------------------------------------------------
def trim_deck(header, netlist, units, trim_node_v, vbp):
    """Sink of each listed unit's trim DAC at the trim codes, into the trim
    node's own voltage."""
    lines = head(f"trim: trim DACs of units {units[0]} to {units[-1]}",
                 header, netlist, bias=False)
    # Under the sign-off header each DC point is solved from scratch, and a
    # sweep with the bias block in the deck once found it in another state
    # at one code (ff_1v98_85c, sample 1), which read as an element of the
    # wrong sign in every DAC. VBP comes from the array deck's operating
    # point, and the DACs' own mirror gates are checked for the same fault.
    lines += ["* VBP of the array deck's operating point",
              f"vvbp VBP 0 dc {vbp:.9g}", ""]
    index_to_code = (f"v(IDX) < 7.5 ? 32 * floor(v(IDX) + 0.5) : "
                     f"128 + pow(2, floor(v(IDX) + 0.5) - 8)")
    lines += [
        "* Trim code from the sweep index, and the decoder's lines",
        "vidx IDX 0 dc 4",
        f"bcode CODE 0 v = {index_to_code}",
        f"vtrv TRV 0 dc {trim_node_v:.6g}"]
    for element in range(7):
        lines += [
            f"bu{element} U{element} 0 v = floor(v(CODE) / 32 + 1e-6) > {element} ? v(VDDA) : 0",
            f"bun{element} U{element}N 0 v = v(VDDA) - v(U{element})"]
    for bit in range(5):
        lines += [
            f"bl{bit} L{bit} 0 v = floor(v(CODE) / {1 << bit} + 1e-6) - "
            f"2 * floor(v(CODE) / {2 << bit} + 1e-6) > 0.5 ? v(VDDA) : 0",
            f"bln{bit} L{bit}N 0 v = v(VDDA) - v(L{bit})"]
    steering = " ".join([f"U{e} U{e}N" for e in range(7)]
                        + [f"L{b} L{b}N" for b in (4, 3, 2, 1, 0)])
    lines += ["", "* DACs into the trim node voltage"]
    for k in units:
        lines += [f"xtrim{k} VDDA VSS VBP {steering} OUT{k} trim_dac",
                  f"vtr{k} TRV OUT{k} 0"]
    sinks = " ".join(f"sink{k}" for k in units)
    gates = " ".join(f"vg{k}" for k in units)
    lines += [
        "",
        FAST_DC,
        # Fixed gmin steps take a twentieth of the iterations here and land
        # nearer the exact solution. The array deck keeps dynamic stepping,
        # because with a unit parked the fixed steps fell into a transient
        # start that did not end.
        ".option gminsteps=3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vidx 0 {len(TRIM_CODES) - 1} 1",
        *[f"let sink{k} = i(vtr{k})" for k in units],
        *[f"let vg{k} = v(xtrim{k}.VG)" for k in units],
        f"wrdata trim_{units[0]}.txt {sinks} {gates}",
        "quit",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Switching transient
# ------------------------------------------------------------------------------
def switching_stimulus():
    periods = SWITCH_EDGES[-1] + 5
    t_stop = SWITCH_T0 + periods * stimulus.PERIOD
    changes = [(stimulus.launch_time(SWITCH_T0, edge), (n + 1) % 2)
               for n, edge in enumerate(SWITCH_EDGES)]
    cards = [stimulus.driven_pin("CLK", stimulus.clock_points(SWITCH_T0, periods),
                                 stimulus.CLOCK_OHMS),
             stimulus.driven_pin("T", stimulus.logic_points(0, changes),
                                 stimulus.DATA_OHMS)]
    return cards, t_stop


def switching_deck(header, netlist):
    """Cells 0 to 7 switching together on clock leaf CK0, through their own
    drivers, into the loads."""
    lines = head("switching: eight cells stepping between the outputs",
                 header, netlist)
    cards, t_stop = switching_stimulus()
    lines += ["* Clock and steering input", *cards, "",
              "xtree VDDD VSS CLK CK0 CK1 CK2 CK3 CKR clock_tree"]
    lines.append("* Eight drivers on leaf CK0, as in the core")
    for k in range(SWITCH_CELLS):
        lines.append(f"xdriver{k} VDDD VSS CK0 T VSS GP{k} GN{k} GC{k} driver")
    # The idle units hold still, so one driver sets the levels of all their
    # gates, and the reference steers to REFP.
    lines += [
        "xdoff VDDD VSS CK1 VSS VSS GPOFF GNOFF GCOFF driver",
        "xdref VDDD VSS CK3 VDDD VSS GP31 GN31 GC31 driver"]
    for k in range(SWITCH_CELLS, UNITS):
        lines += [f"vgp{k} GP{k} GPOFF 0", f"vgn{k} GN{k} GNOFF 0",
                  f"vgc{k} GC{k} GCOFF 0"]
    lines.append("* Trim nodes at the mid-code sink")
    for k in range(UNITS + 1):
        lines.append(f"itr{k} TR{k} VSS dc {MID_SINK_AMPS:g}")
    lines += [
        array_card("IOUTP IOUTN REFP REFN CALA CALB"),
        "rrp REFP VSS 25",
        "rrn REFN VSS 25",
        "rca CALA VSS 10k",
        "rcb CALB VSS 10k",
        f"rlp LOADP VSS {LOAD_OHMS:g}",
        f"clp LOADP VSS {LOAD_FARADS:g}",
        f"rln LOADN VSS {LOAD_OHMS:g}",
        f"cln LOADN VSS {LOAD_FARADS:g}",
        "vmp IOUTP LOADP 0",
        "vmn IOUTN LOADN 0",
        "",
        FAST_DC,
        f".tran 5p {t_stop * 1e9:.4f}n 0 50p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(LOADP) v(LOADN)",
        "run",
        "let i_outp = v(LOADP) / 25",
        "let i_outn = v(LOADN) / 25",
        "wrdata switching.txt i_outp i_outn",
        "quit",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the results
# ------------------------------------------------------------------------------
def read_columns(path, columns, points=None):
    """Sweep columns of a wrdata file; the first column is the sweep."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip()]
    if not lines:
        raise CharacteriseError(f"{path}: empty file")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CharacteriseError(f"{path}:{number}: {len(fields)} fields, "
                                    f"expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: not a number") from None
    if not rows:
        raise CharacteriseError(f"{path}: no rows under the header")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: non-finite value")
    if points is not None and len(rows) != points:
        raise CharacteriseError(f"{path}: {len(rows)} points, expected {points}")
    result = {"sweep": table[:, 0]}
    for name in columns:
        if name not in header:
            raise CharacteriseError(f"{path}: no column {name}")
        result[name] = table[:, header.index(name)]
    return result


def steady(values, expected, what, tolerance=20e-6):
    """A bias node that every point of a sweep must share, within 20 uV."""
    worst = float(np.max(np.abs(np.asarray(values) - expected)))
    if worst > tolerance:
        raise CharacteriseError(f"{what} moved by {worst * 1e3:.3f} mV within "
                                f"the sweep, so a point found another operating "
                                f"point")


def alike(values, what, tolerance=0.1):
    """Currents of cells that differ only by mismatch, each within 10 % of
    their median: a point in another state (a driver copy flipped, say)
    carries a whole cell or all of them more."""
    values = np.asarray(values, dtype=float)
    median = float(np.median(values))
    worst = int(np.argmax(np.abs(values / median - 1)))
    if not median > 0 or abs(values[worst] / median - 1) > tolerance:
        raise CharacteriseError(f"{what}: point {worst} reads {values[worst] * 1e6:.3f} uA "
                                f"against a median of {median * 1e6:.3f} uA, so it "
                                f"found another operating point")


def crossing(x, y, what):
    """x where y crosses zero, by linear interpolation; exactly one crossing."""
    # a point exactly at zero counts with the positive side, so that it
    # makes one crossing and not two
    signs = np.where(np.asarray(y) >= 0, 1, -1)
    changes = np.nonzero(np.diff(signs) != 0)[0]
    if changes.size != 1:
        raise CharacteriseError(f"{what}: {changes.size} zero crossings in the "
                                f"sweep, expected one")
    i = int(changes[0])
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def comparator_threshold(path):
    """I_A - I_B at which the preamp output crosses zero."""
    data = read_columns(path, ["i_a", "i_b", "v_out"])
    probe = data["sweep"]
    difference = data["i_a"] + probe - data["i_b"]
    at = crossing(probe, data["v_out"], path)
    return float(np.interp(at, probe, difference))


def bandwidth(freq, magnitude, what):
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise CharacteriseError(f"{what}: no -3 dB point in the sweep")
    i = int(below[0])
    # log-linear interpolation between the two points around the corner
    f0, f1 = math.log(freq[i - 1]), math.log(freq[i])
    m0, m1 = magnitude[i - 1], magnitude[i]
    return math.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0))


def noise_figures(path, gain):
    """One-firing sigma referred to the CALA current, and the correlation
    of the output noise one firing spacing apart."""
    data = read_columns(path, ["density"])
    freq, density = data["sweep"], data["density"]
    width = np.diff(freq)
    total = float(np.sum(width * (density[1:] + density[:-1]) / 2))
    shifted = density * np.cos(2 * math.pi * freq * FIRING_SPACING)
    lagged = float(np.sum(width * (shifted[1:] + shifted[:-1]) / 2))
    if total <= 0:
        raise CharacteriseError(f"{path}: no output noise")
    return math.sqrt(total) / gain, lagged / total


def trim_elements(path, units):
    """Each unit's 12 element currents from its sinks at TRIM_CODES."""
    data = read_columns(path, [f"sink{k}" for k in units] + [f"vg{k}" for k in units],
                        len(TRIM_CODES))
    for k in units:
        steady(data[f"vg{k}"], data[f"vg{k}"][4], f"{path}: vg{k}")
    elements = {}
    for k in units:
        sink = data[f"sink{k}"]
        unary = [sink[e] - sink[e + 1] for e in range(7)]
        binary = [sink[4] - sink[8 + bit] for bit in (4, 3, 2, 1, 0)]
        weights = unary + binary
        largest = max(weights, key=abs)
        if abs(largest) > measure.UNIT_AMPS:
            raise CharacteriseError(f"{path}: unit {k} has an element of "
                                    f"{largest:.3g} A, more than a unit")
        elements[k] = {"weights": weights, "mid_sink": float(sink[4])}
    return elements


def switching_delays(path):
    """Effective on and off delays of a cell's current, from the load charge."""
    data = measure.read_wrdata(path, ["i_outp", "i_outn"])
    time = data["time"]
    period = stimulus.PERIOD
    on, off, delay, edge = [], [], [], []
    for number, edge_index in enumerate(SWITCH_EDGES):
        start = SWITCH_T0 + edge_index * period
        stop = SWITCH_T0 + (SWITCH_EDGES[number + 1] if number + 1 < len(SWITCH_EDGES)
                            else SWITCH_EDGES[-1] + 4) * period
        for side in ("i_outp", "i_outn"):
            current = data[side]
            before = measure.window_mean(time, current, start - SWITCH_TAIL, start)
            after = measure.window_mean(time, current, stop - SWITCH_TAIL, stop)
            step = after - before
            if abs(step) < 0.5 * SWITCH_CELLS * measure.UNIT_AMPS:
                raise CharacteriseError(f"{path}: {side} moved "
                                        f"{step * 1e6:.2f} uA at "
                                        f"{start * 1e9:.2f} ns")
            excess = measure.window_mean(time, current - after, start, stop) * (stop - start)
            (on if step > 0 else off).append(-excess / step)
        difference = data["i_outp"] - data["i_outn"]
        low = measure.window_mean(time, difference, start - SWITCH_TAIL, start)
        high = measure.window_mean(time, difference, stop - SWITCH_TAIL, stop)
        inside = (time >= start) & (time <= stop)
        fraction = (difference[inside] - low) / (high - low)
        times = time[inside]
        t50 = times[np.nonzero(fraction >= 0.5)[0][0]]
        t10 = times[np.nonzero(fraction >= 0.1)[0][0]]
        t90 = times[np.nonzero(fraction >= 0.9)[0][0]]
        delay.append(t50 - start)
        edge.append(t90 - t10)
    return {"on_delay_s": float(np.mean(on)), "off_delay_s": float(np.mean(off)),
            "switch_delay_s": float(np.mean(delay)),
            "switch_edge_s": float(np.mean(edge))}


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------
def characterise(folder, header=None, netlist=None):
    """Run every block simulation in folder and return (params, figures)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not pathlib.Path(path).is_file():
            raise CharacteriseError(f"{name} does not name a file ({path!r})")

    # array, comparator and output impedance
    run_deck(folder, "comparator", comparator_deck(header, netlist))
    deck = array_deck(header, netlist)
    text = run_deck(folder, "array",
                    with_start(deck, starting_point(folder, "array", deck)))
    point = figures(text, ["sink_unit0", "sink_reference", "trim_node_v",
                           "vbp_v"], folder / "array.log")
    out = read_columns(folder / "array_out.txt", ["i_p", "i_n", "i_ref", "vbp"], UNITS + 1)
    park = read_columns(folder / "array_park.txt", ["i_a", "i_b", "i_ref", "vbp"],
                        PARKED_UNITS + 1)
    for name, sweep in (("array_out.txt", out), ("array_park.txt", park)):
        steady(sweep["vbp"], point["vbp_v"], f"{folder / name}: VBP")

    # Units sink MID_SINK_AMPS in the array deck, unit 0 its own DAC's
    # current. Each is brought back to that fixed sink, and the trim deck's
    # mid-code sink is taken off again below.
    base_sink = [point["sink_unit0"]] + [MID_SINK_AMPS] * (UNITS - 1)
    unit_out = out["i_p"][1:] - out["i_p"][0]
    alike(unit_out, folder / "array_out.txt")
    alike(park["i_a"][1:], folder / "array_park.txt")
    ratio = park["i_a"][1:] / unit_out[:PARKED_UNITS]
    unit_park = np.concatenate([park["i_a"][1:],
                                unit_out[PARKED_UNITS:] * ratio.mean()])
    # REFP also takes the reference's own bleed, which alone stays there
    # while the reference is parked
    ref_out = float(np.mean(out["i_ref"]) - np.mean(park["i_ref"][1:]))
    ref_park = float(np.mean(park["i_b"][1:]))
    bleed_p = float(out["i_p"][0])
    bleed_n = float(out["i_n"][0] - np.sum(unit_out))

    thresholds = [comparator_threshold(folder / "offset_swap0.txt"),
                  comparator_threshold(folder / "offset_swap1.txt")]

    ac = read_columns(folder / "comparator_ac.txt", ["sense_mag", "chain_mag"])
    sense_hz = bandwidth(ac["sweep"], ac["sense_mag"], "sense nodes")
    chain_hz = bandwidth(ac["sweep"], ac["chain_mag"], "sense to preamp output")
    sense_tau = 1 / (2 * math.pi * sense_hz)
    omega = 2 * math.pi * chain_hz
    ratio = 2 / (1 + (omega * sense_tau) ** 2) - 1
    if ratio <= 0:
        raise CharacteriseError("the preamp pole lies above the sense pole's "
                                "share of the chain bandwidth")
    preamp_tau = math.sqrt(ratio) / omega
    gain = float(ac["chain_mag"][0])
    noise_amps, noise_corr = noise_figures(folder / "comparator_noise.txt", gain)

    admittance = []
    for code in (0, 31):
        y = read_columns(folder / f"admittance_code{code}.txt", ["y_re", "y_im"], 3)
        if abs(y["sweep"][0] - SIGNAL_HZ[0]) > 1 or abs(y["sweep"][-1] - SIGNAL_HZ[1]) > 1:
            raise CharacteriseError(f"admittance_code{code}.txt: frequencies "
                                    f"{y['sweep']} are not the signal's")
        admittance.append(y)
    # conductance and capacitance at 6.1 MHz, the signal frequency
    omega_signal = 2 * math.pi * SIGNAL_HZ[0]
    out_g = [float(y["y_re"][0]) for y in admittance]
    out_c = [float(y["y_im"][0]) / omega_signal for y in admittance]
    zout_20mhz = [1 / abs(complex(y["y_re"][-1], y["y_im"][-1])) for y in admittance]

    # trim DACs of every unit in one deck, since each DC point costs about the
    # same whatever the deck holds
    units = list(range(UNITS))
    # This deck takes no starting point: its sweep moves most of its nodes,
    # and 960 nodesets cost more at each iteration than they save
    run_deck(folder, "trim", trim_deck(header, netlist, units,
                                       point["trim_node_v"], point["vbp_v"]))
    elements = trim_elements(folder / "trim_0.txt", units)

    # switching
    run_deck(folder, "switching", switching_deck(header, netlist))
    timing = switching_delays(folder / "switching.txt")

    unit_out_mid, unit_park_mid = [], []
    for k in range(UNITS):
        shift = base_sink[k] - elements[k]["mid_sink"]
        unit_out_mid.append(float(unit_out[k] + shift))
        unit_park_mid.append(float(unit_park[k] + shift))

    params = {
        "unit_out_amps": unit_out_mid,
        "unit_park_amps": unit_park_mid,
        "ref_out_amps": ref_out,
        "ref_park_amps": ref_park,
        "trim_element_amps": [elements[k]["weights"] for k in range(UNITS)],
        "bleed_p_amps": bleed_p,
        "bleed_n_amps": bleed_n,
        "out_g_siemens": out_g,
        "out_c_farads": out_c,
        "load_ohms": LOAD_OHMS,
        "load_farads": LOAD_FARADS,
        "on_delay_s": timing["on_delay_s"],
        "off_delay_s": timing["off_delay_s"],
        "cmp_offset_amps": thresholds,
        "cmp_sense_tau_s": sense_tau,
        "cmp_preamp_tau_s": preamp_tau,
        "cmp_noise_amps": noise_amps,
        "cmp_noise_corr": noise_corr,
        "cmp_latch_delay_s": LATCH_DELAY,
    }

    units = np.array(unit_out_mid)
    extra = {
        "unit_mean_ua": float(units.mean() * 1e6),
        "spread_pct": float(100 * np.max(np.abs(units / ref_out - 1))),
        "ref_ua": ref_out * 1e6,
        "park_delta_pct": float(100 * np.max(np.abs(
            np.array(unit_park_mid) / units - 1))),
        "ref_park_delta_pct": 100 * (ref_park / ref_out - 1),
        "trim_lsb_na": float(np.mean([elements[k]["weights"][11] for k in range(UNITS)]) * 1e9),
        "offset0_pct": 100 * thresholds[0] / ref_out,
        "offset1_pct": 100 * thresholds[1] / ref_out,
        "sense_mhz": sense_hz / 1e6,
        "chain_mhz": chain_hz / 1e6,
        "noise_pct": 100 * noise_amps / ref_out,
        "noise_corr": noise_corr,
        "zout_kohm": 31 * min(zout_20mhz) / 1e3,
        "on_delay_ns": timing["on_delay_s"] * 1e9,
        "off_delay_ns": timing["off_delay_s"] * 1e9,
        "switch_delay_ns": timing["switch_delay_s"] * 1e9,
        "switch_edge_ns": timing["switch_edge_s"] * 1e9,
    }
    return params, extra
