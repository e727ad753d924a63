#!/usr/bin/env python3
"""Test input for tests/drc: two met1 (68/20) rectangles, 0.5 um wide and
1.0 um high, side by side with a gap of GAP um between them.
Run with $PYTHON_EXE:  met1_gap.py OUT.gds TOP GAP
The sky130 met1 spacing rule (m1.2) is 0.14 um: a gap of 0.13 breaks it,
0.14 keeps it. Writes the GDS and prints its path."""
import sys

import klayout.db as db

out, top, gap = sys.argv[1], sys.argv[2], float(sys.argv[3])
ly = db.Layout()
ly.dbu = 0.001
c = ly.create_cell(top)
m1 = ly.layer(68, 20)
c.shapes(m1).insert(db.DBox(0.0, 0.0, 0.5, 1.0))
c.shapes(m1).insert(db.DBox(0.5 + gap, 0.0, 1.0 + gap, 1.0))
ly.write(out)
print(out)
