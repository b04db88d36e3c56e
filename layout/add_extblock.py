# ------------------------------------------------------------------------------
# add_extblock.py  EXTBlock over every rppd body of a Magic GDS
# ------------------------------------------------------------------------------
"""Magic writes rppd without EXTBlock (111/0), which the kit's LVS needs to
see the resistor. The layer is drawn over the pSD of each rppd cell, which
encloses the body poly by exactly the 0.18 um that Rppd.d asks for."""

import argparse
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def fail(message):
    print(f"add_extblock: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("target", help="GDS to write")
    parser.add_argument("--top", required=True, help="expected top cell")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        fail(f"cannot read {args.source}: {error}")

    top = layout.cell(args.top)
    if top is None:
        fail(f"{args.source} has no cell {args.top}")
    if top.child_instances() == 0 or top.bbox().empty():
        fail(f"cell {args.top} in {args.source} is empty")

    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        shapes = list(cell.shapes(psd).each())
        if not shapes:
            fail(f"rppd cell {cell.name} has no pSD to cover")
        for shape in shapes:
            cell.shapes(extblock).insert(shape.polygon)
        resistors += 1
    if resistors == 0:
        fail(f"no rppd cell found in {args.source}")

    layout.write(args.target)
    print(f"add_extblock: {resistors} rppd cells covered, wrote {args.target}")


if __name__ == "__main__":
    main()
