import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18    # same as the pSD around an rppd


def add_extblock(layout):
    """Cover each resistor body and its heads in every cell that has none; return the count."""
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty() or not cell.shapes(block).is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).insert((bodies + heads).merged().sized(grow))
        count += 1
    return count


def main():
    parser = argparse.ArgumentParser(
        description="Add the EXTBlock layer that Magic leaves out of poly resistors, in place.")
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"error: {args.gds}: {error}")
    count = add_extblock(layout)
    layout.write(args.gds)
    print(f"EXTBlock added to {count} resistor cells of {args.gds}")


if __name__ == "__main__":
    main()
