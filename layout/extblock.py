import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
GROW_UM = 0.18    # same as the pSD around an rppd or rhigh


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


def add_rhigh_nsd(layout):
    """Copy pSD to nSD in every rhigh cell that has no nSD; return the count.

    Magic draws rhigh like rppd but for the nSD layer, so read back it would become an rppd.
    The kit's rule Rhi.b wants nSD identical to pSD there. Magic names each generated cell
    after its generator, which is how an rhigh cell is told from an rppd one.
    """
    body = layout.layer(*POLYRES)
    plus = layout.layer(*PSD)
    minus = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.lower().startswith("rhigh"):
            continue
        if cell.shapes(body).is_empty() or cell.shapes(plus).is_empty():
            raise ValueError(f"cell {cell.name} holds no resistor body or no pSD")
        if not cell.shapes(minus).is_empty():
            continue
        cell.shapes(minus).insert(db.Region(cell.shapes(plus)))
        count += 1
    return count


def main():
    parser = argparse.ArgumentParser(
        description="Add the EXTBlock and rhigh nSD layers that Magic leaves out of poly resistors, in place.")
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(args.gds)
        rhigh = add_rhigh_nsd(layout)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"error: {args.gds}: {error}")
    count = add_extblock(layout)
    layout.write(args.gds)
    print(f"EXTBlock added to {count} resistor cells and nSD to {rhigh} rhigh cells of {args.gds}")


if __name__ == "__main__":
    main()
