# Reference cell of the AND3-OR3 lab: gravik__and3or3_1, a polymorphic
# AND3-OR3 crosstalk gate (Ct=0: AND3, Ct=1: OR3), drawn shape by shape.
#
# Circuit ("Crosstalk based Fine-Grained Reconfiguration Techniques for Polymorphic Circuits", section III; "CROSSTALK
# COMPUTING: CIRCUIT TECHNIQUES, IMPLEMENTATION, AND POTENTIAL APPLICATIONS", section 8.1): aggressor lines A, B, C (weight 1) and Ct
# (weight 2) couple into the floating victim net Vi; an nfet gated by Dis
# holds Vi at VGND between evaluations; a low-trip threshold inverter
# (nfet_01v8_lvt / pfet_01v8_hvt) reads Vi into FI; an output inverter
# drives F.  F = !Dis & (Ct ? A|B|C : A&B&C).
#
# The script runs inside Magic (sky130A tech) on an empty, loaded cell and
# uses only box, paint, label, port and property, so that it also runs in
# the lab checker's sandbox.  All coordinates are in um.
#
# Floorplan (x): a coupling field of 31 stacked met1+met2 fingers on the
# left (16 victim fingers V and 15 aggressor fingers, three for each of
# A, B, C and six for Ct, interleaved V A V A V A V B ... Ct V), then the discharge nfet, the threshold inverter and
# the output inverter.  Victim fingers hang from a bus at the bottom,
# aggressor fingers from one bus per pin at the top.  The field's li1 is
# free but for the aggressor pin pads; Dis and F pins sit in the device
# column, with no other net's metal above them.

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

# ---------------------------------------------------------------- field
# coupling field: finger i at x = xf + 0.28 i (V: victim; A B C Ct: aggressors)
set xf 0.21
proc fx {i} { global xf; return [expr {$xf + 0.28 * $i}] }
set pattern {Ct V Ct V Ct V Ct V A V A V A V B V B V B V C V C V C V}
set n [llength $pattern]
set xe [expr {[fx [expr {$n - 1}]] + 0.14}]
# bottom ends {met1 met2} of trimmed aggressor fingers, by finger index
set trim_ends {10 1.51 1.51 16 1.915 1.915 22 1.51 1.51 4 1.81 1.81}
# the device column starts at the first site edge 0.3 um past the field's
# victim via; the cell is 2.88 um (6 sites) wider
set x0 [expr {0.48 * ceil(($xe + 0.46 + 0.3) / 0.48 - 1e-9)}]
set W [expr {$x0 + 2.88}]

# ---------------------------------------------------------------- template
set H 3.33
# (Magic reads these properties in the units set by 'units', here um)
property FIXED_BBOX [format "0 0 %.3f %.3f" $W $H]
# implant and well edges as the kit's high-speed cells draw them
# (over the cell's width only: the hs cells keep their implants inside it)
property MASKHINTS_NSDM [format "%.3f %.3f %.3f %.3f" 0 -0.19 $W 1.66]
property MASKHINTS_PSDM [format "%.3f %.3f %.3f %.3f" 0 1.66 $W 3.52]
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
proc dx {v} { global x0; return [expr {$x0 + $v}] }

# discharge nfet: nfet_01v8 W=0.42 L=0.15 (drain Vi, gate Dis, source VGND)
r ndiff [dx 0.165] 0.40 [dx 0.845] 0.82
r nfet [dx 0.43] 0.40 [dx 0.58] 0.82
r poly [dx 0.43] 0.27 [dx 0.58] 0.40
r poly [dx 0.43] 0.82 [dx 0.58] 1.96
cut ndc [dx 0.29] 0.61
cut ndc [dx 0.72] 0.61
r locali [dx 0.205] 0.0 [dx 0.375] 0.775       ;# source to VGND
# Dis gate contact and pin pad on the li1 track x0+0.24, y 2.035
r poly [dx 0.37] 1.87 [dx 0.64] 2.20
cut pc [dx 0.505] 2.035
r locali [dx 0.155] 1.87 [dx 0.59] 2.20

# threshold inverter: nfet_01v8_lvt W=0.84, pfet_01v8_hvt W=0.42, L=0.15
r ndiff [dx 1.115] 0.40 [dx 1.795] 1.24
r nfetlvt [dx 1.38] 0.40 [dx 1.53] 1.24
r pdiff [dx 1.115] 2.00 [dx 1.795] 2.42
r pfethvt [dx 1.38] 2.00 [dx 1.53] 2.42
r poly [dx 1.38] 0.27 [dx 1.53] 0.40
r poly [dx 1.38] 1.24 [dx 1.53] 2.00
r poly [dx 1.38] 2.42 [dx 1.53] 2.55
foreach y {0.545 1.095} { cut ndc [dx 1.24] $y; cut ndc [dx 1.67] $y }
cut pdc [dx 1.24] 2.21
cut pdc [dx 1.67] 2.21
r locali [dx 1.155] 0.0 [dx 1.325] 1.26         ;# nfet source to VGND
r locali [dx 1.155] 2.04 [dx 1.325] 3.33        ;# pfet source to VPWR
r locali [dx 1.585] 0.38 [dx 1.755] 2.38        ;# FI
# Vi gate contact
r poly [dx 1.10] 1.35 [dx 1.53] 1.68
cut pc [dx 1.235] 1.515
# Vi in li1: discharge drain -> gate contact
r locali [dx 0.635] 0.44 [dx 0.805] 1.60
r locali [dx 0.635] 1.43 [dx 1.40] 1.60

# output inverter: nfet_01v8 W=0.74, pfet_01v8 W=1.12, L=0.15; its diffusion
# ends 0.135 um inside the cell's right edge, as the hs cells' does, so that
# a neighbour's diffusion is 0.27 um away (the diffusion spacing) and the n+
# and p+ implants Magic grows around it stay inside the cell; its left edge
# is 0.27 um from the threshold inverter's. The F li1 is widened to the
# left to cover the contacts and stays on its track
r ndiff [dx 2.065] 0.40 [dx 2.745] 1.14
r nfet [dx 2.33] 0.40 [dx 2.48] 1.14
r pdiff [dx 2.065] 1.84 [dx 2.745] 2.96
r pfet [dx 2.33] 1.84 [dx 2.48] 2.96
r poly [dx 2.33] 0.27 [dx 2.48] 0.40
r poly [dx 2.33] 1.14 [dx 2.48] 1.84
r poly [dx 2.33] 2.96 [dx 2.48] 3.09
foreach y {0.545 0.975} { cut ndc [dx 2.19] $y; cut ndc [dx 2.62] $y }
foreach y {2.05 2.39 2.73} { cut pdc [dx 2.19] $y; cut pdc [dx 2.62] $y }
r locali [dx 2.105] 0.0 [dx 2.275] 1.14         ;# nfet source to VGND
r locali [dx 2.105] 1.885 [dx 2.275] 3.33       ;# pfet source to VPWR
r locali [dx 2.535] 0.38 [dx 2.725] 2.90        ;# F
# FI gate contact
r poly [dx 2.06] 1.32 [dx 2.48] 1.65
cut pc [dx 2.195] 1.485
r locali [dx 1.585] 1.40 [dx 2.36] 1.57

# ---------------------------------------------------------------- coupling
# Fingers: finger i at x = xf + 0.28 i, 0.14 um wide, on met1 and met2.
# Finger 0 is the Ct link: it joins Ct's top bus to a Ct shield that runs
# under the victim bus at the bottom, so that the victim bus faces Ct, not
# the VGND rail (the shield's coupling counts in Ct's weight).
# met1: shield 0.385-0.525, victim bus 0.665-0.805, aggressor buses
# 2.805-2.945; met2: the same, but aggressor buses at 3.12-3.26 over the
# VPWR rail (met2 is free there).
set m1_vbus {0.665 0.805}
set m1_abus {2.805 2.945}
set m2_vbus {0.665 0.805}
set m2_abus {3.12 3.26}
set shield {0.385 0.525}
# trimmed bottom ends of aggressor fingers {met1 met2}, by finger index:
# these set the weights A:B:C:Ct = 1:1:1:2 (see the handout)
set trim [dict create 0 {0.385 0.385}]
foreach {i b1 b2} $trim_ends { dict set trim $i [list $b1 $b2] }
# aggressor pin pads: on the li1 track nearest the middle of the pin's
# fingers, at y 2.775 (li1, mcon, met1, via1 and met2 stacked)
set pad [dict create]
foreach net {A B C Ct} {
    set first [lsearch $pattern $net]
    if {$net eq "Ct"} { set first 2 }
    set last [lsearch -all $pattern $net]
    set mid [expr {([fx $first] + [fx [lindex $last end]] + 0.14) / 2.0}]
    dict set pad $net [expr {0.24 + 0.48 * round(($mid - 0.24) / 0.48)}]
}
# victim fingers stop 0.14 under the aggressor buses; beside a pad they stop
# at 2.49, out of the pin access keep-out of the pad's track point (2.775 - 0.285)
proc near_pad {x1 x2} {
    global pad
    foreach {p xc} $pad {
        if {$x2 > $xc - 0.16 - 0.14 && $x1 < $xc + 0.16 + 0.14} { return 1 }
    }
    return 0
}
for {set i 0} {$i < $n} {incr i} {
    set x1 [fx $i]; set x2 [expr {$x1 + 0.14}]
    set net [lindex $pattern $i]
    if {$net eq "V"} {
        set top1 [expr {[lindex $m1_abus 0] - 0.14}]
        set top2 [expr {[lindex $m2_abus 0] - 0.14}]
        if {[near_pad $x1 $x2]} { set top1 2.49; set top2 $top1 }
        r metal1 $x1 [lindex $m1_vbus 0] $x2 $top1
        r metal2 $x1 [lindex $m2_vbus 0] $x2 $top2
    } else {
        set bot1 [expr {[lindex $m1_vbus 1] + 0.14}]
        set bot2 [expr {[lindex $m2_vbus 1] + 0.14}]
        if {[dict exists $trim $i]} { lassign [dict get $trim $i] bot1 bot2 }
        r metal1 $x1 $bot1 $x2 [lindex $m1_abus 1]
        r metal2 $x1 $bot2 $x2 [lindex $m2_abus 1]
    }
}
# Ct shield on met1 and met2, from the link to the field's end
r metal1 [fx 0] [lindex $shield 0] $xe [lindex $shield 1]
r metal2 [fx 0] [lindex $shield 0] $xe [lindex $shield 1]
# victim buses, joined by a via1 just right of the field, and tied to Vi
r metal1 [fx 1] [lindex $m1_vbus 0] [dx 0.865] [lindex $m1_vbus 1]
r metal2 [fx 1] [lindex $m2_vbus 0] [expr {$xe + 0.46}] [lindex $m2_vbus 1]
r metal1 [expr {$xe + 0.14}] [lindex $m1_vbus 0] [expr {$xe + 0.46}] 0.925
r metal2 [expr {$xe + 0.14}] [lindex $m2_vbus 0] [expr {$xe + 0.46}] 0.925
r m2contact [expr {$xe + 0.17}] 0.665 [expr {$xe + 0.43}] 0.925
r metal1 [dx 0.575] 0.385 [dx 0.865] [lindex $m1_vbus 1]
cut viali [dx 0.72] 0.525
# aggressor buses and pads: one pad per pin with li1, mcon, met1, via1 and
# met2 stacked at (xc, 2.80); the pad reaches the nearest finger of its net
foreach net {A B C Ct} {
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $pattern $i] eq $net} { lappend xs [fx $i] }
    }
    set xc [dict get $pad $net]
    set pa [expr {$xc - 0.16}]; set pb [expr {$xc + 0.16}]
    foreach x $xs {
        if {$x + 0.14 < $pa && $pa - ($x + 0.14) < 0.14} { set pa $x }
        if {$x > $pb && $x - $pb < 0.14} { set pb [expr {$x + 0.14}] }
    }
    set xa [expr {min([lindex $xs 0], $pa)}]
    set xb [expr {max([lindex $xs end] + 0.14, $pb)}]
    r metal1 $xa [lindex $m1_abus 0] $xb [lindex $m1_abus 1]
    r metal2 $xa [lindex $m2_abus 0] $xb [lindex $m2_abus 1]
    r metal1 $pa 2.655 $pb 2.945
    r metal2 $pa 2.655 $pb 3.26
    r m2contact [expr {$xc - 0.13}] 2.67 [expr {$xc + 0.13}] 2.93
    cut viali $xc 2.80
    r locali [expr {$xc - 0.085}] 2.61 [expr {$xc + 0.085}] 2.94
}

# ---------------------------------------------------------------- labels
# internal nets, named for the extracted netlists
box values [dx 0.635]um 1.0um [dx 0.805]um 1.17um
label Vi c locali
box values [dx 1.585]um 0.8um [dx 1.755]um 0.97um
label FI c locali
set i 1
foreach {name layer x1 y1 x2 y2 class use} [list \
    A locali [expr {[dict get $pad A] - 0.085}] 2.69 [expr {[dict get $pad A] + 0.085}] 2.86 input signal \
    B locali [expr {[dict get $pad B] - 0.085}] 2.69 [expr {[dict get $pad B] + 0.085}] 2.86 input signal \
    C locali [expr {[dict get $pad C] - 0.085}] 2.69 [expr {[dict get $pad C] + 0.085}] 2.86 input signal \
    Ct locali [expr {[dict get $pad Ct] - 0.085}] 2.69 [expr {[dict get $pad Ct] + 0.085}] 2.86 input signal \
    Dis locali [dx 0.155] 1.95 [dx 0.325] 2.12 input signal \
    VGND metal1 0 -0.245 $W 0.245 inout ground \
    VNB pwell 0 0 $W 0.245 inout ground \
    VPB nwell 0 3.085 $W 3.33 inout power \
    VPWR metal1 0 3.085 $W 3.575 inout power \
    F locali [dx 2.555] 1.58 [dx 2.725] 1.75 output signal \
] {
    pin $name $layer $x1 $y1 $x2 $y2 $i $class $use
    incr i
}
