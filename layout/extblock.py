import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py MAGIC_GDS OUTPUT_GDS")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"extblock: no layout at {source}")

layout = db.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"extblock: {source} has {len(tops)} top cells, not one")
top = tops[0]


def layer(pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# Magic leaves the marker out, and the kit's extraction then sees no resistor; Magic also
# draws the body as PolyRes alone, with GatPoly only under the heads
resistance = layer(POLYRES)
bodies = (layer(GATPOLY).interacting(resistance) + resistance).merged()
if bodies.is_empty():
    sys.exit(f"extblock: {source} has no rppd body")
marker = bodies.sized(int(round(GROWTH_UM / layout.dbu)))
top.shapes(layout.layer(*EXTBLOCK)).insert(marker)

layout.write(target)
print(f"extblock: {bodies.count()} rppd bodies marked in {target}")
