# Stub of the threshold-inverter lab: the template of a gravik__thinv_1
# cell, 0.96 um (2 sites of 0.48 um) wide. It draws the row (rails, wells,
# implant edges, the nitride poly cut band, cell boundary) and the power
# pins, and leaves the two transistors and the pins A and Y to you. Read
# handout.md first.
#
# Units: all coordinates are in um. The checker's driver loads the empty
# cell and sets 'units microns' and 'snap internal' before it runs this
# script, as the reference build does (gravik/template.tcl, preamble); the
# helper r below writes every coordinate with the suffix um, so the script
# does not depend on Magic's default unit.
#
# The script runs in the checker's sandbox: use only box (as 'box values x1
# y1 x2 y2'), paint, erase, label, port and property, and plain Tcl (set,
# expr, if, for, foreach, while, proc, list, lindex, llength, lappend,
# lsearch, lassign, dict, incr, string, format, return, global). Any other
# command is refused, and the run is limited by a count of commands.

# paint a rectangle of $layer (um)
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a pin: label $name on $layer over the rectangle, made port $index
proc pin {name layer x1 y1 x2 y2 index class use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
}
# a contact cut of 0.17 um centred on (x, y)
proc cut {type x y} {
    r $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ---------------------------------------------------------------- template
# The width W must stay a whole number of 0.48 um sites. Two sites is the
# target: the reference fits in them. Widen it (in sites) only if you must.
set W 0.96
set H 3.33
# the cell boundary, and the implant edges as the kit's high-speed cells
# draw them, over the cell's width only (Magic reads these properties in
# the units set by 'units')
property FIXED_BBOX [format "0 0 %.3f %.3f" $W $H]
property MASKHINTS_NSDM [format "%.3f %.3f %.3f %.3f" 0 -0.19 $W 1.66]
property MASKHINTS_PSDM [format "%.3f %.3f %.3f %.3f" 0 1.66 $W 3.52]
# The nitride poly cut (npc) band the hs cells draw across their whole
# width at y 1.23..1.70. Magic draws npc 0.1 um around every poly contact
# (pc); two npc shapes closer than 0.27 um are an error, so a pc near a
# side edge would clash with a neighbour's band. Put your pc inside this
# band (its npc, pc +- 0.1 um, then merges with it), and keep diffusion
# contacts (ndc, pdc) 0.09 um away from it.
property MASKHINTS_NPC [format "%.3f %.3f %.3f %.3f" 0 1.23 $W 1.70]
# n-well y 1.66..3.52, 0.19 um past both cell edges; p-well below it
r nwell -0.19 1.66 [expr {$W + 0.19}] 3.52
r pwell 0 0 $W 1.66
# rails: met1 0.49 um centred on the row edges (VGND y -0.245..0.245,
# VPWR y 3.085..3.575), li1 0.17 um, joined by an mcon on every site
r metal1 0 -0.245 $W 0.245
r metal1 0 3.085 $W 3.575
r locali 0 -0.085 $W 0.085
r locali 0 3.245 $W 3.415
for {set x 0.24} {$x < $W} {set x [expr {$x + 0.48}]} {
    cut viali $x 0
    cut viali $x $H
}

# ---------------------------------------------------------------- your cell
# TODO 1, devices (match labs/thinv/gravik__thinv_1.spice):
#   pull-down: layer nfetlvt (nfet_01v8_lvt), W 0.77 L 0.15, on ndiff,
#     drain Y, gate A, source VGND, below y 1.66;
#   pull-up: layer pfethvt (pfet_01v8_hvt), W 0.42 L 0.15, on pdiff,
#     drain Y, gate A, source VPWR, in the n-well.
#   A device is its gate rectangle (nfetlvt / pfethvt, W tall and L wide
#   for a vertical gate) with diffusion on both sides and poly past both
#   ends (0.13 um). Contacts: ndc / pdc on diffusion, pc on poly (0.17 um,
#   use cut), each covered by li1 (locali).
#   Rules that set the floorplan (Magic and KLayout check them):
#   - two sites leave room for one column: contact, gate, contact, with
#     diffusion 0.04 um past the contacts and contacts 0.055 um from the
#     gate: 0.68 um of diffusion in 0.96 um;
#   - diffusions in two abutted cells must be 0.27 um apart: keep yours
#     at least 0.135 um inside each side edge (the hs cells and the
#     AND3-OR3 do; the checker places the cell beside both);
#   - Magic grows lvtn and hvtp 0.18 um around the lvt and hvt gates. Two
#     lvtn (or hvtp) shapes must be 0.38 um apart or merged, and lvt and hvt
#     gates 0.74 um apart: the nfet's top and the pfet's bottom are 0.74 um
#     apart at least. The hs cells' lvtn starts at y 0.19, so your nfet's
#     gate starts at y 0.37 or higher (the row below is mirrored about
#     VGND), and your pfet's gate ends at y 2.96 or lower (the row above is
#     mirrored about VPWR: hvtp ends at 3.14);
#   - the diffusion needs the n-well 0.18 um around pdiff and 0.34 um from
#     ndiff (y 1.84 and up for pdiff, 1.32 and down for ndiff).
# TODO 2, signal pins on li1 (locali), with the pin helper above:
#   pin A locali x1 y1 x2 y2 1 input signal
#   pin Y locali x1 y1 x2 y2 6 output signal
#   each on an li1 track point (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j,
#   so x 0.24 or 0.72 here) whose 0.17 um square the pin's li1 covers and
#   whose 0.285 um square no other net's metal enters (the rails block the
#   points at y 0.185 and 3.145). The port index orders the .subckt: A is
#   1, Y is 6, the power pins 2-5.
#   Beside a tap cell, whose li1 runs along the shared edge below y 1.105
#   and above y 2.205, your li1 must stay 0.17 um inside the edge; a pin
#   pad may come out to the track (0.155 um from the edge) only between.

# ---------------------------------------------------------------- power pins
# ports 1 and 6 are A and Y (TODO 2); the power pins are 2-5, labelled as
# the kit's cells label them (VNB on pwell, VPB on nwell)
pin VGND metal1 0 -0.245 $W 0.245 2 inout ground
pin VNB pwell 0 0 $W 0.245 3 inout ground
pin VPB nwell 0 3.085 $W 3.33 4 inout power
pin VPWR metal1 0 3.085 $W 3.575 5 inout power
