# Adds EXTBlock (111/0) over each rppd of a GDS written by Magic, in place
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


# The block covers the pSD of the resistor, heads included, as the kit's PCell draws it
bodies = region(128, 0)
implant = region(14, 0).interacting(bodies)
block = db.Region([polygon.bbox() for polygon in implant.each()])
top.shapes(layout.layer(111, 0)).insert(block.merged() - region(111, 0))
layout.write(path)
