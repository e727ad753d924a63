#!/usr/bin/env python3
"""Test input for tests/drc: two met1 (68/20) rectangles, 0.5 um wide and
1.0 um high, side by side with a gap of GAP um between them.
Run with $PYTHON_EXE:  met1_gap.py OUT.gds TOP GAP [DATATYPE [hier]]
DATATYPE (default 20) 16 puts the shapes on the pin datatype 68/16 only,
as a GDS from the OpenROAD flow has its pins. GAP 'empty' writes the top
cell with no shape at all. 'hier' draws one rectangle in a child cell
TOP_half and places it twice in TOP, so that only the check of the top
cell, across its instances, sees the gap.
The sky130 met1 spacing rule (m1.2) is 0.14 um: a gap of 0.13 breaks it,
0.14 keeps it. Writes the GDS and prints its path."""
import sys

import klayout.db as db

out, top, gap = sys.argv[1], sys.argv[2], sys.argv[3]
dt = int(sys.argv[4]) if len(sys.argv) > 4 else 20
hier = len(sys.argv) > 5 and sys.argv[5] == "hier"
ly = db.Layout()
ly.dbu = 0.001
c = ly.create_cell(top)
m1 = ly.layer(68, dt)
if gap != "empty":
    gap = float(gap)
    if hier:
        half = ly.create_cell(top + "_half")
        half.shapes(m1).insert(db.DBox(0.0, 0.0, 0.5, 1.0))
        c.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0.0, 0.0)))
        c.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0.5 + gap, 0.0)))
    else:
        c.shapes(m1).insert(db.DBox(0.0, 0.0, 0.5, 1.0))
        c.shapes(m1).insert(db.DBox(0.5 + gap, 0.0, 1.0 + gap, 1.0))
ly.write(out)
print(out)
