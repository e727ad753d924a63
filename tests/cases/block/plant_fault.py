#!/usr/bin/env python3
"""Deliberate test faults on a copy of the routed block GDS (tests/block).
Run with $PYTHON_EXE (KLayout's Python module).

  plant_fault.py via IN.gds OUT.gds TOP
      Removes one via instance (the lowest-left VIA_M1M2_PR placed in TOP by
      the router): a signal wire opens, LVS must fail.
  plant_fault.py met1space IN.gds OUT.gds TOP
      Adds two 0.5 x 0.5 um met1 (68/20) squares 0.07 um apart in the empty
      die margin at (1, 1) um: a met1 spacing error for both DRC tools.
  plant_fault.py routing0 IN.gds OUT.gds TOP
      Moves every shape of TOP on 67..72/20 to datatype 0, as the stock
      sky130hs .lyt writes routing: the GDS audit must fail.
Prints one line 'planted <what>' and exits 0, or exits 1 if it could not.
"""
import sys


def fail(msg):
    sys.stderr.write("plant_fault.py: " + msg + "\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        fail("usage: plant_fault.py via|met1space|routing0 IN.gds OUT.gds TOP")
    import klayout.db as kdb
    mode, src, dst, top = sys.argv[1:]
    ly = kdb.Layout()
    try:
        ly.read(src)
    except Exception as e:
        fail("cannot read %s: %s" % (src, e))
    cell = ly.cell(top)
    if cell is None:
        fail("no cell %s in %s" % (top, src))
    if mode == "via":
        vias = [i for i in cell.each_inst() if i.cell.name == "VIA_M1M2_PR"]
        if not vias:
            fail("no VIA_M1M2_PR instance in %s" % top)
        vias.sort(key=lambda i: (i.dbbox().left, i.dbbox().bottom))
        inst = vias[0]
        where = inst.dbbox()
        inst.delete()
        what = "via removed at %.3f %.3f" % (where.center().x, where.center().y)
    elif mode == "met1space":
        li = ly.layer(68, 20)
        cell.shapes(li).insert(kdb.DBox(1.0, 1.0, 1.5, 1.5))
        cell.shapes(li).insert(kdb.DBox(1.57, 1.0, 2.07, 1.5))
        what = "met1 squares 0.07 um apart at 1.0 1.0"
    elif mode == "routing0":
        n = 0
        for layer in range(67, 73):
            src_li = ly.find_layer(layer, 20)
            if src_li is None:
                continue
            dst_li = ly.layer(layer, 0)
            shapes = cell.shapes(src_li)
            n += shapes.size()
            cell.shapes(dst_li).insert(shapes)
            shapes.clear()
        if n == 0:
            fail("no routing on 67..72/20 in %s" % top)
        what = "%d routing shapes moved to datatype 0" % n
    else:
        fail("unknown mode %s" % mode)
    ly.write(dst)
    print("planted " + what)


main()
