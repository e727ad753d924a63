# Sign-off of our cell gravik__and3or3_1 (GDS from 'tclsh scripts/build.tcl'):
# Magic full DRC on the cell beside taps and in the two-row array, KLayout
# DRC (feol, beol, offgrid) on the cell and both arrangements, and the XOR
# against every kit standard-cell library. Without the GDS every test here
# fails (drct::our_gds raises an error): nothing is skipped.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases drc helpers.tcl]

set cell $drct::cell
set arr {}
test our-arrays "our cell placed beside taps and hs cells on the site grid" -body {
    set ::arr [::gravik::drc::arrays [drct::our_gds] $cell [drct::rundir our_arrays]]
    dict keys $::arr
} -result {taps array}

proc our_arr {what key} {
    # the arrangements of the test above; absent GDS: the same error again
    if {![dict exists $::arr $what]} { drct::our_gds; error "no $what arrangement of our cell was written" }
    return [dict get $::arr $what $key]
}

foreach what {taps array} {
    test our-magic-$what "Magic full DRC of our cell, $what arrangement: no error" -body {
        set r [drct::note magic our_$what [::gravik::drc::magic_full \
            [our_arr $what gds] [our_arr $what top] [drct::rundir our_magic_$what]]]
        gate_record "2 DRC Magic full ($what)" [expr {[dict get $r count] == 0}] "[dict get $r count] errors [dict get $r why]"
        list [dict get $r count] [dict get $r why]
    } -result {0 {}}
}
test our-klayout-cell "KLayout DRC of our cell alone: no error" -body {
    set r [drct::note klayout our_cell [::gravik::drc::klayout [drct::our_gds] $cell [drct::rundir our_klayout_cell]]]
    list [dict get $r count] [dict get $r rules] [dict keys [dict get $r groups]]
} -result {0 {} {feol beol offgrid}}
foreach what {taps array} {
    test our-klayout-$what "KLayout DRC of our cell, $what arrangement: no error" -body {
        set r [drct::note klayout our_$what [::gravik::drc::klayout \
            [our_arr $what gds] [our_arr $what top] [drct::rundir our_klayout_$what]]]
        gate_record "2 DRC KLayout ($what)" [expr {[dict get $r count] == 0}] "[dict get $r count] errors [dict get $r rules] (feol beol offgrid)"
        list [dict get $r count] [dict get $r rules]
    } -result {0 {}}
}
test our-xor "our cell is identical to no cell of hs, hd or hdll" -body {
    set r [drct::note xor our_cell [::gravik::xor::unique [drct::our_gds] $cell [drct::rundir our_xor]]]
    gate_record "7 uniqueness (XOR)" [expr {[dict get $r verdict] eq "unique"}] "[dict get $r verdict] against [dict keys [dict get $r libraries]]"
    list [dict get $r verdict] [dict get $r identical] [dict get $r unchecked] [dict keys [dict get $r libraries]]
} -result {unique {} {} {hs hd hdll}}

gravik_test_done
cleanupTests
