import sys

from gds_check import LAYERS, Arguments, Unusable, db, read_cell, run

UNDER = ("nwell", "diff", "tap", "poly", "li1", "met1")


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def ends(edge):
    first, second = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return first + second


def check(path, name, expected):
    layout, cell = read_cell(path, name)
    dbu = layout.dbu
    capacitors = flat(layout, cell, "capm")
    count = capacitors.count()

    if count == 0 and expected == "present":
        raise Unusable(f"{path}: cell {name} holds no capm shapes (89/44), but --capm present was given")
    if count == 0:
        print(f"CAPM10 PASS {name}: no capacitor, as --capm absent expects")
        return 0

    # Edges & Region keeps the edge parts that lie on the capm outline, which
    # break the rule too. Edges.inside_part would drop them.
    lines = []
    for layer in UNDER:
        under = flat(layout, cell, layer).edges() & capacitors
        for values in sorted(ends(edge) for edge in under.each()):
            lines.append(f"edge {layer} " + " ".join(f"{value * dbu:.3f}" for value in values))
    for line in lines:
        print(line)

    faults = []
    if lines:
        faults.append(f"{len(lines)} {'edge' if len(lines) == 1 else 'edges'} under"
                      f" {count} capacitor {'shape' if count == 1 else 'shapes'}")
    if expected == "absent":
        faults.append(f"{count} capacitor {'shape' if count == 1 else 'shapes'} found, but --capm absent was given")
    if faults:
        print(f"CAPM10 FAIL {name}: {', '.join(faults)}")
        return 1
    print(f"CAPM10 PASS {name}: {count} capacitor shapes, 0 edges under them")
    return 0


def main(arguments):
    parser = Arguments(prog="check_capm10.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--capm", required=True, choices=("present", "absent"))
    return run(arguments, parser, lambda options: check(options.gds, options.cell, options.capm), "CAPM10")

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
