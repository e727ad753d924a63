#!/usr/bin/env python3
"""Layer audit of a GDS from the block flow, run with $PYTHON_EXE.

  gds_layers.py IN.gds TOP
      Prints 'top L/D N' for each layer/datatype with N shapes drawn in the
      top cell itself (routing, pins, labels, vias of the flow), then
      'cell NAME shapes|empty' for every cell below the top, then 'tops N'
      (the number of top cells). Exits 1 if the file or the cell is missing.
"""
import sys


def main():
    if len(sys.argv) != 3:
        sys.stderr.write("usage: gds_layers.py IN.gds TOP\n")
        sys.exit(2)
    import klayout.db as kdb
    path, top = sys.argv[1], sys.argv[2]
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:  # unreadable file: a failure, never an empty list
        sys.stderr.write("gds_layers.py: cannot read %s: %s\n" % (path, e))
        sys.exit(1)
    cell = ly.cell(top)
    if cell is None:
        sys.stderr.write("gds_layers.py: no cell %s in %s\n" % (top, path))
        sys.exit(1)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        n = cell.shapes(li).size()
        if n:
            print("top %d/%d %d" % (info.layer, info.datatype, n))
    for ci in cell.each_child_cell():
        c = ly.cell(ci)
        # a placeholder: a cell with nothing in it or below it
        print("cell %s %s" % (c.name, "empty" if c.is_empty() or c.bbox().empty() else "shapes"))
    print("tops %d" % len(list(ly.top_cells())))


main()
