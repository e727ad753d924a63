#!/usr/bin/env python3
"""Write GDS test arrangements of one standard cell beside sky130_fd_sc_hs cells.

Run with $PYTHON_EXE (KLayout's Python module):

  abut.py --gds CELL.gds --cell NAME --out-dir DIR [--hs-gds HS.gds]
          [--arrangement taps|array|both] [--site UM] [--row UM]
          [--tap CELL] [--beside CELL,CELL,...]

taps  : tap, the cell, tap, abutted on the site grid.
array : two rows; row 2 is mirrored about x and shares the VPWR rail with
        row 1 as standard-cell rows do. Each row: tap, cell, cell, the
        --beside cells, tap; with --also: tap, cell, cell, the --beside
        cells, tap, the --also cells, cell, the --beside cells rotated by
        one, cell, tap (a second tap keeps every diffusion within the
        latch-up distance of a tap; the cell is then on both sides of the
        --also cells and of the beside cells, and has each of the first
        two beside cells on its right).
--also GDS=CELL (repeatable): another cell of the library, from its own GDS.
--hs-gds is the GDS of the row's tap and beside cells (the hs platform's by
default; the known-good controls pass the kit's hd GDS).
Defaults: site 0.48, row 3.33, tap sky130_fd_sc_hs__tapvpwrvgnd_1, beside
sky130_fd_sc_hs__inv_1,sky130_fd_sc_hs__buf_2,sky130_fd_sc_hs__fill_1
(gravik/drc.tcl passes the row: for our cells the site, row, tap and fill
of gravik/config.tcl).

The cells are copied from their GDS files into the written GDS only (under
the build folder given by --out-dir). One line per written file goes to
stdout:  written <arrangement> <gds path> <top cell>
Any problem (missing file or cell, a cell not on the site grid) exits 1.
"""
import argparse
import os
import sys

import klayout.db as db

SITE = 0.48
ROW = 3.33
TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
HS_BESIDE = "sky130_fd_sc_hs__inv_1,sky130_fd_sc_hs__buf_2,sky130_fd_sc_hs__fill_1"
# cell boundary layers, in the order they are looked for: prBoundary, areaid.sc
BOUNDARY_LAYERS = [(235, 4), (81, 4)]


def fail(msg):
    sys.stderr.write("abut.py: " + msg + "\n")
    sys.exit(1)


def boundary(layout, cell):
    """Box of the cell's boundary layer (prBoundary 235/4, else areaid.sc
    81/4), else its bounding box, in dbu."""
    for (l, d) in BOUNDARY_LAYERS:
        li = layout.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox(), "%d/%d" % (l, d)
    if cell.bbox().empty():
        fail("cell %s is empty" % cell.name)
    return cell.bbox(), "bbox"


def load_cell(target, path, name):
    """Copy cell `name` (with its hierarchy) from GDS `path` into layout
    `target`; returns the new cell. A cell already copied is reused."""
    have = target.cell(name)
    if have is not None:
        return have
    if not os.path.isfile(path):
        fail("no GDS file %s" % path)
    src = db.Layout()
    try:
        src.read(path)
    except Exception as e:  # a garbled file
        fail("cannot read %s: %s" % (path, e))
    c = src.cell(name)
    if c is None:
        fail("no cell %s in %s" % (name, path))
    new = target.create_cell(name)
    new.copy_tree(c)
    return new


def on_grid(v, pitch):
    return abs(v / pitch - round(v / pitch)) < 1e-6


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--hs-gds", default=os.path.join(
        os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
        "platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds"))
    ap.add_argument("--arrangement", default="both", choices=["taps", "array", "both"])
    ap.add_argument("--site", type=float, default=SITE)
    ap.add_argument("--row", type=float, default=ROW)
    ap.add_argument("--tap", default=TAP)
    ap.add_argument("--beside", default=HS_BESIDE)
    ap.add_argument("--also", action="append", default=[])
    a = ap.parse_args()
    also_specs = []
    for spec in a.also:
        if "=" not in spec:
            fail("--also %s is not GDS=CELL" % spec)
        path, name = spec.rsplit("=", 1)
        also_specs.append((path, name))
    site, row_h = a.site, a.row

    os.makedirs(a.out_dir, exist_ok=True)
    todo = ["taps", "array"] if a.arrangement == "both" else [a.arrangement]
    for what in todo:
        ly = db.Layout()
        ly.dbu = 0.001
        # the hs cells first: if our cell has the same name as an hs cell
        # (a test that places an hs cell) it comes from --gds all the same
        cell = load_cell(ly, a.gds, a.cell)
        tap = load_cell(ly, a.hs_gds, a.tap)
        beside = [load_cell(ly, a.hs_gds, n) for n in a.beside.split(",") if n] \
            if what == "array" else []
        also = [load_cell(ly, p, n) for p, n in also_specs] if what == "array" else []

        def place(parent, c, x, y, mirror):
            """Place c with its boundary's lower left at (x, y) um;
            mirror: flip about x, the boundary then spans y-row .. y."""
            b, _ = boundary(ly, c)
            bx = b.left * ly.dbu
            by = b.bottom * ly.dbu
            if mirror:
                t = db.DCplxTrans(1.0, 0, True, x - bx, y + by)
            else:
                t = db.DCplxTrans(1.0, 0, False, x - bx, y - by)
            parent.insert(db.DCellInstArray(c.cell_index(), t))
            return b.width() * ly.dbu

        for c in [cell, tap] + beside + also:
            b, src = boundary(ly, c)
            w, h = b.width() * ly.dbu, b.height() * ly.dbu
            if not on_grid(w, site):
                fail("cell %s is %.3f um wide (%s): not a multiple of the %.3f um site"
                     % (c.name, w, src, site))
            if abs(h - row_h) > 1e-6:
                fail("cell %s is %.3f um high (%s): the row is %.3f um" % (c.name, h, src, row_h))

        top_name = "%s_%s" % (a.cell, what)
        top = ly.create_cell(top_name)
        if what == "taps":
            x = 0.0
            for c in (tap, cell, tap):
                x += place(top, c, x, 0.0, False)
        else:
            for row in (0, 1):
                # row 2 (index 1): mirrored about x, its VPWR rail at y=row_h
                # lies on row 1's VPWR rail; its boundary spans row_h .. 2*row_h
                y = 0.0 if row == 0 else 2 * row_h
                x = 0.0
                # with --also: the beside cells again, rotated by one, and
                # the cell after them, so that hs cells lie on both sides of
                # it and a second one on its right
                rot = beside[1:] + beside[:1]
                tail = [tap] + also + [cell] + rot + [cell] if also else []
                for c in [tap, cell, cell] + beside + tail + [tap]:
                    x += place(top, c, x, y, row == 1)
        out = os.path.join(a.out_dir, top_name + ".gds")
        ly.write(out)
        print("written %s %s %s" % (what, os.path.abspath(out), top_name))


if __name__ == "__main__":
    main()
