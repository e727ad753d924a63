# Sign-off of each of our cells (GDS from 'tclsh scripts/build.tcl'): Magic
# full DRC on the cell beside taps and in the two-row array (beside itself,
# hs cells and the library's other cells), KLayout DRC (feol, beol,
# offgrid) on the cell and both arrangements, and the XOR against every
# kit standard-cell library. Without the GDS every test here fails
# (drct::our_gds raises an error): nothing is skipped.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases drc helpers.tcl]

proc our_arr {cell what key} {
    # the arrangements of the test above; absent GDS: the same error again
    if {![info exists ::arr($cell)] || ![dict exists $::arr($cell) $what]} {
        drct::our_gds $cell; error "no $what arrangement of $cell was written"
    }
    return [dict get $::arr($cell) $what $key]
}

foreach cell [cells] {
    test our-arrays-$cell "$cell placed beside taps, hs cells and the library's other cells on the site grid" -body {
        set ::arr($cell) [::gravik::drc::arrays [drct::our_gds $cell] $cell [drct::rundir our_arrays_$cell] \
                              [::gravik::drc::our_row $cell]]
        dict keys $::arr($cell)
    } -result {taps array}

    foreach what {taps array} {
        test our-magic-$what-$cell "Magic full DRC of $cell, $what arrangement: no error" -body {
            set r [drct::note magic ${cell}_$what [::gravik::drc::magic_full \
                [our_arr $cell $what gds] [our_arr $cell $what top] [drct::rundir our_magic_${what}_$cell]]]
            gate_record $cell "2 DRC Magic full ($what)" [expr {[dict get $r count] == 0}] "[dict get $r count] errors [dict get $r why]"
            list [dict get $r count] [dict get $r why]
        } -result {0 {}}
    }
    test our-klayout-cell-$cell "KLayout DRC of $cell alone: no error" -body {
        set r [drct::note klayout ${cell}_cell [::gravik::drc::klayout [drct::our_gds $cell] $cell [drct::rundir our_klayout_cell_$cell]]]
        list [dict get $r count] [dict get $r rules] [dict keys [dict get $r groups]]
    } -result {0 {} {feol beol offgrid}}
    foreach what {taps array} {
        test our-klayout-$what-$cell "KLayout DRC of $cell, $what arrangement: no error" -body {
            set r [drct::note klayout ${cell}_$what [::gravik::drc::klayout \
                [our_arr $cell $what gds] [our_arr $cell $what top] [drct::rundir our_klayout_${what}_$cell]]]
            gate_record $cell "2 DRC KLayout ($what)" [expr {[dict get $r count] == 0}] "[dict get $r count] errors [dict get $r rules] (feol beol offgrid)"
            list [dict get $r count] [dict get $r rules]
        } -result {0 {}}
    }
    test our-xor-$cell "$cell is identical to no cell of hs, hd or hdll" -body {
        set r [drct::note xor $cell [::gravik::xor::unique [drct::our_gds $cell] $cell [drct::rundir our_xor_$cell]]]
        gate_record $cell "7 uniqueness (XOR)" [expr {[dict get $r verdict] eq "unique"}] "[dict get $r verdict] against [dict keys [dict get $r libraries]]"
        list [dict get $r verdict] [dict get $r identical] [dict get $r unchecked] [dict keys [dict get $r libraries]]
    } -result {unique {} {} {hs hd hdll}}
}

gravik_test_done
cleanupTests
