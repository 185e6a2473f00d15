import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
LIMIT_UM = 20.0     # LU.b of the kit's design rules
STEP_UM = 0.05


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def diffusions(layout, cell):
    """N+Activ in PWell and the pSD-PWell ties, derived as the kit's deck derives them."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    return (nactiv & pwell).merged(), (activ & psd & pwell).merged()


def uncovered(layout, nact, ties, reach_um):
    reach = round(reach_um / layout.dbu)
    return nact - ties.sized(reach, reach, 2)


def check(path, top=None):
    """Parts of N+Activ farther than 20 um from a tie, and the largest distance found (um).

    The kit's deck flags only an N+Activ shape that no sized tie touches anywhere, so one long
    row tied at its ends passes there. Here every part of each shape must lie inside the ties
    sized by 20 um, with the deck's octagonal sizing."""
    layout = db.Layout()
    layout.read(path)
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise ValueError(f"{path}: no cell {top}")
    nact, ties = diffusions(layout, cell)
    if nact.is_empty():
        raise ValueError(f"{path}: no N+Activ in PWell")
    if ties.is_empty():
        raise ValueError(f"{path}: no substrate tie")
    misses = [box.center().to_dtype(layout.dbu)
              for box in (part.bbox() for part in uncovered(layout, nact, ties, LIMIT_UM).each())]

    # smallest sizing that covers every part, found by bisection
    low, high = 0.0, LIMIT_UM
    if misses:
        high = 4 * LIMIT_UM
        while not uncovered(layout, nact, ties, high).is_empty():
            high *= 2
    while high - low > STEP_UM:
        middle = (low + high) / 2
        if uncovered(layout, nact, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return misses, high


def main():
    parser = argparse.ArgumentParser(description="LU.b on every part of N+Activ")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    status = 0
    for path in args.gds:
        try:
            misses, farthest = check(path)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        places = ", ".join(f"({point.x:.2f}, {point.y:.2f})" for point in misses)
        verdict = f"{len(misses)} parts beyond {LIMIT_UM:g} um at {places}" if misses else "pass"
        print(f"{path}: farthest N+Activ {farthest:.2f} um from a substrate tie, {verdict}")
        if misses:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
