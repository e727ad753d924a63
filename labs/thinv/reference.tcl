# Reference cell of the threshold-inverter lab: gravik__thinv_1, a skewed
# low-trip inverter Y = !A, drawn shape by shape.
#
# Purpose: it reads the floating victim net of a crosstalk gate, as the
# threshold inverter inside the AND3-OR3 does ("CROSSTALK COMPUTING:
# CIRCUIT TECHNIQUES, IMPLEMENTATION, AND POTENTIAL APPLICATIONS", section
# 4.1: the inverter is the gate's threshold function; "Designing Crosstalk
# Circuits at 7nm", section II: a low switching threshold is the key
# parameter). The victim rises only to about V(k) when the gate must switch
# and to V(k-1) when it must not, both well under VDD/2, so the trip point
# has to sit low, in the middle of that window, at every corner. A strong
# low-threshold nfet (nfet_01v8_lvt) against a weak high-threshold pfet
# (pfet_01v8_hvt) puts it there: about 0.68 V at 1.8 V.
#
# Sizing: nfet_01v8_lvt W 0.77 / pfet_01v8_hvt W 0.42 (the least W of the
# pfet), both L 0.15. Of the sizings that fit the cell, it gives the
# largest least margin against the AND3-OR3 reference's victim levels over
# tt/ss, -40/27/125 C and the three RC styles (DC sweeps; handout.md).
# A longer pfet gate turns the trip's temperature drift the wrong way; a
# 0.16 um nfet gate gains about 1 mV but needs 0.01 um more diffusion than
# two sites hold beside the AND3-OR3.
#
# The script runs inside Magic (sky130A tech) on an empty, loaded cell and
# uses only box, paint, label, port and property, so that it also runs in
# the lab checker's sandbox. All coordinates are in um.
#
# Floorplan: two sites (0.96 um). One poly column at x 0.41..0.56 is the
# gate of both devices; sources on the left (x 0.185..0.355, li1 straight
# to the rails), drains on the right (x 0.615..0.785, the Y li1). The gate
# contact sits between the devices, left of the column, under the A pin
# on the li1 track x 0.24; Y is on the track x 0.72, both at y 1.665.
#
# Edges (the cell abuts itself, its mirror image, the hs cells, their taps
# and the AND3-OR3):
# - diffusion 0.145 um inside the left edge and 0.135 um inside the right
#   one: the hs cells and the AND3-OR3's output inverter keep 0.135, and
#   diffusions in two cells must be 0.27 apart (the left side has 0.01 um
#   to spare; it was drawn when the AND3-OR3 kept 0.125);
# - lvtn and hvtp, which Magic grows 0.18 um around the lvt and hvt gates,
#   stay 0.22 um or more inside the side edges (0.41 um from the hs cells'
#   lvtn, which lies 0.19 um inside theirs; 0.38 is the least), at or
#   above y 0.19 (the hs cells' lvtn edge in the row mirrored about VGND)
#   and 0.38 um apart (Magic checks the lvt and hvt gates 0.74 um apart);
# - li1 stays 0.17 um inside the side edges where a tap's li1 runs along
#   them (y below 1.105 and above 2.205); the pin pads come to 0.155 um only
#   between those;
# - the nitride poly cut that Magic draws around the gate contact would
#   come 0.17 um from the left edge, too near the band the hs cells draw
#   across their whole width at y 1.23..1.70: the cell draws the same band
#   (MASKHINTS_NPC), so that the two meet and merge.

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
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
set W 0.96
set H 3.33
# (Magic reads these properties in the units set by 'units', here um)
property FIXED_BBOX [format "0 0 %.3f %.3f" $W $H]
# implant and well edges as the kit's high-speed cells draw them
property MASKHINTS_NSDM [format "%.3f %.3f %.3f %.3f" 0 -0.19 $W 1.66]
property MASKHINTS_PSDM [format "%.3f %.3f %.3f %.3f" 0 1.66 $W 3.52]
# the nitride poly cut band of the hs cells, across the cell's width
property MASKHINTS_NPC [format "%.3f %.3f %.3f %.3f" 0 1.23 $W 1.70]
r nwell -0.19 1.66 [expr {$W + 0.19}] 3.52
r pwell 0 0 $W 1.66
# rails: met1 0.49 um centred on the row edges, li1 0.17 um
r metal1 0 -0.245 $W 0.245
r metal1 0 3.085 $W 3.575
r locali 0 -0.085 $W 0.085
r locali 0 3.245 $W 3.415
for {set x 0.24} {$x < $W} {set x [expr {$x + 0.48}]} {
    cut viali $x 0
    cut viali $x $H
}

# ---------------------------------------------------------------- devices
# pull-down nfet_01v8_lvt W 0.77 L 0.15: drain Y, gate A, source VGND
r ndiff 0.145 0.37 0.825 1.14
r nfetlvt 0.41 0.37 0.56 1.14
# pull-up pfet_01v8_hvt W 0.42 L 0.15: drain Y, gate A, source VPWR; its
# gate 0.74 um above the nfet's (lvt to hvt)
r pdiff 0.145 1.88 0.825 2.30
r pfethvt 0.41 1.88 0.56 2.30
# the gate column: end caps 0.13 um past the diffusions
r poly 0.41 0.24 0.56 0.37
r poly 0.41 1.14 0.56 1.88
r poly 0.41 2.30 0.56 2.43
# diffusion contacts: two in the nfet, one in the pfet, on each side
foreach y {0.515 0.935} { cut ndc 0.27 $y; cut ndc 0.70 $y }
cut pdc 0.27 2.09
cut pdc 0.70 2.09
r locali 0.185 0.0 0.355 1.10          ;# nfet source to VGND
r locali 0.185 1.925 0.355 3.33        ;# pfet source to VPWR
# Y: both drains, with a pad out to the track x 0.72 at y 1.665
r locali 0.615 0.35 0.785 2.255
r locali 0.615 1.58 0.805 1.75
# A: gate contact left of the column, in the npc band, and the pin pad
# on the track x 0.24 at y 1.665
r poly 0.22 1.30 0.56 1.63
cut pc 0.355 1.465
r locali 0.155 1.30 0.44 1.75

# ---------------------------------------------------------------- pins
# ports in the .subckt order: A VGND VNB VPB VPWR Y, labelled as the kit's
# cells label them (VNB on pwell, VPB on nwell)
set i 1
foreach {name layer x1 y1 x2 y2 class use} [list \
    A locali 0.155 1.58 0.325 1.75 input signal \
    VGND metal1 0 -0.245 $W 0.245 inout ground \
    VNB pwell 0 0 $W 0.245 inout ground \
    VPB nwell 0 3.085 $W 3.33 inout power \
    VPWR metal1 0 3.085 $W 3.575 inout power \
    Y locali 0.635 1.58 0.805 1.75 output signal \
] {
    pin $name $layer $x1 $y1 $x2 $y2 $i $class $use
    incr i
}
