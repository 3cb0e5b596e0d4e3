#!/usr/bin/env python3
"""A small layout on M1 and M2 for the test of the layout plot."""
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
# M1 and M2 of the kit's layer map
metal1 = layout.layer(19, 0)
metal2 = layout.layer(20, 0)
for i in range(6):
    top.shapes(metal1).insert(db.DBox(0.2 * i, 0.0, 0.2 * i + 0.072, 1.0))
    top.shapes(metal2).insert(db.DBox(0.0, 0.16 * i, 1.2, 0.16 * i + 0.072))
layout.write(sys.argv[1])
