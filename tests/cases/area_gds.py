import sys

import klayout.db as db


# Writes a GDS file of rectangles on met1. Each word is KIND:NAME:LEFT,BOTTOM,RIGHT,TOP
# in um; a sub cell is placed at the origin of the last top cell before it.
def main(arguments):
    path, words = arguments[0], arguments[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    parent = None
    for word in words:
        kind, name, corners = word.split(":")
        left, bottom, right, top = (float(value) for value in corners.split(","))
        cell = layout.create_cell(name)
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top))
        if kind == "top":
            parent = cell
        else:
            parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
