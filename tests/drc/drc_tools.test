# Magic full DRC and the KLayout sky130A_mr.drc deck (gravik/drc.tcl) on
# inputs the tests make: hs cells beside taps (clean), a met1 gap on each
# side of the m1.2 limit, and inputs that must make each tool call fail.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases drc helpers.tcl]

set hs [::gravik::util::hs_gds]
set arr [::gravik::drc::arrays $hs sky130_fd_sc_hs__inv_1 [drct::rundir hs_arrays]]
set lim [drct::m1_space]
# gap files: just under the limit (on the 5 nm grid and 10 nm under), at it
set gaps [dict create]
set gd [drct::rundir gaps]
foreach g [list [expr {$lim - 0.01}] [expr {$lim - 0.005}] $lim] {
    set g [format %.3f $g]
    dict set gaps $g [drct::py met1_gap.py [file join $gd gap$g.gds] gap $g]
}

# (i) hs cells abutted with taps: no error in either tool
foreach what {taps array} {
    test drc-hs-$what-magic "Magic full DRC: hs inv_1 $what arrangement is clean" -body {
        set r [drct::note magic hs_inv_1_$what [::gravik::drc::magic_full \
            [dict get $arr $what gds] [dict get $arr $what top] [drct::rundir magic_hs_$what]]]
        list [dict get $r count] [dict get $r why] [dict get $r tiles]
    } -result {0 {} 0}
    test drc-hs-$what-klayout "KLayout DRC: hs inv_1 $what arrangement is clean, feol beol offgrid all run" -body {
        set r [drct::note klayout hs_inv_1_$what [::gravik::drc::klayout \
            [dict get $arr $what gds] [dict get $arr $what top] [drct::rundir klayout_hs_$what]]]
        list [dict get $r count] [dict get $r rules] [dict keys [dict get $r groups]] [expr {[dict get $r categories] > 0}]
    } -result {0 {} {feol beol offgrid} 1}
}

# (ii) a planted met1 spacing fault below the rule is caught; at it, clean
dict for {g gds} $gaps {
    set bad [expr {$g < $lim}]
    test drc-gap-$g-magic "Magic full DRC: met1 gap $g um (limit $lim)" -body {
        set r [drct::note magic met1_gap_$g [::gravik::drc::magic_full $gds gap [drct::rundir magic_gap$g]]]
        set n 0
        dict for {why k} [dict get $r why] { if {[string match *met1.2* $why]} { incr n $k } }
        list [expr {$n > 0}] [expr {[dict get $r count] == $n}]
    } -result [list $bad 1]
    test drc-gap-$g-klayout "KLayout DRC: met1 gap $g um (limit $lim)" -body {
        set r [drct::note klayout met1_gap_$g [::gravik::drc::klayout $gds gap [drct::rundir klayout_gap$g]]]
        set n [expr {[dict exists $r rules m1.2] ? [dict get $r rules m1.2] : 0}]
        list [expr {$n > 0}] [expr {[dict get $r count] == $n}] [dict get $r groups beol]
    } -result [list $bad 1 [expr {$bad ? 1 : 0}]]
}

# the same fault between two instances of a cell: only the top cell sees it
test drc-gap-hier "both tools catch a met1 gap between two instances" -body {
    set d [drct::rundir gap_hier]
    set gds [drct::py met1_gap.py [file join $d hier.gds] hier [expr {$lim - 0.01}] 20 hier]
    set m [drct::note magic met1_gap_hier [::gravik::drc::magic_full $gds hier [file join $d magic]]]
    set k [drct::note klayout met1_gap_hier [::gravik::drc::klayout $gds hier [file join $d klayout]]]
    list [expr {[dict get $m count] > 0}] [dict exists $k rules m1.2]
} -result {1 1}

# a block GDS with pins on datatype 16 only: KLayout sees the metal only
# after pins_to_drawing copies it to datatype 20
test drc-pins-16-to-20 "pin shapes (68/16) are checked once copied to 68/20" -body {
    set d [drct::rundir pins]
    set gds [drct::py met1_gap.py [file join $d pins16.gds] pins [expr {$lim - 0.01}] 16]
    set before [drct::note klayout pins_16_only [::gravik::drc::klayout $gds pins [file join $d k16]]]
    set g20 [::gravik::drc::pins_to_drawing $gds [file join $d pins20.gds]]
    set after [drct::note klayout pins_16_to_20 [::gravik::drc::klayout $g20 pins [file join $d k20]]]
    list [dict get $before count] [dict exists $after rules m1.2]
} -result {0 1}

# (iii) inputs that must make each tool call fail
set ed [drct::rundir errors]
set garbage [drct::garbage $ed]
set good [dict get $gaps [format %.3f $lim]]
set truncated [drct::truncated $ed $good]
set truncated_taps [drct::truncated $ed [dict get $arr taps gds]]
set empty [drct::py met1_gap.py [file join $ed empty.gds] empty empty]
foreach tool {magic_full klayout} {
    test drc-err-nogds-$tool "$tool: a missing GDS is an error" -body {
        ::gravik::drc::$tool [file join $ed no_such.gds] gap [file join $ed $tool-nogds]
    } -returnCodes error -match glob -result {*no GDS file*}
    test drc-err-notop-$tool "$tool: a top cell not in the GDS is an error" -body {
        ::gravik::drc::$tool $good nokit_cell [file join $ed $tool-notop]
    } -returnCodes error -match glob -result {*no cell nokit_cell*}
    test drc-err-empty-$tool "$tool: an empty top cell is an error" -body {
        ::gravik::drc::$tool $empty empty [file join $ed $tool-empty]
    } -returnCodes error -match glob -result {*cell empty in * is empty*}
    test drc-err-garbage-$tool "$tool: a file that is not GDS is an error" -body {
        ::gravik::drc::$tool $garbage gap [file join $ed $tool-garbage]
    } -returnCodes error -match glob -result {gravik: *}
    test drc-err-truncated-$tool "$tool: a GDS cut short is an error" -body {
        ::gravik::drc::$tool $truncated gap [file join $ed $tool-truncated]
    } -returnCodes error -match glob -result {gravik: *}
    test drc-err-truncated-taps-$tool "$tool: the hs taps arrangement cut short is an error" -body {
        ::gravik::drc::$tool $truncated_taps [dict get $arr taps top] [file join $ed $tool-truncated-taps]
    } -returnCodes error -match glob -result {gravik: *}
}
test drc-err-klayout-nogroups "KLayout with every rule group off is an error" -body {
    ::gravik::drc::klayout $good gap [file join $ed klayout-off] {}
} -returnCodes error -match glob -result {*lists no rule categories*}
test drc-err-klayout-badgroup "KLayout with a group the deck lacks is an error" -body {
    ::gravik::drc::klayout $good gap [file join $ed klayout-nokit] {feol nokit}
} -returnCodes error -match glob -result {*no rule group 'nokit'*}
test drc-err-report-garbled "a garbled KLayout report is an error" -body {
    set f [::gravik::util::writefile [file join $ed garbled.lyrdb] "<report-database><categories><category>"]
    ::gravik::drc::python klayout_drc_count.py count $f
} -returnCodes error -match glob -result {*cannot read report*}
test drc-err-report-missing "a missing KLayout report is an error" -body {
    ::gravik::drc::python klayout_drc_count.py count [file join $ed none.lyrdb]
} -returnCodes error -match glob -result {*no report*}
test drc-deck-groups "the deck's rule groups are read, each with rules" -body {
    set g [::gravik::drc::deck_groups [::gravik::drc::deck]]
    list [expr {"m1.2" in [dict get $g beol]}] [expr {[llength [dict get $g feol]] > 0}] \
         [expr {[llength [dict get $g offgrid]] > 0}] [llength [dict get $g always]]
} -result {1 1 1 0}
test drc-err-deck-unbalanced "a deck whose blocks do not close is an error" -body {
    set t [::gravik::util::readfile [::gravik::drc::deck]]
    set f [::gravik::util::writefile [file join $ed unbalanced.drc] "if FEOL\n$t"]
    ::gravik::drc::deck_groups $f
} -returnCodes error -match glob -result {*not closed*}

gravik_test_done
cleanupTests
