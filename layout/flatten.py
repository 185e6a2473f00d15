import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: flatten.py LAYOUT.gds FLAT.gds")
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"error: {sys.argv[1]} has {len(tops)} top cells")

# Read through the generator cells, Magic put most of the output's drain area on the PMOS
# devices; read flat, it splits the area as drawn, so the extraction reads one flat cell.
tops[0].flatten(-1, True)
layout.write(sys.argv[2])
