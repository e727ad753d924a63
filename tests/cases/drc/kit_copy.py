#!/usr/bin/env python3
"""Test input for tests/drc/xor.test: a flat copy of a kit cell under a new
name, in orientation R0, MX, MY or R180, optionally with one li1 (67/20)
shape moved in x. Run with $PYTHON_EXE:
    kit_copy.py SRC.gds CELL OUT.gds NEWNAME ORIENT [LI1_DX_UM]
The moved shape is the li1 polygon with the smallest area that touches no
other li1 shape, so that the move changes the merged li1 layer.
Written under build/ by the test; no kit cell is kept in the repository."""
import sys

import klayout.db as db

src, cell, out, newname, orient = sys.argv[1:6]
dx = float(sys.argv[6]) if len(sys.argv) > 6 else 0.0
trans = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}[orient]

ly = db.Layout()
ly.read(src)
c = ly.cell(cell)
if c is None:
    sys.exit("kit_copy.py: no cell %s in %s" % (cell, src))
outly = db.Layout()
outly.dbu = ly.dbu
new = outly.create_cell(newname)
for li in ly.layer_indexes():
    info = ly.get_info(li)
    nl = outly.layer(info.layer, info.datatype)
    # (shape, transformation) pairs: the iterator object itself changes
    shapes = [(it.shape().dup(), it.trans()) for it in c.begin_shapes_rec(li).each()]
    moved = None
    if dx != 0.0 and (info.layer, info.datatype) == (67, 20):
        polys = [sh.polygon.transformed(t) for sh, t in shapes if sh.polygon is not None]
        if len(polys) != len(shapes):
            sys.exit("kit_copy.py: li1 of %s has shapes that are not polygons" % cell)
        lone = []
        for i, p in enumerate(polys):
            others = db.Region([q for j, q in enumerate(polys) if j != i])
            if not db.Region(p).interacting(others).is_empty():
                continue
            lone.append((p.area(), str(p), i))
        if not lone:
            sys.exit("kit_copy.py: no lone li1 shape in %s" % cell)
        moved = min(lone)[2]
        polys[moved] = polys[moved].moved(int(round(dx / ly.dbu)), 0)
        for p in polys:
            new.shapes(nl).insert(p)
        continue
    for sh, t in shapes:
        new.shapes(nl).insert(sh, t)
new.transform(db.Trans(trans))
outly.write(out)
print(out)
