import sys

from gds_check import LAYERS, Arguments, Unusable, db, read_cell, run

JUNCTIONS = ("diff", "tap", "nwell")
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CATHODE_METALS = ("li1", "met1")
PHOTODIODE = "photodiode"
CATHODE_REACH = 0.1  # um around a licon cut of the photodiode


# Merged layers of the cell's tree, whole ("all"), of the photodiode subtrees
# alone ("own") or without them ("foreign").
class Flat:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.photodiode = layout.cell(PHOTODIODE)
        self.regions = {}
        self.transformations = None

    def region(self, name, part="all"):
        if (name, part) not in self.regions:
            self.regions[(name, part)] = self.flatten(name, part)
        return self.regions[(name, part)]

    def flatten(self, name, part):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        if self.cell.name == PHOTODIODE:
            if part == "foreign":
                return db.Region()
            part = "all"
        if part == "all":
            return db.Region(self.cell.begin_shapes_rec(index)).merged()
        if part == "foreign":
            shapes = self.cell.begin_shapes_rec(index)
            if self.photodiode is not None:
                shapes.unselect_cells([self.photodiode.cell_index()])
            return db.Region(shapes).merged()

        # A select mark does not pass to the children of the photodiode, so its
        # own shapes are flattened from the cell and placed once per instance.
        if self.photodiode is None:
            return db.Region()
        inner = db.Region(self.photodiode.begin_shapes_rec(index))
        own = db.Region()
        for transformation in self.placements():
            own += inner.transformed(transformation)
        return own.merged()

    def placements(self):
        if self.transformations is None:
            self.transformations = self.find_placements()
        return self.transformations

    def find_placements(self):
        if self.cell.name == PHOTODIODE:
            return [db.ICplxTrans()]
        if self.photodiode is None:
            return []
        target = self.photodiode.cell_index()
        transformations = []
        instances = db.RecursiveInstanceIterator(self.layout, self.cell)
        instances.targets = [target]
        while not instances.at_end():
            if instances.inst_cell().cell_index() == target:
                transformations.append(instances.trans() * instances.inst_trans())
            instances.next()
        return transformations

    def photodiode_boxes(self):
        return [self.photodiode.bbox().transformed(transformation) for transformation in self.placements()]


def pieces(kind, layer, region, dbu):
    lines = []
    polygons = [(polygon.bbox(), polygon.area()) for polygon in region.each()]
    polygons.sort(key=lambda item: (item[0].left, item[0].bottom, item[0].right, item[0].top))
    for box, area in polygons:
        corners = " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
        lines.append(f"{kind} {layer} {corners} {area * dbu * dbu:.3f}")
    return lines


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def check(path, name):
    layout, cell = read_cell(path, name)
    dbu = layout.dbu
    flat = Flat(layout, cell)

    # nwell may be absent, because a block of n devices has none
    for layer in ("diff", "tap", "met3"):
        if flat.region(layer).is_empty():
            raise Unusable(f"{path}: cell {name} holds no {layer} shapes ({LAYERS[layer][0]}/{LAYERS[layer][1]})")

    boxes = flat.photodiode_boxes()
    photodiodes = db.Region()
    for box in boxes:
        photodiodes.insert(box)
    photodiodes.merge()
    shield = flat.region("met3")

    # JUNCTION COVERAGE
    uncovered_lines = []
    crossing_lines = []
    junction = db.Region()
    for layer in JUNCTIONS:
        foreign = flat.region(layer, "foreign")
        outside = foreign - photodiodes
        junction += outside
        uncovered_lines += pieces("uncovered", layer, outside - shield, dbu)
        crossing_lines += pieces("crossing", layer, foreign & photodiodes, dbu)
    junction.merge()
    covered = junction & shield

    # METAL OVER THE OPENINGS
    opening = flat.region("diff", "own")

    # The cuts are grown with square corners, so the allowance is 0.1 um along
    # x and y and up to 0.141 um on the diagonal.
    cathode = flat.region("licon", "own").sized(round(CATHODE_REACH / dbu))
    opening_lines = []
    for layer in METALS:
        if layer in CATHODE_METALS:
            metal = flat.region(layer, "foreign") + (flat.region(layer, "own") - cathode)
        else:
            metal = flat.region(layer)
        opening_lines += pieces("opening", layer, (metal & opening).merged(), dbu)

    for line in uncovered_lines + crossing_lines + opening_lines:
        print(line)

    # SUMMARY
    junction_area = junction.area()
    covered_area = covered.area()
    uncovered_area = junction_area - covered_area

    # The share is rounded down so that a sliver never shows as 100% covered.
    thousandths = 100000 if junction_area == 0 else covered_area * 100000 // junction_area
    area = dbu * dbu
    print(f"coverage {name}: junction {junction_area * area:.3f} um2 outside photodiodes,"
          f" covered {covered_area * area:.3f} um2, uncovered {uncovered_area * area:.3f} um2"
          f" ({thousandths // 1000}.{thousandths % 1000:03d}% covered), {plural(len(boxes), 'photodiode')}")

    faults = []
    if uncovered_lines:
        faults.append(plural(len(uncovered_lines), "uncovered junction piece"))
    if crossing_lines:
        faults.append(f"{plural(len(crossing_lines), 'junction piece')} crossing a photodiode edge")
    if opening_lines:
        faults.append(f"{plural(len(opening_lines), 'metal piece')} over a photodiode opening")
    if faults:
        print(f"SHIELD FAIL {name}: {', '.join(faults)}")
        return 1
    print(f"SHIELD PASS {name}")
    return 0


def main(arguments):
    parser = Arguments(prog="check_shield.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("cell")
    return run(arguments, parser, lambda options: check(options.gds, options.cell), "SHIELD")

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
