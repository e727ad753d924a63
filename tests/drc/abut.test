# scripts/abut.py through ::gravik::drc::arrays: a cell placed beside taps
# and hs cells on the site grid, two rows sharing the VPWR rail.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases drc helpers.tcl]

set hs [::gravik::util::hs_gds]
set site [::gravik::cfg template site_width]
set row [::gravik::cfg template row_height]
set tap [::gravik::cfg template tap_cell]
# widths in sites of the hs cells used (the kit's cell sizes):
# tap 1, inv_1 3, buf_2 5, fill_1 1
proc placements {r what} {
    drct::py placements.py [dict get $r $what gds] [dict get $r $what top]
}
proc expect_row {cells widths y mirror} {
    global site
    set x 0.0; set out {}
    foreach c $cells w $widths {
        lappend out [format "inst %s %.3f %.3f %d 0" $c $x $y $mirror]
        set x [expr {$x + $w * $site}]
    }
    return $out
}

set r [::gravik::drc::arrays $hs sky130_fd_sc_hs__inv_1 [drct::rundir abut_inv]]

test abut-files "both arrangements are written under build/, with their top cells" -body {
    list [dict keys $r] [file exists [dict get $r taps gds]] [file exists [dict get $r array gds]] \
        [dict get $r taps top] [dict get $r array top] \
        [string match [file join $::repo build]/* [dict get $r array gds]]
} -result {{taps array} 1 1 sky130_fd_sc_hs__inv_1_taps sky130_fd_sc_hs__inv_1_array 1}

test abut-taps "taps: tap, cell, tap abutted from x=0" -body {
    placements $r taps
} -result [join [expect_row [list $tap sky130_fd_sc_hs__inv_1 $tap] {1 3 1} 0.0 0] \n]

test abut-array "array: two rows, row 2 mirrored about x at twice the row height" -body {
    placements $r array
} -result [join [concat \
    [expect_row [list $tap sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__fill_1 $tap] {1 3 3 3 5 1 1} 0.0 0] \
    [expect_row [list $tap sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__fill_1 $tap] {1 3 3 3 5 1 1} [format %.3f [expr {2 * $row}]] 1]] \n]

test abut-also "array with the library's other cells (row 'also'): tap, cell, cell, beside, tap, the other cells, cell, beside rotated by one, cell, tap" -body {
    set rw [dict merge [::gravik::drc::hs_row] [dict create also [list [list $hs sky130_fd_sc_hs__buf_2]]]]
    set r2 [::gravik::drc::arrays $hs sky130_fd_sc_hs__inv_1 [drct::rundir abut_also] $rw]
    placements $r2 array
} -result [join [concat \
    [expect_row [list $tap sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__fill_1 $tap sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 $tap] {1 3 3 3 5 1 1 5 3 5 1 3 3 1} 0.0 0] \
    [expect_row [list $tap sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__fill_1 $tap sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_1 $tap] {1 3 3 3 5 1 1 5 3 5 1 3 3 1} [format %.3f [expr {2 * $row}]] 1]] \n]
test abut-err-also "an 'also' cell missing from its GDS is an error" -body {
    set rw [dict merge [::gravik::drc::hs_row] [dict create also [list [list $hs nokit_cell]]]]
    ::gravik::drc::arrays $hs sky130_fd_sc_hs__inv_1 [drct::rundir abut_also_err] $rw
} -returnCodes error -match glob -result {*no cell nokit_cell*}

set ed [drct::rundir abut_errors]
test abut-err-offgrid "a cell whose width is not a whole number of sites is refused" -body {
    # 0.5 + 0.13 + 0.5 um wide, no boundary layer: its bounding box is used
    set g [drct::py met1_gap.py [file join $ed offgrid.gds] offgrid 0.13]
    ::gravik::drc::arrays $g offgrid [file join $ed offgrid]
} -returnCodes error -match glob -result {*not a multiple of the * site*}
test abut-err-nocell "a cell not in the GDS is an error" -body {
    ::gravik::drc::arrays $hs nokit_cell [file join $ed nocell]
} -returnCodes error -match glob -result {*no cell nokit_cell*}
test abut-err-nogds "a missing GDS is an error" -body {
    ::gravik::drc::arrays [file join $ed none.gds] x [file join $ed nogds]
} -returnCodes error -match glob -result {*no GDS file*}
test abut-err-garbage "a file that is not GDS is an error" -body {
    ::gravik::drc::arrays [drct::garbage $ed] x [file join $ed garbage]
} -returnCodes error -match glob -result {*cannot read*}

gravik_test_done
cleanupTests
