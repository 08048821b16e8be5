import sys

import klayout.db as db


LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
    "capm": (89, 44),
    "met1.label": (68, 5),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
}

# Each case maps its cells to their contents, the top cell first. A cell
# holds rectangles (LAYER, LEFT, BOTTOM, RIGHT, TOP in um), placements
# ("place", CELL, X, Y, QUARTER TURNS) and texts ("label", LAYER, TEXT, X, Y).

# SHIELD

SHIELD = ("met3", 0, 0, 10, 10)
DIFF = ("diff", 2, 2, 4, 3)
TAP = ("tap", 5, 2, 6, 3)
WELL = ("nwell", 1, 1, 7, 4)
BLOCK = [SHIELD, DIFF, TAP, WELL]

# cathode contact: three cuts under one li1 and one met1 strip
PHOTODIODE = [
    ("nwell", -0.5, -0.5, 4.5, 4.5),
    ("diff", 0, 0, 4, 4),
    ("licon", 0.3, 0.3, 0.47, 0.47),
    ("licon", 0.64, 0.3, 0.81, 0.47),
    ("licon", 0.98, 0.3, 1.15, 0.47),
    ("li1", 0.22, 0.22, 1.23, 0.55),
    ("met1", 0.25, 0.25, 1.2, 0.52),
]

# The photodiode is placed at (12, 0): its box is (11.5, -0.5, 16.5, 4.5) and
# its opening (12, 0, 16, 4). The shield stops on the box's left edge.
PIXEL = [("met3", 0, 0, 11.5, 10), DIFF, TAP, WELL, ("place", "photodiode", 12, 0)]

# SHIELD TIE

# via2, met2 and via1 from the shield's corner down to a met1 rail above it
VIA2 = ("via2", 8.5, 8.5, 8.7, 8.7)
STACK = [("met2", 8.4, 8.4, 9.4, 11.4), ("via1", 9.0, 11.0, 9.2, 11.2), ("met1", 0, 10.8, 12, 11.4)]
TIE = [VIA2] + STACK
RAIL_VSS = ("label", "met1.label", "VSS", 11, 11.1)

# a second met1 rail, not joined to the first
FAR_RAIL = ("met1", 0, 12, 12, 12.6)
FAR_VSS = ("label", "met1.label", "VSS", 11, 12.3)

# The tied piece is the block's shield. The other piece (12, 0, 22, 10) covers
# a diffusion of its own and has no via2.
LOOSE_PIECE = [("met3", 12, 0, 22, 10), ("diff", 14, 2, 16, 3)]

# CAPACITOR

# capm (0, 0, 2, 2) inside its met3 plate
CAPACITOR = [("met3", -0.14, -0.14, 2.14, 2.14), ("capm", 0, 0, 2, 2)]

CASES = {
    "covered": {"block": BLOCK},
    "uncovered_diff": {"block": BLOCK + [("diff", 12, 2, 13, 3)]},
    "edge_inside": {"block": BLOCK + [("diff", 9, 2, 10, 3)]},
    "edge_outside": {"block": BLOCK + [("diff", 9, 2, 10.005, 3)]},
    "nwell_out": {"block": [SHIELD, DIFF, TAP, ("nwell", 1, 1, 10.005, 4)]},
    "uncovered_tap": {"block": BLOCK + [("tap", 5, -0.5, 6, 0.5)]},
    "hierarchy": {
        "block": BLOCK + [("place", "row", 10, 0)],
        "row": [("place", "leaf", 2, 5)],
        "leaf": [("diff", 0, 0, 1, 1)],
    },
    "two_uncovered": {"block": [SHIELD, TAP, ("diff", 8, 1, 12, 3), ("diff", 3, 9.5, 5.5, 11.25)]},
    "empty": {"block": []},
    "no_met3": {"block": [DIFF, TAP, WELL]},
    "no_diff": {"block": [SHIELD, TAP, WELL]},
    "pd_open": {"pixel": PIXEL, "photodiode": PHOTODIODE},
    "pd_crossing": {"pixel": PIXEL + [("diff", 11, 1, 13, 2)], "photodiode": PHOTODIODE},
    "pd_met3_edge": {"pixel": PIXEL + [("met3", 11.5, 0, 12, 10)], "photodiode": PHOTODIODE},
    "pd_met3_into": {"pixel": PIXEL + [("met3", 11.5, 0, 12.005, 10)], "photodiode": PHOTODIODE},
    "pd_cathode": {
        "pixel": [SHIELD, DIFF, TAP, WELL, ("place", "column", 20, 0)],
        "column": [("place", "photodiode", 0, 0, 1)],
        "photodiode": PHOTODIODE,
    },
    "pd_turned_met1": {
        "pixel": [SHIELD, DIFF, TAP, WELL, ("place", "column", 20, 0)],
        "column": [("place", "photodiode", 0, 0, 1)],
        "photodiode": PHOTODIODE + [("met1", 2, 2, 3, 3)],
    },
    "pd_met1_away": {"pixel": PIXEL, "photodiode": PHOTODIODE + [("met1", 2, 2, 3, 3)]},
    "pd_parent_li1": {"pixel": PIXEL + [("li1", 12.22, 0.22, 13.23, 0.55)], "photodiode": PHOTODIODE},
    "tie_vss": {"block": BLOCK + TIE + [RAIL_VSS]},
    "tie_no_via2": {"block": BLOCK + STACK + [RAIL_VSS]},
    "tie_other": {"block": BLOCK + TIE + [("label", "met1.label", "OTHER", 11, 11.1), FAR_RAIL, FAR_VSS]},
    "tie_tied_first": {"block": BLOCK + TIE + [RAIL_VSS] + LOOSE_PIECE},
    "tie_tied_last": {"block": LOOSE_PIECE + [RAIL_VSS] + TIE + BLOCK},
    "tie_on_shield": {"block": BLOCK + [("label", "met3.label", "VSS", 5, 5)]},
    "tie_pin": {"block": BLOCK + [("label", "met3.pin", "VSS", 5, 5)]},
    "tie_label_edge": {"block": BLOCK + TIE + [("label", "met1.label", "VSS", 11, 11.4)]},
    "tie_label_off": {"block": BLOCK + TIE + [("label", "met1.label", "VSS", 11, 11.401)]},
    "tie_label_layer": {"block": BLOCK + TIE + [("label", "met1.label", "VSS", 5, 5)]},
    "tie_split": {"block": BLOCK + [("label", "met3.label", "VSS", 5, 5), FAR_RAIL, FAR_VSS]},
    "tie_hierarchy": {"block": BLOCK + [("place", "tie", 0, 0)], "tie": TIE + [RAIL_VSS]},
    "tie_uncovered": {"block": BLOCK + STACK + [RAIL_VSS, ("diff", 12, 2, 13, 3)]},
    "cap_field": {"cap": CAPACITOR + [("poly", 5, 0, 6, 0.3)]},
    "cap_poly": {"cap": CAPACITOR + [("poly", 1, 0.5, 3, 0.8)]},
    "cap_met2": {"cap": CAPACITOR + [("met2", -0.5, 0.5, 3, 1.5)]},
    "cap_li1_boundary": {"cap": CAPACITOR + [("li1", 2, 0.5, 3, 0.8)]},
    "cap_li1_outside": {"cap": CAPACITOR + [("li1", 2.005, 0.5, 3, 0.8)]},
    "cap_nwell_around": {"cap": CAPACITOR + [("nwell", -1, -1, 3, 3)]},
    "cap_narrow": {"cap": [("met3", -0.14, -0.14, 0.94, 2.14), ("capm", 0, 0, 0.8, 2), ("poly", 0.4, 0.5, 3, 0.8)]},
    "cap_none": {"cap": [("met3", -0.14, -0.14, 2.14, 2.14), ("poly", 1, 0.5, 3, 0.8)]},
    "cap_count": {
        "cap": CAPACITOR + [
            ("li1", 0.5, 0.5, 1, 1),
            ("diff", 1.5, 1.5, 3, 3),
            ("met1", -1, 0.8, 3, 1.2),
            ("met2", 0.2, 0.2, 1.8, 1.8),
        ],
    },
}


def write(case, path):
    cells = CASES[case]
    layout = db.Layout()
    layout.dbu = 0.001
    made = {name: layout.create_cell(name) for name in cells}
    for name, items in cells.items():
        for item in items:
            if item[0] == "place":
                child, x, y = item[1:4]
                turns = item[4] if len(item) > 4 else 0
                made[name].insert(db.DCellInstArray(made[child].cell_index(), db.DTrans(turns, False, x, y)))
            elif item[0] == "label":
                layer, text, x, y = item[1:]
                made[name].shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
            else:
                layer, left, bottom, right, top = item
                made[name].shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))
    layout.write(path)


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in CASES:
        print(f"usage: shield_gds.py CASE PATH, CASE one of: {' '.join(CASES)}", file=sys.stderr)
        return 2
    write(*arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
