#!/usr/bin/env python3
"""KLayout DRC helpers, run with $PYTHON_EXE (KLayout's Python module).

  klayout_drc_count.py count REPORT.lyrdb
      Reads a KLayout report database and prints one line per rule category
          category <items> <name>
      then
          categories <number of categories>
          total <number of items>
      Exits 1 if the report is missing or cannot be read.

  klayout_drc_count.py cells IN.gds
      Prints 'shapes NAME' or 'empty NAME' for each cell of a GDS (empty:
      nothing in it or below it); exits 1 if the
      file is missing or cannot be read.

  klayout_drc_count.py copy IN.gds CELL OUT.gds
      Writes cell CELL of IN.gds, with every cell below it, as OUT.gds and
      prints 'copied CELL <cells>'; exits 1 if the file cannot be read or
      has no such cell, or the cell is empty.

  klayout_drc_count.py pins IN.gds OUT.gds
      Copies the pin shapes (datatype 16) of li1 and met1..met5 (67..72) to
      their drawing datatype 20, for a GDS written by the OpenROAD flow whose
      pins are on datatype 16 only. Prints 'copied <layer>/16 <shapes>' lines.
"""
import os
import sys

PIN_LAYERS = [67, 68, 69, 70, 71, 72]


def fail(msg):
    sys.stderr.write("klayout_drc_count.py: " + msg + "\n")
    sys.exit(1)


def count(path):
    import klayout.rdb as rdb
    if not os.path.isfile(path):
        fail("no report %s" % path)
    db = rdb.ReportDatabase("")
    try:
        db.load(path)
    except Exception as e:
        fail("cannot read report %s: %s" % (path, e))
    cats = []

    def walk(cat, prefix):
        name = prefix + cat.name()
        subs = list(cat.each_sub_category())
        if subs:
            for s in subs:
                walk(s, name + ".")
        else:
            cats.append((name, cat.num_items()))

    for c in db.each_category():
        walk(c, "")
    total = 0
    for name, n in cats:
        if any(ch.isspace() for ch in name):
            fail("category name with blank: %r" % name)
        print("category %d %s" % (n, name))
        total += n
    # every item counted once: the items of the database must add up
    if db.num_items() != total:
        fail("report has %d items, categories add up to %d" % (db.num_items(), total))
    print("categories %d" % len(cats))
    print("total %d" % total)


def read_gds(path):
    import klayout.db as kdb
    if not os.path.isfile(path):
        fail("no GDS file %s" % path)
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:
        fail("cannot read %s: %s" % (path, e))
    return ly


def cells(path):
    for c in read_gds(path).each_cell():
        print("%s %s" % ("empty" if c.bbox().empty() else "shapes", c.name))


def copy(src, name, dst):
    import klayout.db as kdb
    ly = read_gds(src)
    c = ly.cell(name)
    if c is None:
        fail("no cell %s in %s" % (name, src))
    if c.bbox().empty():
        fail("cell %s in %s is empty" % (name, src))
    out = kdb.Layout()
    out.dbu = ly.dbu
    new = out.create_cell(name)
    new.copy_tree(c)
    out.write(dst)
    print("copied %s %d" % (name, out.cells()))


def pins(src, dst):
    import klayout.db as kdb
    ly = read_gds(src)
    for l in PIN_LAYERS:
        pin = ly.find_layer(l, 16)
        if pin is None:
            continue
        drw = ly.layer(l, 20)
        n = 0
        for cell in ly.each_cell():
            shapes = cell.shapes(pin)
            for sh in shapes.each(kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths):
                cell.shapes(drw).insert(sh)
                n += 1
        print("copied %d/16 %d" % (l, n))
    ly.write(dst)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "count":
        count(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "cells":
        cells(sys.argv[2])
    elif len(sys.argv) == 5 and sys.argv[1] == "copy":
        copy(sys.argv[2], sys.argv[3], sys.argv[4])
    elif len(sys.argv) == 4 and sys.argv[1] == "pins":
        pins(sys.argv[2], sys.argv[3])
    else:
        fail("usage: count REPORT | cells IN.gds | copy IN.gds CELL OUT.gds | pins IN.gds OUT.gds")


if __name__ == "__main__":
    main()
