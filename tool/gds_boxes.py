import os
import sys

import klayout.db as db


def main(arguments):
    if len(arguments) != 1:
        print("usage: gds_boxes.py GDS", file=sys.stderr)
        return 2
    path = arguments[0]
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        print(f"{path}: no readable GDS file", file=sys.stderr)
        return 1

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"{path}: cannot read the GDS file: {error}", file=sys.stderr)
        return 1
    if layout.cells() == 0:
        print(f"{path}: the GDS file holds no cell", file=sys.stderr)
        return 1

    # one line a cell with its box in um, as tool/lib/area.tcl parses it
    tops = {cell.cell_index() for cell in layout.top_cells()}
    for cell in layout.each_cell():
        kind = "top" if cell.cell_index() in tops else "sub"
        box = cell.dbbox()
        if box.empty():
            print(f"cell {cell.name} {kind} empty")
        else:
            print(f"cell {cell.name} {kind} {box.left!r} {box.bottom!r} {box.right!r} {box.top!r}")

    # one line an instance, with its shift in um when it is only shifted
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index).name
            trans = instance.dcplx_trans
            if instance.is_regular_array() or trans.angle != 0 or trans.is_mirror() or trans.mag != 1:
                print(f"place {cell.name} {child} other")
            else:
                print(f"place {cell.name} {child} {trans.disp.x!r} {trans.disp.y!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
