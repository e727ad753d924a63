#!/usr/bin/env python3
"""Is a cell's layout the same as a kit standard cell? Run with $PYTHON_EXE.

  xor.py --gds CELL.gds --cell NAME --lib NAME=PATH [--lib NAME=PATH ...]
         [--row UM --site UM]

For each library GDS and each of its cells: the cell's boundary (prBoundary
235/4, else areaid.sc 81/4, else its bounding box) must have the size of our
cell's boundary (the four orientations below keep the size); only such cells
are XORed. Each candidate is put in the orientations R0, MX (mirrored about
x), MY (mirrored about y) and R180, with its boundary's lower left corner on
our boundary's lower left corner, and XORed with our cell on the layers
diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20 (all shapes below
the cell, merged). Identical = empty XOR on all five layers.

Prints:
  ours <width> <height> <boundary source> <shape count per layer ...>
  lib <name> cells <N> same_size <M> xor_runs <K> seconds <s>
  identical <lib> <cell> <orientation>
  done
Exits 1 on a missing or unreadable file, a missing cell, a cell of ours
with no shape on any of the five layers, or (with --row and --site) a
boundary of ours that is not one row high and a whole number of sites wide:
the size filter would compare nothing then.
"""
import argparse
import os
import sys
import time

import klayout.db as db

LAYERS = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]
BOUNDARY_LAYERS = [(235, 4), (81, 4)]
ORIENTATIONS = [("R0", db.Trans.R0), ("MX", db.Trans.M0),
                ("MY", db.Trans.M90), ("R180", db.Trans.R180)]
DBU = 0.001  # common unit all layouts are brought to


def fail(msg):
    sys.stderr.write("xor.py: " + msg + "\n")
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail("no GDS file %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        fail("cannot read %s: %s" % (path, e))
    return ly


def scale(ly):
    """Transformation from the layout's dbu to the common 1 nm unit."""
    mag = ly.dbu / DBU
    if abs(mag - 1.0) < 1e-9:
        return db.ICplxTrans()
    return db.ICplxTrans(mag)


def boundary(ly, cell, layer_ids):
    """(box in common units, source) of the cell's boundary."""
    s = scale(ly)
    for (l, d) in BOUNDARY_LAYERS:
        li = layer_ids.get((l, d))
        if li is None:
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox().transformed(s), "%d/%d" % (l, d)
    return cell.bbox().transformed(s), "bbox"


def layer_ids(ly):
    ids = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ids[(info.layer, info.datatype)] = li
    return ids


def regions(ly, cell, ids, orient):
    """The five layers of the cell, in orientation `orient`, boundary's lower
    left at the origin, merged, in common units."""
    b, _ = boundary(ly, cell, ids)
    t = db.ICplxTrans(db.Trans(orient)) * scale(ly)
    tb = b.transformed(db.ICplxTrans(db.Trans(orient)))
    full = db.ICplxTrans(db.Trans(-tb.left, -tb.bottom)) * t
    out = []
    for key in LAYERS:
        li = ids.get(key)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.transformed(full).merged())
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--lib", action="append", default=[], help="NAME=PATH")
    ap.add_argument("--row", type=float)
    ap.add_argument("--site", type=float)
    a = ap.parse_args()
    if not a.lib:
        fail("no library given")

    ly = read(a.gds)
    cell = ly.cell(a.cell)
    if cell is None:
        fail("no cell %s in %s" % (a.cell, a.gds))
    ids = layer_ids(ly)
    ob, osrc = boundary(ly, cell, ids)
    if ob.empty():
        fail("cell %s is empty" % a.cell)
    ours = regions(ly, cell, ids, db.Trans.R0)
    if all(r.is_empty() for r in ours):
        fail("cell %s has no shape on %s" % (a.cell, " ".join("%d/%d" % k for k in LAYERS)))
    w, h = ob.width() * DBU, ob.height() * DBU
    if a.row is not None and abs(h - a.row) > 1e-6:
        fail("cell %s boundary (%s) is %.3f um high, the row is %.3f um" % (a.cell, osrc, h, a.row))
    if a.site is not None and abs(w / a.site - round(w / a.site)) > 1e-6:
        fail("cell %s boundary (%s) is %.3f um wide, not a multiple of the %.3f um site"
             % (a.cell, osrc, w, a.site))
    print("ours %.3f %.3f %s %s" % (ob.width() * DBU, ob.height() * DBU, osrc,
                                   " ".join(str(r.count()) for r in ours)))
    sys.stdout.flush()

    for spec in a.lib:
        if "=" not in spec:
            fail("--lib wants NAME=PATH, got %s" % spec)
        name, path = spec.split("=", 1)
        t0 = time.time()
        kl = read(path)
        kids = layer_ids(kl)
        ncells = same = runs = 0
        found = []
        for c in kl.each_cell():
            ncells += 1
            kb, _ = boundary(kl, c, kids)
            if kb.empty() or kb.width() != ob.width() or kb.height() != ob.height():
                continue
            same += 1
            for oname, orient in ORIENTATIONS:
                runs += 1
                theirs = regions(kl, c, kids, orient)
                if all((o ^ t).is_empty() for o, t in zip(ours, theirs)):
                    found.append((c.name, oname))
        if ncells == 0:
            fail("library %s (%s) has no cell" % (name, path))
        print("lib %s cells %d same_size %d xor_runs %d seconds %.2f"
              % (name, ncells, same, runs, time.time() - t0))
        for cname, oname in found:
            print("identical %s %s %s" % (name, cname, oname))
        sys.stdout.flush()
    print("done")


if __name__ == "__main__":
    main()
