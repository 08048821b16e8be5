import sys

from gds_check import LAYERS, Arguments, Unusable, db, read_cell, run

JUNCTIONS = ("diff", "tap", "nwell")
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CATHODE_METALS = ("li1", "met1")
PHOTODIODE = "photodiode"
CATHODE_REACH = 0.1  # um around a licon cut of the photodiode

# conductors from li1 up to the shield, each cut between its two metals
STACK = ("li1", "mcon", "met1", "via1", "met2", "via2", "met3")

# Magic's label purpose and the pin purpose
LABELS = {
    (67, 5): "li1",
    (68, 5): "met1",
    (69, 5): "met2",
    (70, 5): "met3",
    (68, 16): "met1",
    (69, 16): "met2",
    (70, 16): "met3",
}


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


# Texts NET of the label layers, gathered by the metal they name.
def labels(layout, cell, net):
    found = {metal: db.Texts() for metal in LABELS.values()}
    for (layer, datatype), metal in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found[metal] += db.Texts(cell.begin_shapes_rec(index)).with_text(net, False)
    return found


# Metal 3 of the nets that carry a label, and the labels of each such net.
# Labels attach through a text connection, which needs the point on the metal
# or on its edge. probe_net would also find metal one database unit away.
def labelled_nets(flat, found):
    extractor = db.LayoutToNetlist(flat.cell.name, flat.layout.dbu)
    conductors = {layer: flat.region(layer) for layer in STACK}
    for layer in STACK:
        extractor.register(conductors[layer], layer)
        extractor.connect(conductors[layer])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    for metal, texts in found.items():
        extractor.register(texts, f"{metal}_labels")
        extractor.connect(conductors[metal], texts)
    extractor.extract_netlist()

    shield = db.Region()
    groups = []
    for net in extractor.netlist().circuit_by_name(flat.cell.name).each_net():
        group = []
        for metal, texts in found.items():
            for text in extractor.shapes_of_net(net, texts, True).each():
                group.append((metal, text.x, text.y))
        if group:
            shield += extractor.shapes_of_net(net, conductors["met3"], True)
            groups.append(group)
    return shield, groups


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def check(path, name, net=None):
    layout, cell = read_cell(path, name)
    dbu = layout.dbu
    flat = Flat(layout, cell)

    # nwell may be absent, because a block of n devices has none
    for layer in ("diff", "tap", "met3"):
        if flat.region(layer).is_empty():
            raise Unusable(f"{path}: cell {name} holds no {layer} shapes ({LAYERS[layer][0]}/{LAYERS[layer][1]})")
    if net is not None:
        found = labels(layout, cell, net)
        if all(texts.is_empty() for texts in found.values()):
            purposes = ", ".join(f"{layer}/{datatype}" for layer, datatype in LABELS)
            raise Unusable(f"{path}: cell {name} holds no label {net} ({purposes})")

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

    # SHIELD TIE

    # A label off the metal of its own layer joins no net and ties nothing.
    # The label on two separate nets fails, because a floating shield that
    # carries its own label would pass otherwise.
    untied_lines = []
    split_lines = []
    if net is not None:
        tied, groups = labelled_nets(flat, found)
        untied_lines = pieces("untied", "met3", shield.overlapping(junction).not_overlapping(tied), dbu)
        if len(groups) > 1:
            points = sorted({point for group in groups for point in group})
            split_lines = [f"split {net} {metal} {x * dbu:.3f} {y * dbu:.3f}" for metal, x, y in points]

    for line in uncovered_lines + crossing_lines + opening_lines + untied_lines + split_lines:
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

    if net is not None and not untied_lines and not split_lines:
        print(f"shield {name}: {covered_area * area:.3f} um2 of metal 3 over junctions, all on {net}")

    faults = []
    if uncovered_lines:
        faults.append(plural(len(uncovered_lines), "uncovered junction piece"))
    if crossing_lines:
        faults.append(f"{plural(len(crossing_lines), 'junction piece')} crossing a photodiode edge")
    if opening_lines:
        faults.append(f"{plural(len(opening_lines), 'metal piece')} over a photodiode opening")
    if untied_lines:
        faults.append(f"{plural(len(untied_lines), 'shield piece')} not on {net}")
    if split_lines:
        faults.append(f"{net} on {len(groups)} separate nets")
    if faults:
        print(f"SHIELD FAIL {name}: {', '.join(faults)}")
        return 1
    print(f"SHIELD PASS {name}")
    return 0


def main(arguments):
    parser = Arguments(prog="check_shield.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--net", metavar="NAME")
    return run(arguments, parser, lambda options: check(options.gds, options.cell, options.net), "SHIELD")

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
