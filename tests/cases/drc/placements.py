#!/usr/bin/env python3
"""Test helper for tests/drc/abut.test: prints the instances placed in the
top cell of a GDS, one a line, sorted by y then x:
    inst <cell> <x um> <y um> <mirrored 0|1> <rotation degrees>
Run with $PYTHON_EXE:  placements.py GDS TOP"""
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.cell(sys.argv[2])
if top is None:
    sys.exit("placements.py: no cell %s" % sys.argv[2])
rows = []
for inst in top.each_inst():
    t = inst.dcplx_trans
    rows.append((round(t.disp.y, 4), round(t.disp.x, 4), inst.cell.name,
                 int(t.is_mirror()), int(round(t.angle))))
for y, x, name, m, a in sorted(rows):
    print("inst %s %.3f %.3f %d %d" % (name, x, y, m, a))
