# Drawn cases of the layout margin tests
from pathlib import Path

import klayout.db as db

OUT = Path(__file__).resolve().parents[2] / "build/tests/layout"

# SG13G2 GDS layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def new_case(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, x, y, contact=True):
    """A 1 um square substrate tie with its lower left corner at (x, y)."""
    draw(layout, cell, ACTIV, x, y, x + 1, y + 1)
    draw(layout, cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    if contact:
        draw(layout, cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def decoys(layout, cell, x):
    """An uncontacted P+ area, a tie inside an n-well and an n-well tap beside an N+ area ending at x."""
    tie(layout, cell, x - 3.5, 3, contact=False)
    draw(layout, cell, NWELL, x + 1, -2, x + 4, 3)
    tie(layout, cell, x + 1.5, 0)
    draw(layout, cell, NWELL, x + 14, -5, x + 24, 5)
    draw(layout, cell, ACTIV, x + 18, 0, x + 20, 1)


def write(layout, name):
    layout.write(str(OUT / f"{name}.gds"))
    print(f"make_layout_cases: {name}.gds")


def tie_case(name, areas, decoy=False):
    """A tie at the origin and N+ areas of 2 x 1 um, drawn in a child cell, at the given x."""
    layout, top = new_case(name)
    tie(layout, top, 0, 0)
    area = layout.create_cell("nplus_area")
    draw(layout, area, ACTIV, 0, 0, 2, 1)
    for x in areas:
        top.insert(db.DCellInstArray(area.cell_index(), db.DTrans(db.DVector(x, 0))))
    if decoy:
        decoys(layout, top, areas[0] + 2)
    write(layout, name)


def metal_case(name, layer, width, spaces, extra=None):
    """Wide lines 10 um long, each with a 10 um neighbour, drawn in the order given."""
    layout, top = new_case(name)
    tie(layout, top, 0, -20)
    draw(layout, top, ACTIV, 3, -20, 4, -19)
    for x, space in spaces:
        draw(layout, top, layer, x, 0, x + width, 10)
        draw(layout, top, layer, x + width + space, 0, x + width + space + 0.2, 10)
    if extra:
        extra(layout, top)
    write(layout, name)


def metal_decoys(narrow_space, edge_width, stub_space):
    """A short stub beside the first wide line, a close narrow pair and a line exactly at the width limit."""
    def add(layout, top, layer):
        draw(layout, top, layer, -stub_space - 0.2, 4, -stub_space, 4.8)
        draw(layout, top, layer, 5, 0, 5.2, 10)
        draw(layout, top, layer, 5.2 + narrow_space, 0, 5.4 + narrow_space, 10)
        draw(layout, top, layer, 8, 0, 8 + edge_width, 10)
        draw(layout, top, layer, 8 + edge_width + stub_space, 0, 8.2 + edge_width + stub_space, 10)
    return add


OUT.mkdir(parents=True, exist_ok=True)

# tie distance
tie_case("tie_near", [14], decoy=True)
tie_case("tie_far", [24], decoy=True)
tie_case("tie_both_near_first", [14, -25])
tie_case("tie_both_far_first", [24, -15])
layout, top = new_case("tie_diagonal")
tie(layout, top, 0, 0)
draw(layout, top, ACTIV, 8, 11, 10, 13)
write(layout, "tie_diagonal")
layout, top = new_case("tie_none")
tie(layout, top, 0, 0, contact=False)
draw(layout, top, ACTIV, 3, 0, 5, 1)
write(layout, "tie_none")

# A leaf of the column pitch, drawn in a child cell: the tie under its top
# rail, the farthest N+ corner at its lower left (8.035 um from the tie), and
# a PMOS area and an n-well tap in an n-well band between, which do not count.
layout, top = new_case("leaf_column")
leaf = layout.create_cell("leaf")
tie(layout, leaf, 1.25, 8)
draw(layout, leaf, ACTIV, 0.5, 0, 1.5, 0.5)
draw(layout, leaf, NWELL, 0, 3, 3.5, 6)
draw(layout, leaf, ACTIV, 0.5, 3.5, 1.5, 4.5)
draw(layout, leaf, PSD, 0.4, 3.4, 1.6, 4.6)
draw(layout, leaf, ACTIV, 2.5, 3.5, 3.0, 4.5)
top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(40, 0))))
write(layout, "leaf_column")

# wide Metal1 and Metal2
for name, layer, width, near, far, decoy in [
        ("m1", METAL1, 0.5, 0.21, 0.23, metal_decoys(0.18, 0.3, 0.19)),
        ("m2", METAL2, 0.6, 0.23, 0.25, metal_decoys(0.21, 0.39, 0.22))]:
    metal_case(f"{name}_near", layer, width, [(0, near)])
    metal_case(f"{name}_far", layer, width, [(0, far)], lambda layout, top: decoy(layout, top, layer))
    metal_case(f"{name}_both_near_first", layer, width, [(0, near), (20, far)])
    metal_case(f"{name}_both_far_first", layer, width, [(0, far), (20, near)])
metal_case("m1_alone", METAL1, 0.5, [(0, 12)])

# inputs that must fail
layout, top = new_case("no_active")
draw(layout, top, METAL1, 0, 0, 0.5, 10)
write(layout, "no_active")
layout, top = new_case("two_tops")
for cell in [top, layout.create_cell("other")]:
    tie(layout, cell, 0, 0)
    draw(layout, cell, ACTIV, 3, 0, 4, 1)
write(layout, "two_tops")
(OUT / "garbled.gds").write_text("HEADER 600\nBGNLIB\nthis is not a GDS stream\n")
print("make_layout_cases: garbled.gds")
whole = (OUT / "tie_near.gds").read_bytes()
(OUT / "truncated.gds").write_bytes(whole[: len(whole) // 2])
print("make_layout_cases: truncated.gds")
(OUT / "missing.gds").unlink(missing_ok=True)
