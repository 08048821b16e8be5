import argparse
import os
import sys

PROGRAM = os.path.basename(sys.argv[0])

try:
    import klayout.db as db
except ImportError as error:
    print(f"{PROGRAM}: cannot import klayout.db: {error}", file=sys.stderr)
    sys.exit(2)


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
}


class Unusable(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise Unusable(f"{message}\n{self.format_usage().strip()}")


def read_cell(path, name):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise Unusable(f"{path}: no readable GDS file")

    # KLayout also reads CIF, DXF and other text formats, so a text file named
    # .gds would load. Only a file that starts with a GDS HEADER record is read.
    with open(path, "rb") as channel:
        if channel.read(4) != b"\x00\x06\x00\x02":
            raise Unusable(f"{path}: not a GDS file, no HEADER record at its start")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable(f"{path}: cannot read the GDS file: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Unusable(f"{path}: no cell {name}")
    if cell.bbox().empty():
        raise Unusable(f"{path}: cell {name} is empty")
    return layout, cell


# Runs a check on parsed arguments. Anything that stops it is a failure with
# exit 2, and the verdict line still names the cell when it is known.
def run(arguments, parser, check, verdict):
    name = None
    try:
        options = parser.parse_args(arguments)
        name = options.cell
        return check(options)
    except Unusable as error:
        reason = str(error)
    except Exception as error:
        reason = f"{type(error).__name__}: {error}"
    print(f"{PROGRAM}: {reason}", file=sys.stderr)
    if name is not None:
        print(f"{verdict} FAIL {name}: cannot run")
    return 2
