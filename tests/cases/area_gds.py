import sys

import klayout.db as db


# Writes a GDS file of rectangles on met1. Each word is
# KIND:NAME:LEFT,BOTTOM,RIGHT,TOP[:X,Y[:PARENT]] in um. A sub cell is placed
# at X,Y (the origin unless given) in PARENT (the last top cell before it
# unless given). A name given again adds its rectangle to the cell of that
# name and places that cell once more.
def main(arguments):
    path, words = arguments[0], arguments[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    top = None
    for word in words:
        fields = word.split(":")
        kind, name, corners = fields[:3]
        left, bottom, right, top_edge = (float(value) for value in corners.split(","))
        x, y = (float(value) for value in fields[3].split(",")) if len(fields) > 3 else (0.0, 0.0)
        cell = layout.cell(name) if layout.has_cell(name) else layout.create_cell(name)
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top_edge))
        if kind == "top":
            top = cell
            continue
        parent = layout.cell(fields[4]) if len(fields) > 4 else top
        parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
