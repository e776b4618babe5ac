#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools", "kit_rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

passed = 0
failed = 0


def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name} {detail}")


# LAYOUT HELPERS
def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def metal(layer, x1, y1, x2, y2):
    return [(layer, (x1, y1, x2, y2))]


# A tie with N+ reaching 2 um from it and a narrow Metal1 strap, so every layout can be measured
FEOL_BASE = tie(-100, -100, -99, -99) + nplus(-98, -100, -97, -99)
BEOL_BASE = metal(METAL1, -100, -90, -99.8, -80)


def draw(path, shapes, top="cdac_side"):
    layout = db.Layout()
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)
    return path


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return result.returncode, figures, result.stderr


def measure(shapes):
    with tempfile.TemporaryDirectory() as folder:
        return run(draw(os.path.join(folder, "case.gds"), shapes))


def near(value, expected, tolerance=0.003):
    return isinstance(value, float) and abs(value - expected) <= tolerance


def is_none(value, reason):
    return isinstance(value, str) and value.startswith("none") and reason in value


# LU.B HOLDS
# The farthest N+ point is mid-strip, 18 um from ties at both ends, while every
# N+ vertex is 1 um from a tie. N+ in NWell 60 um away is a well tap and must be ignored.
shapes = BEOL_BASE + tie(-1, 0, 0, 1) + tie(36, 0, 37, 1) + nplus(1, 0, 35, 1)
shapes += [(NWELL, (95, -5, 105, 5))] + nplus(97, 0, 98, 1)
code, figures, _ = measure(shapes)
check("lub mid-strip distance", near(figures.get("lub_max_distance_um"), 18.0), figures)
check("lub limit printed", figures.get("lub_max_distance_limit_um") == 20.0, figures)
check("lub holds exit", code == 0, code)

# Off-axis and interior farthest points: a corner 15.811 um away at 18.4 degrees
# from the tie corner, and the centre of a square with ties at its corners.
code, figures, _ = measure(BEOL_BASE + tie(0, 0, 1, 1) + nplus(5, 0, 16, 6))
check("lub off-axis corner", near(figures.get("lub_max_distance_um"), 15.811), figures)
corner_ties = tie(0, 0, 1, 1) + tie(29, 0, 30, 1) + tie(0, 29, 1, 30) + tie(29, 29, 30, 30)
code, figures, _ = measure(BEOL_BASE + corner_ties + nplus(2, 2, 28, 28))
check("lub square centre", near(figures.get("lub_max_distance_um"), 19.799), figures)
check("lub square centre exit", code == 0, code)

# LU.B BREAKS
# N+ areas whose farthest points are 5 and 25 um from the tie, in both orders.
# The P+ beside the far area sits in NWell, so it is no substrate tie.
near_area = nplus(3, 0, 7, 2)
far_area = nplus(-25, 0, -20, 2)
pfet = [(NWELL, (-26, 3, -19, 9))] + tie(-24, 4, -21, 5)
for label, areas in (("near first", near_area + far_area), ("far first", far_area + near_area)):
    code, figures, _ = measure(BEOL_BASE + tie(0, 0, 2, 2) + pfet + areas)
    check(f"lub worst of 5 and 25 um, {label}", near(figures.get("lub_max_distance_um"), 25.0), figures)
    check(f"lub breaks exit, {label}", code == 1, code)

code, figures, _ = measure(BEOL_BASE + nplus(0, 0, 1, 1))
check("lub without tie", is_none(figures.get("lub_max_distance_um"), "no substrate tie"), figures)
check("lub without tie exit", code == 1, code)

# METAL1 WIDE LINE HOLDS
# Counted: 0.5 um line with a neighbour 0.30 um away over 5 um.
# Not counted: a 0.18 um gap between narrow lines, a 0.20 um gap over a run of
# exactly 1 um, and a 0.20 um gap beside a line of exactly 0.30 um.
shapes = FEOL_BASE + metal(METAL1, 0, 0, 0.5, 5) + metal(METAL1, 0.8, 0, 1.0, 5)
shapes += metal(METAL1, 10, 0, 10.2, 5) + metal(METAL1, 10.38, 0, 10.58, 5)
shapes += metal(METAL1, 20, 0, 20.5, 5) + metal(METAL1, 20.7, 2, 20.9, 3)
shapes += metal(METAL1, 30, 0, 30.3, 5) + metal(METAL1, 30.5, 0, 30.7, 5)
code, figures, _ = measure(shapes)
check("m1e space", near(figures.get("m1e_min_space_um"), 0.3), figures)
check("m1e limit printed", figures.get("m1e_min_space_limit_um") == 0.22, figures)
check("m1f without wide line", is_none(figures.get("m1f_min_space_um"), "wider than 10 um"), figures)
check("m2e without Metal2", is_none(figures.get("m2e_min_space_um"), "no Metal2 shapes"), figures)
check("tm2br without TopMetal2", is_none(figures.get("tm2br_min_space_um"), "no TopMetal2"), figures)
check("m1e holds exit", code == 0, code)

# METAL1 WIDE LINE BREAKS
shapes = FEOL_BASE + metal(METAL1, 0, 0, 0.31, 5) + metal(METAL1, 0.51, 2, 0.71, 3.1)
code, figures, _ = measure(shapes)
check("m1e space beside 0.31 um line", near(figures.get("m1e_min_space_um"), 0.2), figures)
check("m1e breaks exit", code == 1, code)

# METAL2 GAPS OF 0.3 AND 0.5 UM
# The 1 um line has both neighbours, drawn in both orders and mirrored. Not
# counted: a 0.20 um gap over a run of exactly 1 um, and a 0.20 um gap beside
# a line of exactly 0.39 um.
shapes = metal(METAL2, 0, 0, 1, 5) + metal(METAL2, 1.3, 0, 1.5, 5) + metal(METAL2, -0.7, 0, -0.5, 5)
shapes += metal(METAL2, 10, 0, 11, 5) + metal(METAL2, 11.2, 2, 11.4, 3)
shapes += metal(METAL2, 20, 0, 20.39, 5) + metal(METAL2, 20.59, 0, 20.79, 5)
mirrored = [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in reversed(shapes)]
for label, order in (("drawn first", shapes), ("mirrored, reversed", mirrored)):
    code, figures, _ = measure(FEOL_BASE + BEOL_BASE + order)
    check(f"m2e worst of 0.3 and 0.5 um, {label}", near(figures.get("m2e_min_space_um"), 0.3), figures)
    check(f"m2e holds exit, {label}", code == 0, code)
    check(f"m2 gap not seen on Metal3, {label}", is_none(figures.get("m3e_min_space_um"), "no Metal3"), figures)

# METAL3 VERY WIDE PLATES
def plates(gap, width=12, height=12, offset=0):
    return (metal(METAL3, 0, 0, width, height)
            + metal(METAL3, width + gap, offset, 2 * width + gap, height + offset))


code, figures, _ = measure(FEOL_BASE + BEOL_BASE + plates(0.5))
check("m3f plates 0.5 um apart", near(figures.get("m3f_min_space_um"), 0.5), figures)
check("m3e plates 0.5 um apart", near(figures.get("m3e_min_space_um"), 0.5), figures)
check("m3f breaks exit", code == 1, code)

code, figures, _ = measure(FEOL_BASE + BEOL_BASE + plates(0.7))
check("m3f plates 0.7 um apart", near(figures.get("m3f_min_space_um"), 0.7), figures)
check("m3f holds exit", code == 0, code)

code, figures, _ = measure(FEOL_BASE + BEOL_BASE + plates(0.5, width=10))
check("m3f plates exactly 10 um wide", is_none(figures.get("m3f_min_space_um"), "wider than 10 um"), figures)
check("m3f plates exactly 10 um wide exit", code == 0, code)

code, figures, _ = measure(FEOL_BASE + BEOL_BASE + plates(0.5, offset=2))
check("m3f run of exactly 10 um", is_none(figures.get("m3f_min_space_um"), "no neighbour"), figures)
check("m3f run of exactly 10 um exit", code == 0, code)

# TOPMETAL2 WIDE LINES
def top_lines(gap, offset=0):
    return metal(TOPMETAL2, 0, 0, 6, 60) + metal(TOPMETAL2, 6 + gap, offset, 12 + gap, 60 + offset)


code, figures, _ = measure(FEOL_BASE + BEOL_BASE + top_lines(4))
check("tm2br lines 4 um apart", near(figures.get("tm2br_min_space_um"), 4.0), figures)
check("tm2br limit printed", figures.get("tm2br_min_space_limit_um") == 5.0, figures)
check("tm2br breaks exit", code == 1, code)

code, figures, _ = measure(FEOL_BASE + BEOL_BASE + top_lines(6))
check("tm2br lines 6 um apart", near(figures.get("tm2br_min_space_um"), 6.0), figures)
check("tm2br holds exit", code == 0, code)

code, figures, _ = measure(FEOL_BASE + BEOL_BASE + top_lines(4, offset=10))
check("tm2br run of exactly 50 um", is_none(figures.get("tm2br_min_space_um"), "no neighbour"), figures)
check("tm2br run of exactly 50 um exit", code == 0, code)

code, figures, _ = measure(FEOL_BASE + BEOL_BASE + top_lines(4) + [(IND, (-10, -10, 30, 70))])
check("tm2br inside inductor", is_none(figures.get("tm2br_min_space_um"), "wider than 5 um"), figures)
check("tm2br inside inductor exit", code == 0, code)

# INPUTS THAT CANNOT BE MEASURED
with tempfile.TemporaryDirectory() as folder:
    good = draw(os.path.join(folder, "good.gds"), FEOL_BASE + BEOL_BASE)
    code, figures, _ = run(good, "cdac_side")
    check("named top cell", code == 0 and near(figures.get("lub_max_distance_um"), 2.0), (code, figures))

    cases = {
        "missing file": [os.path.join(folder, "no_such.gds")],
        "missing top cell": [good, "no_such_cell"],
        "no N+": [draw(os.path.join(folder, "no_nplus.gds"), tie(0, 0, 1, 1) + BEOL_BASE)],
        "N+ only in NWell": [draw(os.path.join(folder, "ntap.gds"),
                                  tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + [(NWELL, (1.5, -1, 4, 2))] + BEOL_BASE)],
        "no metal": [draw(os.path.join(folder, "no_metal.gds"), FEOL_BASE)],
    }

    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "w") as stream:
        stream.write("cdac_side\n0.0 1.0 2.0\n")
    cases["garbled file"] = [garbled]

    truncated = os.path.join(folder, "truncated.gds")
    with open(good, "rb") as source, open(truncated, "wb") as stream:
        data = source.read()
        stream.write(data[:len(data) // 2])
    cases["truncated file"] = [truncated]

    for label, args in cases.items():
        code, figures, error = run(*args)
        check(f"{label} fails", code == 2 and not figures and error.strip(), (code, figures, error))

print(f"kit_rules tests: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
