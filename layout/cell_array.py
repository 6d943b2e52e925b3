#!/usr/bin/env python3
# ==============================================================================
# cell_array.py : drawn array of the 32 unit current cells
# ==============================================================================
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (um), as in spice/unit_cell.spice
# ------------------------------------------------------------------------------
# Width is per finger. M3 to M8 must share one length, because the switch row
# and the cascode row are aligned contact strip for contact strip.
#            width   length  fingers  lvt
DEVICES = {
    "m1":  (3.43,   2.50,   4,       False),
    "m2":  (6.00,   0.50,   1,       True),
    "m3":  (6.00,   0.35,   2,       True),
    "m4":  (6.00,   0.35,   2,       True),
    "m7":  (6.00,   0.35,   2,       True),
    "m5":  (3.00,   0.35,   2,       True),
    "m6":  (3.00,   0.35,   2,       True),
    "m8":  (3.00,   0.35,   2,       True),
    "m9":  (3.00,   2.00,   1,       False),
    "m10": (3.00,   2.00,   1,       False),
}

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------
# GDS numbers from libs.tech/klayout/tech/sky130A.lyp, rules from
# libs.tech/klayout/drc/sky130A_mr.drc and libs.tech/magic/sky130A.tech.
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "psdm":  (94, 20), "nsdm":  (93, 44),
    "lvtn":  (125, 44), "li":   (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

SD         = 0.29    # source and drain length, one contact column
CUT        = 0.17    # licon and mcon
LICON_GAP  = 0.17
MCON_GAP   = 0.19
ENDCAP     = 0.13    # poly beyond diffusion
IMPLANT    = 0.125   # psdm and nsdm around diffusion
WELL       = 0.18    # nwell around diffusion and tap
LVT        = 0.18    # lvtn around the gate
POLY_CUT   = 0.30    # diffusion edge to the licon of a gate contact
TAP_GAP    = 0.40    # tap to diffusion
WELL_GAP   = 1.40    # between wells on different nets
TAP_CUT    = 0.12    # tap around its licons, in one direction
RAIL_GAP   = 0.585   # source row, VDDA rail edge to diffusion
TRACK      = 0.30    # met2 track width
TRACK_STEP = 0.60
LINE       = 0.34    # met3 trim line width
LANE       = 0.40    # met4 trim lane width
LANE_STEP  = 0.90
BUS        = 0.40    # met3 output bus width
BUS_STEP   = 0.90
SPINE      = 0.60    # met3 and met4 spines
SPINE_STEP = 1.50

# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------
# Each M1 pair slot holds two fingers on one shared drain.
ROWS, SLOTS             = 8, 8
UNITS                   = 31
REFERENCE               = 31
GRID_ROWS, GRID_COLUMNS = 4, 8
CHANNEL_STEP            = 0.70

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cell_array")


def snap(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------
def cuts(layer, x0, y0, y1, gap, margin):
    count = max(1, int((y1 - y0 - 2 * margin - CUT) // (CUT + gap)) + 1)
    span = CUT + (count - 1) * (CUT + gap)
    start = snap(y0 + (y1 - y0 - span) / 2 - 0.0025)
    for k in range(count):
        bottom = start + k * (CUT + gap)
        box(layer, x0, bottom, x0 + CUT, bottom + CUT)
    return start, start + span


def strip(x0, y0, y1, reach=None, margin=0.06):
    """Contacts down one source, drain or tap region, and a met1 strip that
    runs on to the height reach."""
    low, high = cuts("licon", x0 + 0.06, y0, y1, LICON_GAP, margin)
    low, high = low - 0.08, high + 0.08
    box("li", x0 + 0.06, low, x0 + 0.06 + CUT, high)
    low, high = cuts("mcon", x0 + 0.06, low, high, MCON_GAP, 0.0)
    low, high = low - 0.06, high + 0.06
    if reach is not None:
        low, high = min(low, reach - 0.16), max(high, reach + 0.16)
    box("met1", x0, low, x0 + SD, high)


def gate_contact(x, y):
    half = CUT / 2
    box("licon", x - half, y - half, x + half, y + half)
    box("poly", x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
    box("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    box("li", x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
    box("mcon", x - half, y - half, x + half, y + half)
    box("met1", x - 0.145, y - half - 0.09, x + 0.145, y + half + 0.09)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack(x, y, low, high):
    pads = {1: ("met1", 0.16), 2: ("met2", 0.185), 3: ("met3", 0.25), 4: ("met4", 0.25)}
    for level in range(low, high + 1):
        name, half = pads[level]
        box(name, x - half, y - half, x + half, y + half)
    for level in range(low, high):
        (via1, via2, via3)[level - 1](x, y)


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
def diffusion(x, y, width, length, gates, lvt):
    """Left edges of the source and drain regions and of the gates."""
    size = gates * length + (gates + 1) * SD
    box("diff", x, y, x + size, y + width)
    box("psdm", x - IMPLANT, y - IMPLANT, x + size + IMPLANT, y + width + IMPLANT)
    if lvt:
        box("lvtn", x - LVT, y - LVT, x + size + LVT, y + width + LVT)
    regions = [x + k * (SD + length) for k in range(gates + 1)]
    poly = [region + SD for region in regions[:-1]]
    for left in poly:
        box("poly", left, y - ENDCAP, left + length, y + width + ENDCAP)
    return regions, poly


def gate_up(gate, length, top):
    x, y = gate + length / 2, top + POLY_CUT + CUT / 2
    box("poly", gate, top, gate + length, y)
    gate_contact(x, y)
    return x, y


def bar_contact(poly, length, top):
    x = (poly[0] + poly[-1] + length) / 2
    y = top + POLY_CUT + CUT / 2
    box("poly", poly[0], top + 0.1, poly[-1] + length, y + CUT / 2 + 0.08)
    gate_contact(x, y)
    return x, y


def ntap(x, y0, y1, reach=None):
    box("tap", x, y0, x + SD, y1)
    box("nsdm", x - IMPLANT, y0 - IMPLANT, x + SD + IMPLANT, y1 + IMPLANT)
    strip(x, y0, y1, reach, TAP_CUT)


def ptap(x0, y0, x1, y1):
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


# ------------------------------------------------------------------------------
# Common-centroid order of the M1 pairs
# ------------------------------------------------------------------------------
def row_step():
    return RAIL_GAP + DEVICES["m1"][0] + 1.0


def finger_places(row, slot):
    """Centres (um) of the fingers of a pair and of its mirror pair."""
    pitch = DEVICES["m1"][1] + SD
    split = SD + TAP_GAP
    first = []
    for k in (0, 1):
        finger = 2 * slot + k - (SLOTS - 0.5)
        first.append((finger * pitch + (split if finger > 0 else -split), (row - (ROWS - 1) / 2) * row_step()))
    return first + [(-x, -y) for x, y in first]


def thermometer_order():
    """Cell index of each pair slot. The mirror pairs cancel linear gradients.
    The reference takes a central pair, and each next unit is the pair that
    keeps the running sums of the x2, y2 and xy errors smallest."""
    pairs = [(row, slot) for row in range(ROWS // 2) for slot in range(SLOTS)]
    centre = (ROWS // 2 - 1, SLOTS // 2 - 1)
    pairs.remove(centre)

    def moments(pair):
        places = finger_places(*pair)
        return [sum(x * x for x, _ in places), sum(y * y for _, y in places), sum(x * y for x, y in places)]

    terms = {pair: moments(pair) for pair in pairs}
    means = [sum(t[k] for t in terms.values()) / len(pairs) for k in range(3)]
    spread = [max(abs(t[k] - means[k]) for t in terms.values()) or 1 for k in range(3)]
    order, running = [], [0.0, 0.0, 0.0]
    while pairs:
        def after(pair):
            return max(abs(running[k] + (terms[pair][k] - means[k])) / spread[k] for k in range(3))
        best = min(pairs, key=lambda pair: (after(pair), pair))
        running = [running[k] + terms[best][k] - means[k] for k in range(3)]
        order.append(best)
        pairs.remove(best)

    owner = {}
    for cell, (row, slot) in enumerate(order + [centre]):
        owner[row, slot] = cell
        owner[ROWS - 1 - row, SLOTS - 1 - slot] = cell
    return owner


# ------------------------------------------------------------------------------
# Unit tile, M2 to M10 of one cell
# ------------------------------------------------------------------------------
def tile_plan():
    fingers = {name: DEVICES[name][2] for name in DEVICES}
    assert fingers == {"m1": 4, "m2": 1, "m3": 2, "m4": 2, "m7": 2, "m5": 2, "m6": 2, "m8": 2, "m9": 1, "m10": 1}, \
        "the tile and the source rows are drawn for these finger counts"
    w2, l2 = DEVICES["m2"][:2]
    wa = max(DEVICES[name][0] for name in ("m3", "m4", "m7"))
    wb = max(DEVICES[name][0] for name in ("m5", "m6", "m8"))
    w9, l9 = DEVICES["m9"][:2]
    lengths = {DEVICES[name][1] for name in ("m3", "m4", "m5", "m6", "m7", "m8")}
    assert len(lengths) == 1, "M3 to M8 must share one length"
    assert DEVICES["m9"][:2] == DEVICES["m10"][:2], "M9 and M10 must match"
    length = lengths.pop()
    island = 2 * length + 3 * SD

    plan = {"length": length, "island": island, "wa": wa, "wb": wb, "w2": w2, "l2": l2, "w9": w9, "l9": l9}
    edge = 0.65
    plan["left"] = edge + WELL
    left_width = TAP_GAP + SD + max(l2 + 2 * SD, 2 * l9 + 3 * SD)
    plan["com_well"] = edge + WELL + left_width + WELL + WELL_GAP
    plan["row_x"] = plan["com_well"] + WELL
    plan["row_width"] = 3 * island + 2 * 0.27
    plan["gc_x"] = plan["row_x"] + plan["row_width"] + 0.35
    plan["com_tap"] = plan["row_x"] + plan["row_width"] + 0.7
    plan["width"] = plan["com_tap"] + SD + WELL + edge

    plan["buses"] = [0.5 + k * BUS_STEP for k in (2, 1, 0)]
    plan["row_b"] = plan["buses"][0] + 0.7
    first = plan["row_b"] + max(wb, w9) + POLY_CUT + CUT + 0.9
    names = ["GC", "VSS", "VDDA", "VBP", "SC", "SN", "SP", "COM"]
    plan["tracks"] = {name: first + k * TRACK_STEP for k, name in enumerate(names)}
    plan["row_a"] = plan["tracks"]["COM"] + 1.0
    plan["vbc"] = plan["row_a"] + max(wa, w2) + POLY_CUT + CUT / 2
    plan["height"] = plan["vbc"] + 0.6
    return plan


def track(plan, x0, y):
    box("met2", x0 + 0.65, y - TRACK / 2, x0 + plan["width"] - 0.65, y + TRACK / 2)


def tile(plan, x0, y0, cell, outputs, lane):
    """Returns the point where the trim node meets its met4 lane."""
    t = {name: y0 + y for name, y in plan["tracks"].items()}
    length, island = plan["length"], plan["island"]
    left = x0 + plan["left"]

    # M2 in the trim well
    ya = y0 + plan["row_a"]
    w2, l2 = plan["w2"], plan["l2"]
    regions, poly = diffusion(left + SD + TAP_GAP, ya, w2, l2, 1, DEVICES["m2"][3])
    ntap(left, ya, ya + w2, ya - 0.35)
    strip(regions[0], ya, ya + w2, ya - 0.35)
    box("met1", left, ya - 0.5, regions[0] + SD, ya - 0.2)
    strip(regions[1], ya, ya + w2, t["COM"])
    via1(regions[1] + SD / 2, t["COM"])
    x, y = gate_up(poly[0], l2, ya + w2)
    box("met1", x - 0.145, y, x + 0.145, y0 + plan["vbc"] + 0.16)
    via1(x, y0 + plan["vbc"])
    box("nwell", x0 + 0.65, ya - WELL, regions[1] + SD + WELL, ya + w2 + WELL)

    # Trim node up to its lane
    lane_x, lane_y = x0 + 0.4 + lane * LANE_STEP, ya + 1.0
    via1(regions[0] + SD / 2, lane_y)
    box("met2", min(lane_x, regions[0]) - 0.2, lane_y - TRACK / 2, max(lane_x, regions[0] + SD) + 0.2, lane_y + TRACK / 2)
    stack(lane_x, lane_y, 2, 4)

    # Bleeds M9 and M10 on a shared VDDA source
    yb = y0 + plan["row_b"]
    w9, l9 = plan["w9"], plan["l9"]
    regions, poly = diffusion(left + SD + TAP_GAP, yb, w9, l9, 2, DEVICES["m9"][3])
    ntap(left, yb, yb + w9, t["VDDA"])
    via1(left + SD / 2, t["VDDA"])
    for region, name in zip(regions, ("SP", "VDDA", "SN")):
        strip(region, yb, yb + w9, t[name])
        via1(region + SD / 2, t[name])
    for gate in poly:
        x, y = gate_up(gate, l9, yb + w9)
        box("met1", x - 0.145, y, x + 0.145, t["VBP"] + 0.16)
        via1(x, t["VBP"])
    box("nwell", x0 + 0.65, yb - WELL, regions[2] + SD + WELL, yb + w9 + WELL)

    # Switches M3, M4, M7 above the tracks, cascodes M5, M6, M8 below
    wa, wb = plan["wa"], plan["wb"]
    for k, (switch, cascode, node, gate, output) in enumerate((("m3", "m5", "SP", f"GP{cell}", outputs[0]),
                                                               ("m4", "m6", "SN", f"GN{cell}", outputs[1]),
                                                               ("m7", "m8", "SC", f"GC{cell}", outputs[2]))):
        x = x0 + plan["row_x"] + k * (island + 0.27)
        width = DEVICES[switch][0]
        regions, poly = diffusion(x, ya, width, length, 2, DEVICES[switch][3])
        for region, name in zip(regions, ("COM", node, "COM")):
            strip(region, ya, ya + width, t[name])
            via1(region + SD / 2, t[name])
        cx, cy = bar_contact(poly, length, ya + width)
        label("met1", gate, cx, cy)
        if switch == "m7":
            gc_x = x0 + plan["gc_x"]
            box("met1", cx, cy - 0.145, gc_x + 0.07, cy + 0.145)
            box("met1", gc_x - 0.07, t["GC"] - 0.16, gc_x + 0.07, cy + 0.145)
            box("met1", gc_x - 0.13, t["GC"] - 0.16, gc_x + 0.13, t["GC"] + 0.16)
            via1(gc_x, t["GC"])

        width = DEVICES[cascode][0]
        regions, poly = diffusion(x, yb + wb - width, width, length, 2, DEVICES[cascode][3])
        bottom = yb + wb - width
        for region in (regions[0], regions[2]):
            strip(region, bottom, yb + wb, t[node])
            via1(region + SD / 2, t[node])
        bus = y0 + plan["buses"][k]
        strip(regions[1], bottom, yb + wb, bus)
        stack(regions[1] + SD / 2, bus, 1, 3)
        # The calibration cascode M8 takes its gate from GC, so that it is off
        # with M7 and hides its source node from the CAL bus.
        gate_net = "GC" if cascode == "m8" else "VSS"
        cx, cy = bar_contact(poly, length, yb + wb)
        box("met1", cx - 0.145, cy, cx + 0.145, t[gate_net] + 0.16)
        via1(cx, t[gate_net])

    # psdm spans the gaps between islands, which are narrower than its spacing
    x = x0 + plan["row_x"]
    box("psdm", x, ya - IMPLANT, x + plan["row_width"], ya + wa + IMPLANT)
    box("psdm", x, yb - IMPLANT, x + plan["row_width"], yb + wb + IMPLANT)

    # Common-node well tap and the well itself
    ntap(x0 + plan["com_tap"], yb, ya + wa, t["COM"])
    via1(x0 + plan["com_tap"] + SD / 2, t["COM"])
    box("nwell", x0 + plan["com_well"], yb - WELL, x0 + plan["com_tap"] + SD + WELL, ya + wa + WELL)

    for name in ("COM", "SP", "SN", "SC", "GC"):
        track(plan, x0, t[name])
    return lane_x, lane_y


# ------------------------------------------------------------------------------
# M1 rows in one VDDA well, dummies all round
# ------------------------------------------------------------------------------
def source_array(x0, y0):
    """Returns the drain of each slot, the VDDA and VBP heights of the rows
    and the extent of the well."""
    width, length = DEVICES["m1"][:2]
    half = SLOTS + 1
    step = row_step()
    tap_x = x0 + WELL
    array_x = tap_x + SD + TAP_GAP

    # Each row is split at the centre by a well tap, since no pdiff may lie
    # 15 um or more from an n-tap (Magic's LU.3).
    left_slots = [None] + [None if k % 2 else k // 2 - 1 for k in range(1, half)] + [None]
    right_slots = [None] + [SLOTS // 2 + k // 2 if k % 2 else None for k in range(1, half)] + [None]
    drains, rails, vbp = {}, [], []
    for row in range(-1, ROWS + 1):
        base = y0 + (row + 1) * step
        yd = base + RAIL_GAP
        dummy = row in (-1, ROWS)
        regions, poly = diffusion(array_x, yd, width, length, half, False)
        centre_tap = regions[-1] + SD + TAP_GAP
        more, more_poly = diffusion(centre_tap + SD + TAP_GAP, yd, width, length, half, False)
        regions, poly = regions + more, poly + more_poly
        box("met1", tap_x, base, regions[-1] + SD + TAP_GAP + SD, base + 0.4)
        rails.append(base + 0.2)
        for region, slot in zip(regions, left_slots + right_slots):
            drain = not dummy and slot is not None
            strip(region, yd, yd + width, None if drain else base + 0.2)
            if drain:
                drains[row, slot] = (region + SD / 2, yd + width / 2)
        for k, gate in enumerate(poly):
            if dummy or k in (0, len(poly) - 1):
                box("poly", gate, yd - POLY_CUT - CUT / 2, gate + length, yd)
                gate_contact(gate + length / 2, base + 0.2)
        if not dummy:
            top = yd + width
            for first, last in ((poly[1], poly[half - 1]), (poly[half], poly[-2])):
                box("poly", first, top + 0.1, last + length, top + POLY_CUT + CUT + 0.08)
            for gate in poly[1:-1]:
                gate_contact(gate + length / 2, top + POLY_CUT + CUT / 2)
            box("met1", poly[1], top + 0.2, regions[-1] + SD + 0.3, top + 0.6)
            vbp.append(top + 0.4)
    right = regions[-1] + SD
    bottom, ceiling = y0, y0 + (ROWS + 2) * step - 0.4

    # Well taps at both sides and the centre, met1 only on the rails
    for x in (tap_x, centre_tap, right + TAP_GAP):
        box("tap", x, bottom + 0.2, x + SD, ceiling - 0.2)
        box("nsdm", x - IMPLANT, bottom + 0.2 - IMPLANT, x + SD + IMPLANT, ceiling - 0.2 + IMPLANT)
        cuts("licon", x + 0.06, bottom + 0.2, ceiling - 0.2, LICON_GAP, TAP_CUT)
        box("li", x + 0.06, bottom + 0.1, x + 0.06 + CUT, ceiling - 0.1)
        for rail in rails:
            box("mcon", x + 0.06, rail - CUT / 2, x + 0.06 + CUT, rail + CUT / 2)
            box("met1", x, rail - 0.2, x + SD, rail + 0.2)
    box("nwell", x0, bottom, right + TAP_GAP + SD + WELL, ceiling)
    return drains, rails, vbp, (x0, bottom, right + TAP_GAP + SD + WELL, ceiling)


def main(path):
    owner = thermometer_order()
    plan = tile_plan()
    margin = 2.0
    channel_bottom = margin
    body = channel_bottom + (UNITS + 1) * CHANNEL_STEP + 1.5

    # Source array on the left
    drains, rails, vbp, extent = source_array(margin, body)
    tracks_y = {cell: channel_bottom + 0.5 + cell * CHANNEL_STEP for cell in range(UNITS + 1)}
    spans = {cell: [] for cell in tracks_y}
    for (row, slot), (x, y) in drains.items():
        cell = owner[row, slot]
        line = x + (row - 4) * 0.66
        box("met2", min(x, line) - 0.2, y - TRACK / 2, max(x, line) + 0.2, y + TRACK / 2)
        via1(x, y)
        via2(line, y)
        box("met3", line - LINE / 2, tracks_y[cell] - 0.2, line + LINE / 2, y + 0.2)
        via2(line, tracks_y[cell])
        spans[cell].append(line)

    # Global spines between the source array and the grid
    spine_names = ["VDDA", "VBP", "VBC", "VSS"]
    spine_x = {name: extent[2] + 1.5 + k * SPINE_STEP for k, name in enumerate(spine_names)}
    grid_x = spine_x["VSS"] + 1.5
    grid_height = GRID_ROWS * plan["height"]
    top_y = max(extent[3], body + grid_height)
    for name, x in spine_x.items():
        box("met3", x - SPINE / 2, body, x + SPINE / 2, top_y + 1.0)
        label("met3", name, x, body + 1.0)

    # VDDA rails are fed from both ends, which quarters the worst drop along
    # a row. The right end skips a rail whose via would land next to a via of
    # the grid's VDDA lines.
    vdda_lines = [body + row * plan["height"] + plan["tracks"]["VDDA"] for row in range(GRID_ROWS)]
    for y in rails:
        if min(abs(y - line) for line in vdda_lines) > 1.0:
            box("met1", extent[2] - 1.0, y - 0.2, spine_x["VDDA"] + 0.2, y + 0.2)
            stack(spine_x["VDDA"], y, 1, 3)
    feed, over = margin - 0.5, extent[3] + 1.0
    for y in rails:
        box("met1", feed - 0.2, y - 0.2, extent[0] + 1.0, y + 0.2)
        via1(feed, y)
    box("met2", feed - TRACK / 2, min(rails) - 0.2, feed + TRACK / 2, over + 0.2)
    via2(feed, over)
    box("met3", feed - SPINE / 2, over - SPINE / 2, spine_x["VDDA"], over + SPINE / 2)

    # The source rows' VBP joins its spine through a collector and one jog,
    # placed clear of the grid's VDDA lines, which pass under the VBP spine.
    collector = extent[2] + 0.6
    for y in vbp:
        box("met1", extent[2] - 1.0, y - 0.2, collector + 0.2, y + 0.2)
        via1(collector, y)
    box("met2", collector - TRACK / 2, min(vbp) - 0.2, collector + TRACK / 2, max(vbp) + 0.2)
    jog = max(vbp, key=lambda y: min(abs(y - line) for line in vdda_lines))
    box("met2", collector - TRACK / 2, jog - TRACK / 2, spine_x["VBP"] + 0.3, jog + TRACK / 2)
    via2(spine_x["VBP"], jog)

    # Switch grid, fed from a bus spine down its middle
    gap = 3 * SPINE_STEP + 1.0
    bus_x = {name: grid_x + 4 * plan["width"] + 0.5 + (k + 0.5) * SPINE_STEP
             for k, name in enumerate(("IOUTP", "IOUTN", "CALA"))}
    grid_right = grid_x + GRID_COLUMNS * plan["width"] + gap
    cells = list(range(UNITS)) + [REFERENCE]
    for row in range(GRID_ROWS):
        y0 = body + (GRID_ROWS - 1 - row) * plan["height"]
        for name, key in (("VSS", "VSS"), ("VDDA", "VDDA"), ("VBP", "VBP"), ("VBC", None)):
            y = y0 + (plan["tracks"][key] if key else plan["vbc"])
            box("met2", spine_x[name] - 0.3, y - TRACK / 2, grid_right, y + TRACK / 2)
            via2(spine_x[name], y)
        for column in range(GRID_COLUMNS):
            cell = cells[row * GRID_COLUMNS + column]
            x0 = grid_x + column * plan["width"] + (gap if column >= 4 else 0)
            reference = cell == REFERENCE
            outputs = ("REFP", "REFN", "CALB") if reference else ("IOUTP", "IOUTN", "CALA")
            lane_x, lane_y = tile(plan, x0, y0, cell, outputs, row)
            box("met4", lane_x - LANE / 2, tracks_y[cell] - 0.25, lane_x + LANE / 2, lane_y + 0.25)
            stack(lane_x, tracks_y[cell], 2, 4)
            label("met4", f"TR{cell}", lane_x, lane_y)
            spans[cell].append(lane_x)
            if reference:
                for k, name in enumerate(outputs):
                    y = y0 + plan["buses"][k]
                    box("met3", x0 + 0.3, y - BUS / 2, x0 + plan["width"] - 0.3, y + BUS / 2)
                    label("met3", name, x0 + plan["width"] / 2, y)
        last = grid_right - (plan["width"] if REFERENCE in cells[row * GRID_COLUMNS:(row + 1) * GRID_COLUMNS] else 0)
        for k, name in enumerate(("IOUTP", "IOUTN", "CALA")):
            y = y0 + plan["buses"][k]
            box("met3", grid_x + 0.3, y - BUS / 2, last - 0.3, y + BUS / 2)
            via3(bus_x[name], y)
    for name, x in bus_x.items():
        box("met4", x - SPINE / 2, body, x + SPINE / 2, body + grid_height)
        label("met4", name, x, body + grid_height / 2)

    # Trim tracks, one a cell, under the whole block
    for cell, y in tracks_y.items():
        box("met2", min(spans[cell]) - 0.3, y - TRACK / 2, max(spans[cell]) + 0.3, y + TRACK / 2)

    # Substrate ring on VSS
    x0, y0, x1, y1 = 0.5, 0.5, grid_right + 1.5, top_y + 2.0
    for (a, b, c, d), along in (((x0, y0, x1, y0 + 0.4), True), ((x0, y1 - 0.4, x1, y1), True),
                                ((x0, y0, x0 + 0.4, y1), False), ((x1 - 0.4, y0, x1, y1), False)):
        ptap(a, b, c, d)
        box("li", a, b, c, d)
        box("met1", a, b, c, d)
        if along:
            for x in [a + 0.8 + k * 0.5 for k in range(int((c - a - 1.6) / 0.5))]:
                box("licon", x, b + 0.115, x + CUT, b + 0.115 + CUT)
                box("mcon", x, b + 0.115, x + CUT, b + 0.115 + CUT)
        else:
            for y in [b + 0.8 + k * 0.5 for k in range(int((d - b - 1.6) / 0.5))]:
                box("licon", a + 0.115, y, a + 0.115 + CUT, y + CUT)
                box("mcon", a + 0.115, y, a + 0.115 + CUT, y + CUT)
    box("met3", spine_x["VSS"] - SPINE / 2, top_y, spine_x["VSS"] + SPINE / 2, y1 - 0.2)
    stack(spine_x["VSS"], y1 - 0.2, 1, 3)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
