# Stub of the AND3-OR3 lab: the template of a gravik__and3or3_1 cell,
# 6.72 um (14 sites of 0.48 um) wide. It draws the row (rails, wells,
# implant edges, cell boundary) and the power pins, and leaves the cell to
# you. Read handout.md first.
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
# The width W must stay a whole number of 0.48 um sites. 6.72 um is where
# the lab starts; widen it (in sites) if your coupling field needs room.
set W 6.72
set H 3.33
# the cell boundary, and the implant edges as the kit's high-speed cells
# draw them, over the cell's width only (Magic reads these properties in
# the units set by 'units')
property FIXED_BBOX [format "0 0 %.3f %.3f" $W $H]
property MASKHINTS_NSDM [format "%.3f %.3f %.3f %.3f" 0 -0.19 $W 1.66]
property MASKHINTS_PSDM [format "%.3f %.3f %.3f %.3f" 0 1.66 $W 3.52]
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
# TODO 1, devices (match labs/and3or3/gravik__and3or3_1.spice):
#   discharge nfet (layer nfet, W 0.42 L 0.15): drain Vi, gate Dis, source VGND;
#   threshold inverter Vi -> FI: nfetlvt W 0.84 and pfethvt W 0.42, L 0.15;
#   output inverter FI -> F: nfet W 0.74 and pfet W 1.12, L 0.15.
#   Diffusion: ndiff / pdiff, contacts ndc / pdc / pc (0.17 um, use cut),
#   gates on poly; n devices below y 1.66, p devices in the n-well.
# TODO 2, coupling (handout.md, "The circuit"): interdigitated metal1 and
#   metal2 fingers of the victim Vi against the aggressors A, B, C (weight
#   1 each) and Ct (weight 2), Vi tied to the discharge drain and the
#   threshold inverter's gate. Size the facing lengths so that
#   Cc(A):Cc(B):Cc(C):Cc(Ct) = 1:1:1:2 and the margin holds.
# TODO 3, signal pins on li1 (locali), with the pin helper above:
#   pin A  locali x1 y1 x2 y2 1 input signal
#   pin B  ...                2 input signal
#   pin C  ...                3 input signal
#   pin Ct ...                4 input signal
#   pin Dis ...               5 input signal
#   pin F  ...               10 output signal
#   each on an li1 track point (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j)
#   that no other net's metal covers; label the internal nets Vi and FI
#   (box values ...; label Vi c locali) so the extracted netlist names them.

# ---------------------------------------------------------------- power pins
# ports 1-5 are A B C Ct Dis and 10 is F (TODO 3); the power pins are 6-9,
# labelled as the kit's cells label them (VNB on pwell, VPB on nwell)
pin VGND metal1 0 -0.245 $W 0.245 6 inout ground
pin VNB pwell 0 0 $W 0.245 7 inout ground
pin VPB nwell 0 3.085 $W 3.33 8 inout power
pin VPWR metal1 0 3.085 $W 3.575 9 inout power
