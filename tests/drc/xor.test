# Uniqueness by XOR (gravik/xor.tcl, scripts/xor.py): a kit cell copied to
# build/ is found identical to itself in each orientation; a copy with one
# li1 shape moved by 0.005 um is not; same size alone is not identical; a
# kit library missing from the machine is reported, never counted as a pass.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases drc helpers.tcl]

set hs [::gravik::util::hs_gds]
set d [drct::rundir xor]
proc ids {r} {
    set out {}
    foreach i [dict get $r identical] { lappend out [list [dict get $i lib] [dict get $i cell] [dict get $i orientation]] }
    return $out
}

foreach o {R0 MX MY R180} {
    test xor-copy-$o "hs inv_1 copied in orientation $o is identical to hs inv_1 $o" -body {
        set g [drct::py kit_copy.py $hs sky130_fd_sc_hs__inv_1 [file join $d inv_$o.gds] inv_copy $o]
        set r [drct::note xor inv_1_copy_$o [::gravik::xor::unique $g inv_copy [file join $d run_$o]]]
        list [dict get $r verdict] [ids $r] [dict get $r unchecked]
    } -result [list identical [list [list hs sky130_fd_sc_hs__inv_1 $o]] {}]
}

test xor-moved-li1 "an li1 shape moved by 0.005 um: not identical" -body {
    set g [drct::py kit_copy.py $hs sky130_fd_sc_hs__inv_1 [file join $d inv_moved.gds] inv_moved R0 0.005]
    set r [drct::note xor inv_1_li1_moved [::gravik::xor::unique $g inv_moved [file join $d run_moved]]]
    # the same size as inv_1: XORed with it, and different
    list [dict get $r verdict] [ids $r] [expr {[dict get $r libraries hs same_size] > 0}]
} -result {unique {} 1}

test xor-same-size "the tap cell: other hs cells of its size are not identical" -body {
    set g [drct::py kit_copy.py $hs sky130_fd_sc_hs__tapvpwrvgnd_1 [file join $d tap.gds] tap_copy R0]
    set r [drct::note xor tap_copy [::gravik::xor::unique $g tap_copy [file join $d run_tap]]]
    list [lsort -unique [lmap i [ids $r] {lindex $i 1}]] [expr {[dict get $r libraries hs same_size] > 1}]
} -result {sky130_fd_sc_hs__tapvpwrvgnd_1 1}

test xor-counts "each kit library found on the machine is read and counted" -body {
    set g [file join $d inv_R0.gds]
    set r [::gravik::xor::unique $g inv_copy [file join $d run_counts]]
    set out {}
    dict for {lib c} [dict get $r libraries] {
        lappend out $lib [expr {[dict get $c cells] > 0}] \
            [expr {[dict get $c xor_runs] == 4 * [dict get $c same_size]}]
    }
    list $out [dict get $r ours shapes]
} -result {{hs 1 1 hd 1 1 hdll 1 1} {2 0 1 4 2}}

test xor-missing-lib "a library whose GDS is absent is named as unchecked, not passed" -body {
    set g [file join $d inv_moved.gds]
    set libs [dict create hs [list $hs] hdll [list [file join $d nokit sky130_fd_sc_hdll.gds]]]
    set r [::gravik::xor::unique $g inv_moved [file join $d run_nolib] $libs]
    list [dict get $r verdict] [lmap u [dict get $r unchecked] {dict get $u lib}] [dict keys [dict get $r libraries]]
} -result {unchecked hdll hs}

test xor-no-lib "no library at all: unchecked" -body {
    set g [file join $d inv_moved.gds]
    set r [::gravik::xor::unique $g inv_moved [file join $d run_nolibs] [dict create nokit [list [file join $d nokit.gds]]]]
    list [dict get $r verdict] [llength [dict get $r unchecked]]
} -result {unchecked 1}

set ed [drct::rundir xor_errors]
test xor-err-nogds "a missing GDS is an error" -body {
    ::gravik::xor::unique [file join $ed none.gds] x [file join $ed r1]
} -returnCodes error -match glob -result {*no GDS file*}
test xor-err-garbage "a file that is not GDS is an error" -body {
    ::gravik::xor::unique [drct::garbage $ed] x [file join $ed r2]
} -returnCodes error -match glob -result {*cannot read*}
test xor-err-nocell "a cell not in the GDS is an error" -body {
    ::gravik::xor::unique [file join $d inv_R0.gds] nokit_cell [file join $ed r3]
} -returnCodes error -match glob -result {*no cell nokit_cell*}
test xor-err-nolayers "a cell with no shape on the five layers is an error" -body {
    set g [drct::py met1_gap.py [file join $ed pinonly.gds] pinonly 0.2 16]
    ::gravik::xor::unique $g pinonly [file join $ed r4]
} -returnCodes error -match glob -result {*has no shape on*}
test xor-err-boundary "a cell whose boundary is not one row high is an error" -body {
    set g [drct::py met1_gap.py [file join $ed norow.gds] norow 0.2]
    ::gravik::xor::unique $g norow [file join $ed r6]
} -returnCodes error -match glob -result {*high, the row is*}
test xor-err-badlib "an unreadable library GDS is an error" -body {
    ::gravik::xor::unique [file join $d inv_R0.gds] inv_copy [file join $ed r5] \
        [dict create hs [list [drct::garbage $ed]]]
} -returnCodes error -match glob -result {*cannot read*}

gravik_test_done
cleanupTests
