# PRE_GLOBAL_PLACE_SKIP_IO hook of the block flow (block/config.mk): the
# gravik cells of block/block.v at fixed sites clear of the met4 straps of
# the platform's pdn.tcl (and of their via stacks down to the met1 rails):
# the four gates g0..g3 and the threshold inverters t0..t2 (in the row below
# the gates, near the output of the gate each one follows). Run of this step
# with the gates left to the placer: a gate under a strap had the via
# stack's met3 pad next to its coupling-pin landing, and the detailed router
# left met3 spacing violations there. The rows at y 13.32, 19.98 and 26.64
# are R0 rows. The hook checks the sites against the straps, the placed taps
# and the cells placed before, and stops the flow if a cell would overlap
# one of them.
set gravik_places {
    g0 {5.76 19.98} g1 {20.16 19.98} g2 {33.60 19.98} g3 {20.16 26.64}
    t0 {12.48 13.32} t1 {26.40 13.32} t2 {38.40 13.32}
}
# met3 minimum spacing (sky130 m3.2, 0.3 um): distance kept from a strap edge
set gravik_strap_margin 0.3

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set straps {}
foreach net [$block getNets] {
    if {![$net isSpecial]} continue
    foreach sw [$net getSWires] {
        foreach box [$sw getWires] {
            if {[$box isVia]} continue
            if {[[$box getTechLayer] getName] ne "met4"} continue
            if {[$box getDY] > [$box getDX]} { lappend straps [list [$box xMin] [$box xMax]] }
        }
    }
}
if {![llength $straps]} { error "gravik: no met4 straps found for placing the gravik cells" }
set margin [expr {round($gravik_strap_margin * $dbu)}]
foreach {name xy} $gravik_places {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "gravik: no instance $name to place" }
    set x [expr {round([lindex $xy 0] * $dbu)}]
    set y [expr {round([lindex $xy 1] * $dbu)}]
    set w [[$inst getMaster] getWidth]
    set h [[$inst getMaster] getHeight]
    foreach s $straps {
        lassign $s sx1 sx2
        if {$x < $sx2 + $margin && $x + $w > $sx1 - $margin} {
            error "gravik: $name at [lindex $xy 0] would be within [expr {$margin / double($dbu)}] um of the strap at [expr {$sx1 / double($dbu)}]..[expr {$sx2 / double($dbu)}]"
        }
    }
    foreach other [$block getInsts] {
        if {$other eq $inst || ![$other isFixed]} continue
        set b [$other getBBox]
        if {$x < [$b xMax] && $x + $w > [$b xMin] && $y < [$b yMax] && $y + $h > [$b yMin]} {
            error "gravik: $name at $xy would overlap [$other getName]"
        }
    }
    $inst setOrient R0
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    puts "gravik: placed $name at [lindex $xy 0] [lindex $xy 1] R0"
}
