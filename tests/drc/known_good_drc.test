# Known-good controls, DRC: the kit's hd cells (tests/cases/known_good/
# controls.tcl), each copied from the kit's GDS, beside the library's taps
# and in the two-row array with its inverter, buffer and fill, through
# both DRC tools of the sign-off (::gravik::signoff::drc): every one must
# be clean. A missing or garbled input must make the gate fail.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases known_good controls.tcl]

test kg-drc-row "the controls' row is the kit's hd site, 0.46 x 2.72 um (read from its technology LEF)" -body {
    ::kg::site_size
} -result {0.46 2.72}

set row [::kg::row]
foreach {cell what} $::kg::cells {
    set d [::kg::rundir drc $cell]
    set b [dict create gds [::kg::cell_gds $cell $d]]
    foreach {tool name} {magic "DRC Magic full" klayout "DRC KLayout sky130A_mr"} {
        test kg-drc-$tool-$cell "$name: the kit's $cell ($what) beside taps and in the array is clean" -body {
            set r [::gravik::signoff::drc $tool $b $cell [file join $d $tool] $row]
            ::kg::record $cell "$name (taps, array)" [dict get $r pass] [dict get $r detail]
            list [dict get $r pass] [dict get $r detail]
        } -match glob -result {1 {taps: 0 errors; array: 0 errors}}
    }
}

# inputs removed or garbled: each gate must fail (an error, never a count)
set cell sky130_fd_sc_hd__inv_1
set ed [::kg::rundir drc errors]
set good [::kg::cell_gds $cell $ed]
set cut [::kg::truncated $good [file join $ed cut.gds]]
foreach tool {magic klayout} {
    test kg-drc-err-nogds-$tool "$tool gate: the kit cell's GDS removed is an error" -body {
        ::gravik::signoff::drc $tool [dict create gds [file join $ed nokit.gds]] $cell [file join $ed $tool-nogds] $row
    } -returnCodes error -match glob -result {*no GDS file*}
    test kg-drc-err-cut-$tool "$tool gate: the kit cell's GDS cut short is an error" -body {
        ::gravik::signoff::drc $tool [dict create gds $cut] $cell [file join $ed $tool-cut] $row
    } -returnCodes error -match glob -result {gravik: *}
    test kg-drc-err-notap-$tool "$tool gate: a row whose tap cell the library lacks is an error" -body {
        ::gravik::signoff::drc $tool [dict create gds $good] $cell [file join $ed $tool-notap] \
            [dict replace $row tap nokit__tapvpwrvgnd_1]
    } -returnCodes error -match glob -result {*no cell nokit__tapvpwrvgnd_1*}
    test kg-drc-err-norow-$tool "$tool gate: a row without its tap is an error" -body {
        ::gravik::signoff::drc $tool [dict create gds $good] $cell [file join $ed $tool-norow] [dict remove $row tap]
    } -returnCodes error -match glob -result {*the row has no 'tap'*}
}
test kg-drc-err-copy "a cell the kit's GDS does not have is an error" -body {
    ::kg::cell_gds nokit__inv_1 $ed
} -returnCodes error -match glob -result {*no cell nokit__inv_1*}

gravik_test_done
cleanupTests
