#!/usr/bin/env python3
# ==============================================================================
# well_sidewall.py : n-well sidewall capacitance added to the array extraction
# ==============================================================================
"""Writes the array netlist that the benches simulate.

Magic's capacitance extraction gives each n-well its area term only. The
wells of the common node (M3 to M8) and of the trim node (M2) sit on signal
nets, so their sidewall junction to the substrate is added here as one
capacitor a well, from the kit's ps2nw junction figures at a fixed reverse
bias. The output is generated and never committed.

usage: well_sidewall.py LAYOUT.gds MAGIC.spice OUT.spice
"""

import re
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# ps2nw junction of the kit's parasitic diode model, typed in from its card
CJSW_F_PER_UM = 0.5822e-15
MJSW          = 0.2433
PHP_V         = 0.5348

# The common node sits at 0.58 V (ff, 85 C) to 0.87 V (ss, -40 C). The lower
# end gives the larger capacitance.
BIAS_V = 0.6

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20)}
CELLS  = 32

# Wells are told apart by the gates they hold: the common-node well holds
# M3 to M8 with two fingers each, the trim well M2 alone.
WELL_NETS = {12: "xcell{cell}_com", 1: "TR{cell}"}


class WellError(Exception):
    pass


def sidewall_f(perimeter_um):
    return CJSW_F_PER_UM * perimeter_um * (1 + BIAS_V / PHP_V) ** -MJSW


def well_perimeters(gds):
    """Perimeter of each kind of cell well in um, by its gate count."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(layout.find_layer(*spec))).merged()
              for name, spec in LAYERS.items()}
    gates = region["poly"] & region["diff"]

    found = {count: [] for count in WELL_NETS}
    for polygon in region["nwell"].each():
        count = (gates & db.Region(polygon)).count()
        if count in found:
            found[count].append(polygon.perimeter() * layout.dbu)

    perimeters = {}
    for count, values in found.items():
        if len(values) != CELLS:
            raise WellError(f"{gds}: {len(values)} wells hold {count} gates, expected {CELLS}")
        if max(values) - min(values) > 0.01 * max(values):
            raise WellError(f"{gds}: wells with {count} gates differ in perimeter "
                            f"({min(values):.2f} to {max(values):.2f} um)")
        perimeters[count] = max(values)
    return perimeters


def add_sidewalls(netlist, perimeters):
    lines = netlist.splitlines()
    ends = [k for k, line in enumerate(lines) if re.match(r"\.ends\b", line, re.I)]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt cell_array") for line in lines):
        raise WellError("the extracted netlist does not hold exactly one cell_array subcircuit")
    nets = set()
    for line in lines:
        if line and line[0] in "XxCc":
            nets.update(line.split()[1:5])

    cards = [f"* n-well sidewalls at {BIAS_V} V reverse bias, added by spice/well_sidewall.py"]
    for count, net in WELL_NETS.items():
        farad = sidewall_f(perimeters[count])
        for cell in range(CELLS):
            name = net.format(cell=cell)
            if name not in nets:
                raise WellError(f"net {name} is not in the extracted netlist")
            cards.append(f"Cwell_{name} {name} VSS {farad * 1e15:.3f}f")
    return "\n".join(lines[:ends[0]] + cards + lines[ends[0]:]) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    gds, magic, out = argv[1:]
    try:
        perimeters = well_perimeters(gds)
        with open(magic) as handle:
            text = add_sidewalls(handle.read(), perimeters)
    except (OSError, WellError) as error:
        raise SystemExit(f"well_sidewall: {error}")
    with open(out, "w") as handle:
        handle.write(text)
    for count, net in WELL_NETS.items():
        print(f"{net.format(cell='N')}: {perimeters[count]:.2f} um, {sidewall_f(perimeters[count]) * 1e15:.2f} fF")


if __name__ == "__main__":
    main(sys.argv)
