import math
import os

import pya

PITCH = 3.6                # unit pitch, 0.4 um between Metal5 plates
SIDE = 18                  # 16 active units and the dummy ring
ROW = 3.78                 # stdcell row height
SITE = 0.48
METALS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}
VIA_ABOVE = {"M1": 19, "M2": 29, "M3": 49, "M4": 66, "M5": 125}
ORDER = ["M1", "M2", "M3", "M4", "M5"]
UNITS = {8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cdac_side")


def layer(name):
    return layout.layer(METALS.get(name, name), 0)


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut(lower, x, y, size=0.19):
    """The via above a metal, or the contact for lower = 6."""
    number = VIA_ABOVE.get(lower, lower)
    top.shapes(layout.layer(number, 0)).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def stack(x, y, lower, upper, pad=0.4):
    """Vias from lower to upper metal at one point, with a pad on every metal between."""
    span = ORDER[ORDER.index(lower):ORDER.index(upper) + 1]
    for metal in span[:-1]:
        cut(metal, x, y)
    for metal in span[1:-1]:
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def label(name, text, x, y):
    top.shapes(layout.layer(METALS[name], 25)).insert(pya.DText(text, x, y))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def um(value):
    return f"{value:.2f}u"


def shapes(cell, number):
    found = [shape.bbox().to_dtype(layout.dbu) for shape in pya.Region(cell.begin_shapes_rec(layout.layer(number, 0))).each()]
    return sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)) for b in found})


# KIT STDCELLS
kit = pya.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
stdcells = {}


def stdcell(name):
    if name not in stdcells:
        stdcells[name] = layout.create_cell(f"sg13g2_{name}")
        stdcells[name].copy_tree(kit.cell(f"sg13g2_{name}"))
    return stdcells[name]


# Via points on each pin's Metal1, chosen so that no two Metal2 stubs of a row come closer than 0.41 um.
PINS = {
    "nor2_1": {"A": (0.515, 1.685), "B": (1.47, 1.685), "Y": (1.02, 0.9)},
    "nand3_1": {"C": (0.475, 1.7), "B": (1.03, 1.7), "A": (2.04, 1.7), "Y": (1.6, 1.1)},
    "inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.5)},
    "inv_2": {"A": (0.445, 1.685), "Y": (1.44, 1.685)},
    "inv_4": {"A": (0.9, 1.71), "Y": (2.39, 1.9)},
    "nand2_1": {"B": (0.475, 1.685), "A": (1.435, 1.685), "Y": (0.96, 2.5)},
    "nand2_2": {"B": (0.96, 1.67), "A": (1.92, 2.0), "Y": (1.44, 2.1)},
}
WIDTHS = {"nor2_1": 1.92, "nand3_1": 2.4, "inv_1": 1.44, "inv_2": 1.92, "inv_4": 2.88, "nand2_1": 1.92, "nand2_2": 2.88,
          "fill_1": 0.48, "fill_2": 0.96, "fill_4": 1.92, "fill_8": 3.84}
TRACKS = ["UP", "DN", "REQ", "VCMOFF", "VCMON", "VCMDONE", "REFN", "DNN", "GND", "GNDN"]


def driver(k):
    """The break-before-make cells of a group, left to right: (cell, {pin: net})."""
    on = "inv_4" if k == 8 else "inv_2" if k == 7 else "inv_1"
    return [("nor2_1", {"Y": "REQ", "A": "UP", "B": "DN"}),
            ("nand3_1", {"Y": "VCMOFF", "A": "REQ", "B": "REFN", "C": "GNDN"}),
            (on, {"Y": "VCMON", "A": "VCMOFF"}),
            ("inv_1", {"Y": "VCMDONE", "A": "VCMON"}),
            ("nand2_2" if k == 8 else "nand2_1", {"Y": "REFN", "A": "UP", "B": "VCMDONE"}),
            ("inv_1", {"Y": "DNN", "A": "DN"}),
            ("nor2_1", {"Y": "GND", "A": "DNN", "B": "VCMON"}),
            ("inv_1", {"Y": "GNDN", "A": "GND"})]


# SWITCH SIZES, AS IN tools/gen_cdac_side.tcl
def switches(k):
    """(device, tier, width, length, gate net) of the VREF, ground and VCM switches."""
    share = UNITS[k] / 128
    return [("pmos", "REF", round(max(0.30, 10.0 * share), 2), 0.13, "REFN"),
            ("nmos", "GND", round(max(0.15, 4.0 * share), 2), 0.13, "GND"),
            ("nmos", "VCM", round(max(0.30, 32.0 * share), 2), 0.5, "VCMON")]


devices = {}


def device(kind, width, length):
    key = (kind, width, length)
    if key not in devices:
        fingers = max(1, math.ceil(width / 2.0 - 1e-9))
        devices[key] = pcell(kind, w=um(width), l=f"{length}u", ng=fingers)
    return devices[key]


# ROW LEVELS
TRACK_Y = [4.4 + 0.48 * n for n in range(len(TRACKS))]
TIER_TOP = {"VCM": 12.2, "GND": 16.2, "REF": 22.0}     # top of each switch's active area
RISER_X = {"VCM": 0.5, "GND": 1.3, "REF": 2.1}          # gate risers, from the block's left edge
FINGER_X = 2.9
PTAP_Y = 17.1
NWELL_Y = (18.7, 24.4)
NTAP_Y = 23.0
VDD_RAIL = 23.5
BUS_Y = {k: 34.8 - 1.2 * (8 - k) for k in UNITS}       # C8 nearest the array
ARRAY_Y = 36.0

# BLOCK WIDTHS
widths = {}
for k in UNITS:
    cells = sum(WIDTHS[name] for name, _ in driver(k))
    fingers = device("nmos", switches(k)[2][2], 0.5).bbox().width() * layout.dbu
    widths[k] = SITE * math.ceil(max(cells, FINGER_X + fingers + 0.5) / SITE - 1e-9)
lefts, x = {}, 0.0
for k in UNITS:
    lefts[k], x = x, x + widths[k]
ROW_WIDTH = x
ARRAY_X = round((ROW_WIDTH - (SIDE * PITCH - 0.4)) / 2 / 0.005) * 0.005


def centre(index):
    """Centre of grid column or row index, dummies included."""
    return index * PITCH + 1.6


# ARRAY GROUPS
COLUMNS = {0: 8, 2: 8, 4: 8, 6: 8, 9: 8, 11: 8, 13: 8, 15: 8, 1: 7, 5: 7, 10: 7, 14: 7, 3: 6, 12: 6}
CENTRE = [5, 5, 4, 3, 4, 5, 5]                          # rows 0-6 and 9-15 of columns 7 and 8
SLOT = {5: -0.84, 4: -0.42, 3: 0.0, 2: 0.42, 1: 0.84, 0: 0.84}


def group(column, row):
    if column in COLUMNS:
        return COLUMNS[column]
    if row in (7, 8):
        return {(7, 7): 1, (8, 8): 0}.get((column, row), 2)
    return CENTRE[row if row < 7 else row - 9]


assert all(sum(group(c, r) == k for c in range(16) for r in range(16)) == n for k, n in UNITS.items())
assert all(group(c, r) == group(15 - c, 15 - r) for c in range(16) for r in range(16) if group(c, r) > 1)

# UNITS AND DUMMIES
unit = pcell("cmim", w="2u", l="2u")
top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(ARRAY_X + 0.6, ARRAY_Y + 0.6),
                              pya.DVector(PITCH, 0), pya.DVector(0, PITCH), SIDE, SIDE))

# Each bottom plate drops through Via4 under its own unit. Whole columns run a Metal4 strap
# to their bus, and the centre columns take one Metal3 track per group under Metal4 pads.
bus_reach = {k: [] for k in UNITS}
hop_y = ARRAY_Y + centre(0)
for column in range(16):
    cx = ARRAY_X + centre(column + 1)
    for row in range(16):
        cy = ARRAY_Y + centre(row + 1)
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                cut("M4", cx + dx, cy + dy)
        if column in COLUMNS:
            continue
        k = group(column, row)
        box("M4", cx - 1.2, cy - 1.2, cx + 1.2, cy + 1.2)
        cut("M3", cx + SLOT[k], cy)
    if column in COLUMNS:
        k = COLUMNS[column]
        box("M4", cx - 1.0, ARRAY_Y + centre(16) + 1.0, cx + 1.0, BUS_Y[k] - 0.4)
        bus_reach[k].append(cx)
        for dx in (-0.41, 0, 0.41):
            cut("M3", cx + dx, BUS_Y[k])
        continue
    for k in sorted({group(column, row) for row in range(16)}):
        tx = cx + SLOT[k]
        highest = max(row for row in range(16) if group(column, row) == k)
        box("M3", tx - 0.1, ARRAY_Y + centre(highest + 1) + 0.15, tx + 0.1, hop_y - 0.15)
        cut("M3", tx, hop_y)
        box("M4", tx - 0.1, hop_y + 0.15, tx + 0.1, BUS_Y[k] - 0.15)
        cut("M3", tx, BUS_Y[k])
        bus_reach[k].append(tx)

# Units in the edge columns have no top-plate strip beside them on the dummy side. Their
# Metal5 plates are joined along the column to make up the coupling to TOP that they miss,
# which would otherwise leave C8 about 0.06 LSB light.
for column in (0, 15):
    cx = ARRAY_X + centre(column + 1)
    box("M5", cx - 1.6, ARRAY_Y + centre(1) - 1.6, cx + 1.6, ARRAY_Y + centre(16) + 1.6)

# Dummy plates and top plates are joined into one VSS ring. The bottom row runs on across
# the whole switch row, and TopVia1 between the dummies ties the TopMetal1 ring to it.
# The side columns of the ring are set outwards, just covering the dummies' own TopMetal1
# pads, so that the edge strips of the top plate can reach further over their units.
last = ARRAY_X + SIDE * PITCH - 0.4
top_edge = ARRAY_Y + SIDE * PITCH - 0.4
box("M5", -5.0, ARRAY_Y, ROW_WIDTH + 5.0, ARRAY_Y + 3.2)
box("M5", ARRAY_X, top_edge - 3.2, last, top_edge)
box("M5", ARRAY_X, ARRAY_Y, ARRAY_X + 3.2, top_edge)
box("M5", last - 3.2, ARRAY_Y, last, top_edge)
low, high = ARRAY_X + centre(0), ARRAY_X + centre(SIDE - 1)
bottom, upper = ARRAY_Y + centre(0), ARRAY_Y + centre(SIDE - 1)
box("TM1", low - 0.9, bottom - 0.9, high + 0.9, bottom + 0.9)
box("TM1", low - 0.9, upper - 0.9, high + 0.9, upper + 0.9)
box("TM1", low - 1.01, bottom - 0.9, low + 0.63, upper + 0.9)
box("TM1", high - 0.63, bottom - 0.9, high + 1.01, upper + 0.9)
for n in range(SIDE - 1):
    gap = n * PITCH + PITCH - 0.2
    for x, y in ((ARRAY_X + gap, bottom), (ARRAY_X + gap, upper), (low, ARRAY_Y + gap), (high, ARRAY_Y + gap)):
        cut("M5", x, y, 0.42)

# TOP PLATE
# TopMetal1 stays over the active units: one strip a column and two rows that join them.
# A row strip adds about 0.08 fF to each unit under it and less to the rows beside it, so
# the rows sit at rows 5 and 10, where the centre columns give C5, C4 and C3 the same share
# of it as a whole column gets. The two outer strips reach 1.33 um towards the dummies, as
# far as the spacing to the dummy ring allows.
first, final = ARRAY_X + centre(1), ARRAY_X + centre(16)
for column in range(1, 17):
    x = ARRAY_X + centre(column)
    reach = (1.33 if column == 1 else 0.9, 1.33 if column == 16 else 0.9)
    box("TM1", x - reach[0], ARRAY_Y + centre(1) - 1.03, x + reach[1], ARRAY_Y + centre(16) + 1.03)
for row in (6, 11):
    y = ARRAY_Y + centre(row)
    box("TM1", first, y - 0.9, final, y + 0.9)
label("TM1", "TOP", (first + final) / 2, ARRAY_Y + centre(6))

# SWITCH ROW
box(31, -1.0, NWELL_Y[0], ROW_WIDTH + 1.0, NWELL_Y[1])
for name, y in (("VCM", TIER_TOP["VCM"] + 0.4), ("VSS", TIER_TOP["GND"] + 0.4), ("VREF", TIER_TOP["REF"] + 0.4)):
    box("M3", -6.0, y - 0.15, ROW_WIDTH + 6.0, y + 0.15)
box("M3", -6.0, VDD_RAIL - 0.2, ROW_WIDTH + 6.0, VDD_RAIL + 0.2)
label("M3", "VCM", -5.5, TIER_TOP["VCM"] + 0.4)
label("M3", "VREF", -5.5, TIER_TOP["REF"] + 0.4)
label("M3", "VDD", -5.5, VDD_RAIL)

array_span = (ARRAY_X + PITCH - 1.0, last - PITCH + 1.0)
for k in UNITS:
    left = lefts[k]

    # driver cells and fill
    x, reach = left, {net: [left + RISER_X[tier]] for _, tier, _, _, net in switches(k)}
    for name, nets in driver(k):
        place(stdcell(name), x, 0)
        for pin, net in nets.items():
            px, py = x + PINS[name][pin][0], PINS[name][pin][1]
            ty = TRACK_Y[TRACKS.index(net)]
            cut("M1", px, py)
            cut("M2", px, ty)
            reach.setdefault(net, []).append(px)
            exit_pin = name == "nor2_1" and net in ("UP", "DN")
            box("M2", px - 0.1, -0.45 if exit_pin else py - 0.145, px + 0.1, ty + 0.145)
            if exit_pin:
                label("M2", f"{net}{k}", px, -0.3)
        x += WIDTHS[name]
    for name in ("fill_8", "fill_4", "fill_2", "fill_1"):
        while x + WIDTHS[name] <= left + widths[k] + 1e-6:
            place(stdcell(name), x, 0)
            x += WIDTHS[name]
    for net, xs in reach.items():
        ty = TRACK_Y[TRACKS.index(net)]
        box("M3", min(xs) - 0.145, ty - 0.1, max(xs) + 0.145, ty + 0.1)

    # The drop from the bus runs between two array columns, clear of the straps.
    drop = left + 3.2
    if array_span[0] < drop < array_span[1]:
        drop = ARRAY_X + PITCH - 0.2 + PITCH * math.ceil((drop - ARRAY_X - PITCH + 0.2) / PITCH)
    bus_reach[k].append(drop)
    box("M4", drop - 0.4, TIER_TOP["VCM"] - 3.3, drop + 0.4, BUS_Y[k] + 0.4)
    for dx in (-0.205, 0.205):
        cut("M3", drop + dx, BUS_Y[k])

    # switches, source up and drain down
    for kind, tier, width, length, gate in switches(k):
        cell = device(kind, width, length)
        active = shapes(cell, 1)
        height = max(b[3] for b in active) - min(b[1] for b in active)
        x0, y_top = left + FINGER_X, TIER_TOP[tier]
        y0 = y_top - height
        place(cell, x0, y0)
        strips = [b for b in shapes(cell, 8) if b[0] >= 0 and b[2] - b[0] < 0.2]
        gates = shapes(cell, 5)
        sources, drains = strips[0::2], strips[1::2]
        for b in sources:
            mid = x0 + (b[0] + b[2]) / 2
            box("M1", x0 + b[0], y0 + b[3] - 0.1, x0 + b[2], y_top + 0.55)
            cut("M1", mid, y_top + 0.4)
            cut("M2", mid, y_top + 0.4)
        box("M1", x0 + sources[0][0] - 0.025, y_top + 0.25, x0 + sources[-1][2] + 0.025, y_top + 0.55)
        box("M2", x0 + sources[0][0] - 0.025, y_top + 0.25, x0 + max(sources[-1][2] + 0.025, sources[0][0] + 0.6), y_top + 0.55)
        for b in drains:
            mid = x0 + (b[0] + b[2]) / 2
            box("M1", x0 + b[0], y0 + b[1] + 0.1, x0 + b[2], y0 - 1.0)
            cut("M1", mid, y0 - 0.85)
        span = (min(x0 + drains[0][0] - 0.025, drop - 0.4), max(x0 + drains[-1][2] + 0.025, drop + 0.4))
        box("M1", span[0], y0 - 1.0, span[1], y0 - 0.7)
        box("M2", span[0], y0 - 1.0, span[1], y0 - 0.7)
        box("M3", drop - 0.4, y0 - 1.0, drop + 0.4, y0 - 0.7)
        for dx in (-0.205, 0.205):
            cut("M2", drop + dx, y0 - 0.85)
            cut("M3", drop + dx, y0 - 0.85)

        # gate bar and contact at the riser
        rx = left + RISER_X[tier]
        for b in gates:
            box(5, x0 + b[0], y0 - 0.5, x0 + b[2], y0 + min(0.0, b[1] + 0.01))
        box(5, rx - 0.18, y0 - 0.5, x0 + gates[-1][2], y0 - 0.18)
        box(5, rx - 0.18, y0 - 0.52, rx + 0.18, y0 - 0.16)
        cut(6, rx, y0 - 0.34, 0.16)
        box("M1", rx - 0.18, y0 - 0.52, rx + 0.18, y0 - 0.16)
        stack(rx, y0 - 0.34, "M1", "M4")
        ty = TRACK_Y[TRACKS.index(gate)]
        cut("M3", rx, ty)
        box("M4", rx - 0.15, ty - 0.15, rx + 0.15, y0 - 0.34 + 0.2)

    # substrate tie beside the ground switch, and the well tie above the VREF switch
    tie = pcell("ptap1", w=um(widths[k] - 0.6), l="0.6u")
    place(tie, left + 0.3, PTAP_Y)
    box("M1", left + FINGER_X + 0.07, TIER_TOP["GND"] + 0.25, left + FINGER_X + 0.37, PTAP_Y + 0.4)
    tie = pcell("ntap1", w=um(widths[k] - 2.0), l="1u")
    place(tie, left + 1.0, NTAP_Y)
    box("M2", left + 0.5, VDD_RAIL - 0.2, left + widths[k] - 0.5, VDD_RAIL + 0.2)
    for n in range(int((widths[k] - 2.4) / 0.8)):
        x = left + 1.4 + 0.8 * n
        cut("M1", x, VDD_RAIL)
        cut("M2", x, VDD_RAIL)

# buses
for k, xs in bus_reach.items():
    box("M3", min(xs) - 1.0, BUS_Y[k] - 0.4, max(xs) + 1.0, BUS_Y[k] + 0.4)

# SUPPLY CONNECTIONS AT THE ROW ENDS
for end in (-1, 1):
    edge = 0.0 if end < 0 else ROW_WIDTH
    vss_x, vdd_x = edge + end * 4.5, edge + end * 2.0
    box("M5", vss_x - 0.5, -0.22, vss_x + 0.5, ARRAY_Y + 1.0)
    box("M1", edge, -0.22, vss_x + end * 0.3, 0.22)
    stack(vss_x, 0.0, "M1", "M5", 0.44)
    stack(vss_x, TIER_TOP["GND"] + 0.4, "M3", "M5")
    box("M4", vdd_x - 0.3, ROW - 0.3, vdd_x + 0.3, VDD_RAIL + 0.3)
    box("M1", edge, ROW - 0.22, vdd_x + end * 0.3, ROW + 0.22)
    stack(vdd_x, ROW, "M1", "M4", 0.44)
    cut("M3", vdd_x, VDD_RAIL)
label("M5", "VSS", -4.5, ARRAY_Y + 0.5)

os.makedirs("build/gds", exist_ok=True)
options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write("build/gds/cdac_side.gds", options)

size = top.dbbox()
print(f"cdac_side: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
