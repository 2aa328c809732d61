# Layout margins of the drawn macro
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_LIMIT_UM = 20.0

# figure, kit layer, width a line must exceed, run it must exceed, limit (um)
WIDE_RULES = [
    ("metal1_wide_space_um", "Metal1", 0.3, 1.0, 0.22),
    ("metal2_wide_space_um", "Metal2", 0.39, 1.0, 0.24),
]

# A neighbour further than this from a wide line is not looked for.
SEARCH_UM = 10.0

# The circle is inscribed, so the tie distance reads at most 0.12 % high.
CIRCLE_POINTS = 64

KIT_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
              "DigiSub.drawing", "Cont.drawing", "Metal1.drawing", "Metal2.drawing"]


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


def progress(message):
    print(f"margins: {message}", flush=True)


def kit_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the kit's layer table {path}: {error}")
    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = (entry.findtext("source") or "").split("@")[0]
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            table[name] = (int(layer), int(datatype))
    missing = [name for name in KIT_LAYERS if name not in table]
    if missing:
        fail(f"the kit's layer table {path} lacks {', '.join(missing)}")
    return table


def open_top(path, top_name):
    if not Path(path).is_file():
        fail(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path} as GDS: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path} holds no cell named {top_name}")
        return layout, top
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, so name one with --top")
    return layout, layout.cell(tops[0])


def circle(radius):
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_distance(nplus, ties):
    """Smallest radius, in database units, by which the ties grow to cover every N+ area."""
    box = (nplus + ties).bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    low = 0
    uncovered = nplus
    if not (nplus - ties.minkowski_sum(circle(high))).is_empty():
        fail("the tie distance search found no bound")

    # halve the interval until it is one database unit wide
    steps = 0
    while high - low > 1:
        middle = (low + high) // 2
        left = nplus - ties.minkowski_sum(circle(middle))
        if left.is_empty():
            high = middle
        else:
            low, uncovered = middle, left
        steps += 1
    return high, next(uncovered.each()).bbox().center(), steps


def shapes(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def print_figure(name, value, margin):
    if value is None:
        print(f"{name} = absent")
        print(f"{name.removesuffix('_um')}_margin_um = absent")
    else:
        print(f"{name} = {value:.3f}")
        print(f"{name.removesuffix('_um')}_margin_um = {margin:.3f}")


parser = argparse.ArgumentParser(description="Measure the tie distance and wide-metal spacing of a GDS.")
parser.add_argument("gds")
parser.add_argument("--top", help="top cell (default: the only top cell)")
arguments = parser.parse_args()

# load the kit's layers and the GDS
table = kit_layer_table()
progress(f"reading {arguments.gds}")
layout, top = open_top(arguments.gds, arguments.top)
dbu = layout.dbu
progress(f"top cell {top.name}, database unit {dbu * 1000:g} nm")
region = {name: shapes(layout, top, table[name]) for name in KIT_LAYERS}

# refuse a layout without active area
activ = region["Activ.drawing"]
if activ.is_empty():
    fail(f"{top.name} holds no Activ, so there is nothing to measure")

# derive N+ areas and ties as the kit's deck does
# The kit's p-well is everything outside NWell and PWell:block, less a 1 nm ring inside DigiSub.
digisub = region["DigiSub.drawing"]
digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
outside_pwell = region["NWell.drawing"] + region["PWell.block"] + digisub_edge
psd = region["pSD.drawing"]
nplus = activ - psd - region["nSD.block"] - outside_pwell
# A tie counts only where it holds a contact, which the kit's deck does not ask.
ties = ((activ & psd) - outside_pwell).interacting(region["Cont.drawing"])
progress(f"{nplus.count()} N+ areas outside an n-well, {ties.count()} contacted substrate ties")

# find the worst tie distance
# Every point of an N+ area is measured, as the rule is worded. The kit's deck passes an area
# once any part of it is in reach, so its LU.b can pass where this figure exceeds 20 um.
if nplus.is_empty():
    progress("no N+ area lies outside an n-well, so no tie distance applies")
    print_figure("tie_distance_um", None, None)
else:
    if ties.is_empty():
        fail("N+ areas lie outside an n-well but there is no contacted substrate tie")
    radius, worst, steps = tie_distance(nplus, ties)
    distance = radius * dbu
    progress(f"worst N+ point near ({worst.x * dbu:.3f}, {worst.y * dbu:.3f}) um after {steps} steps")
    print_figure("tie_distance_um", distance, TIE_LIMIT_UM - distance)

# find the tightest space beside each wide line
for figure, name, width, run, limit in WIDE_RULES:
    metal = region[f"{name}.drawing"]

    # keep what survives shrinking and regrowing by half the width, as the kit's deck does
    # A line exactly at the width drops out, and the run must exceed the limit by 1 nm.
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        progress(f"{name} has no line wider than {width} um")
        print_figure(figure, None, None)
        continue
    pairs = metal.separation_check(wide, round(SEARCH_UM / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None)
    if pairs.is_empty():
        progress(f"{name} has {wide.count()} wide lines but no neighbour within {SEARCH_UM} um "
                 f"over a run above {run} um")
        print_figure(figure, None, None)
        continue
    tightest = min(pairs.each(), key=lambda pair: pair.distance())
    space = tightest.distance() * dbu
    place = tightest.bbox().center()
    progress(f"{name} has {wide.count()} wide lines, tightest space at ({place.x * dbu:.3f}, "
             f"{place.y * dbu:.3f}) um")
    print_figure(figure, space, space - limit)
