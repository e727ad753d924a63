# Coupling and margin gates: for each crosstalk cell its weights per pin,
# the margin table over processes x temperatures x RC styles and the
# transient check; for a threshold cell its trip against the crosstalk
# reference's victim levels; and the verdicts' edge cases on planted tables.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests margin $n }
set W {A 1 B 1 C 1 Ct 2}

foreach cell [cells] {
    test extract-1.1-$cell "$cell: the reference's extraction: the LVS netlist and one per RC style, ports in the description's order" -body {
        set r [::gravik::signoff::extraction [ref_build $cell] $cell [::gravik::cells::ports $cell]]
        gate_record $cell "3 extraction (Magic)" [dict get $r pass] [dict get $r detail]
        list [dict get $r pass] [dict get $r detail]
    } -match glob -result {1 {LVS netlist * devices, nom * capacitors, hrhc * capacitors, lrlc * capacitors}}

    if {[::gravik::cells::get $cell kind] eq "crosstalk"} {
        test weights-1.1-$cell "$cell: the reference's weights are its description's within the tolerance at every RC style" -body {
            set r [::gravik::signoff::weights $cell [dict get [ref_build $cell] netlists]]
            puts [dict get $r detail]
            gate_record $cell "4 coupling weights" [dict get $r pass] [string map {"\n" " | "} [string trim [dict get $r detail]]]
            dict get $r pass
        } -result 1
    }

    switch -- [::gravik::cells::get $cell margin kind] {
        victim {
            test margin-1.1-$cell "$cell: the reference's least margin at fanout 1 meets the limit at every corner and RC style" -body {
                set m [::gravik::signoff::margin [ref_build $cell] $cell [rundir ref_$cell]]
                set ::MARGIN($cell) $m
                puts [::gravik::margin::format_table [dict get $m rows]]
                puts [dict get $m detail]
                ::gravik::signoff::record margin "$cell: victim margin\n[::gravik::margin::format_table [dict get $m rows]]"
                gate_record $cell "4 margin (formula)" [dict get $m pass] [dict get $m detail]
                list [dict get $m pass] [llength [dict get $m rows]]
            } -result {1 36}

            test margin-field-1.1-$cell "$cell: the margin at the field-solved coupling of its finger kind ([::gravik::cells::get $cell fingers]): reported, not judged" -body {
                # the table of margin-1.1, or the same computed anew when it did not run
                if {[info exists ::MARGIN($cell)]} {
                    set m $::MARGIN($cell)
                } else {
                    set m [::gravik::signoff::margin [ref_build $cell] $cell [rundir ref_$cell]]
                }
                set fx [::gravik::cells::get $cell fingers]
                set factor [::gravik::coupling::field_factor $fx]
                set frows [::gravik::signoff::margin_field $cell [dict get $m rows]]
                set least [dict get [::gravik::margin::least_row $frows [::gravik::cfg margin judged_fanout]] margin]
                set text "$cell: rows at the field-solved coupling (rc field: the nominal rows with every aggressor's Cc x [format %.4f $factor],\nthe field solve over Magic's nominal coupling of fixture $fx, and Cint raised by the coupling added; reported, not judged)\n"
                append text [::gravik::margin::format_table $frows]
                append text [format "least margin at fanout %d at the field-solved coupling: %.1f mV" [::gravik::cfg margin judged_fanout] [expr {$least * 1000}]]
                puts $text
                ::gravik::signoff::record margin $text
                # the verdict reads the judged rows only: the field rows leave it as it was
                set v0 [lindex [::gravik::margin::verdict [dict get $m rows]] 1]
                set v1 [lindex [::gravik::margin::verdict [concat [dict get $m rows] $frows]] 1]
                list [llength $frows] [lsort -unique [lmap r $frows {dict get $r rc}]] [expr {$factor > 0}] [expr {$v0 eq $v1}]
            } -result {12 field 1 1}

            test margin-1.2-$cell "$cell: the transient check: formula vs peak victim levels, settled levels vs trip" -body {
                set fr [::gravik::signoff::function [ref_build $cell] $cell [rundir ref_$cell]]
                set t [::gravik::signoff::transient [ref_build $cell] $cell $fr [rundir ref_$cell]]
                puts [dict get $fr victims]
                puts [dict get $t detail]
                ::gravik::signoff::record margin "$cell: transient check:\n[dict get $fr victims]\n[dict get $t detail]"
                gate_record $cell "4 margin (transient)" [dict get $t pass] "formula vs peak and settled levels at both Liberty corners"
                dict get $t pass
            } -result 1
        }
        trip {
            test margin-trip-1.1-$cell "$cell: its trip against the victim levels of [::gravik::cells::get $cell margin against] meets the limit at fanout 1, every corner and RC style" -body {
                set m [::gravik::signoff::margin [ref_build $cell] $cell [rundir ref_$cell]]
                puts [::gravik::margin::format_trip_table [dict get $m rows]]
                puts [dict get $m detail]
                ::gravik::signoff::record margin "$cell: trip margin\n[::gravik::margin::format_trip_table [dict get $m rows]]"
                gate_record $cell "4 margin (trip)" [dict get $m pass] [dict get $m detail]
                list [dict get $m pass] [llength [dict get $m rows]]
            } -result {1 36}
        }
    }
}

if {![project_tests]} { gravik_test_done; cleanupTests; return }
set cell gravik__and3or3_1

# just past the tolerance on each side, one pin at a time
set tol [::gravik::cfg weights tolerance_pct]
foreach {tag pin f expect} [list A_high A [expr {1 + $tol/100.0*1.02}] 0 A_low A [expr {1 - $tol/100.0*1.02}] 0 \
                                  Ct_high Ct [expr {1 + $tol/100.0*1.02}] 0 A_in A [expr {1 + $tol/100.0*0.9}] 1] {
    test weights-2.$tag "one pin's coupling x $f: pass $expect" -body {
        # the unit moves with the pin: solve for the factor that puts the
        # pin just past the tolerance of the new mean
        set cc [dict create A 2e-15 B 2e-15 C 2e-15 Ct 4e-15]
        set n 4.0
        set w [dict get $::W $pin]
        # dev = x/((3+x)/4) - 1 with x the pin's ratio: x = 3(1+dev)/(4-(1+dev))
        set d [expr {$f}]
        set x [expr {3.0 * $d / (4.0 - $d)}]
        dict set cc $pin [expr {$x * $w * 2e-15}]
        dict get [::gravik::signoff::check_weights $cc $::W $tol] pass
    } -result $expect
}

test weights-3.1 {a missing pin coupling is an error} -body {
    ::gravik::signoff::check_weights {A 1e-15 B 1e-15 C 1e-15} $W $tol
} -returnCodes error -match glob -result {*no coupling for pin Ct*}

test weights-3.2 {a netlist without coupling to Vi is an error} -body {
    set f [::gravik::util::writefile [file join [rundir nocc] x.spice] ".subckt x A Vi\nC1 A VGND 1f\n.ends\n"]
    ::gravik::margin::couplings $f {A} Vi
} -returnCodes error -match glob -result {*no coupling from A*}

test weights-3.3 {an unreadable capacitor line is an error} -body {
    set f [::gravik::util::writefile [file join [rundir badc] x.spice] ".subckt x A Vi\nC1 A Vi 1.2zz\n.ends\n"]
    ::gravik::margin::couplings $f {A} Vi
} -returnCodes error -match glob -result {*cannot read number*}

# ------------------------------------------------------------ margin
test margin-1.3 {a table without the netlist of one RC style is an error} -body {
    ::gravik::margin::table $cell [dict remove [dict get [ref_build] netlists] lrlc] [rundir nolrlc]
} -returnCodes error -match glob -result {*no netlist for RC style lrlc*}

test margin-1.4 {a garbled netlist (Vi's devices cut off) is an error, not a margin} -body {
    set t [::gravik::util::readfile [dict get [ref_build] netlists nom]]
    set t [regsub -all -line {^X.*$} $t ""]
    set f [::gravik::util::writefile [file join [rundir garbled] g.spice] $t]
    ::gravik::margin::simulate $f $cell tt 27 1.8 [rundir garbled_sim]
} -returnCodes error -match glob -result {*ngspice reported errors*}

# planted tables: one row fails just past the limit while the rest pass,
# once with V(k) too low and once with V(k-1) too high
proc row {rc p t fo vk vk1 vtrip} {
    set f [dict create vk $vk vk1 $vk1 margin [expr {min($vk - $vtrip, $vtrip - $vk1)}] \
        term [expr {($vk - $vtrip) <= ($vtrip - $vk1) ? "V(k) low" : "V(k-1) high"}]]
    return [dict merge [dict create rc $rc process $p temp $t fanout $fo vtrip $vtrip] $f]
}
proc table_with {bad} {
    set rows {}
    foreach rc {nom hrhc lrlc} {
        foreach p {tt ss} {
            foreach t {-40 27 125} {
                if {"$rc $p $t" eq [lindex $bad 0]} {
                    lappend rows [row $rc $p $t 1 {*}[lrange $bad 1 end]]
                } else {
                    lappend rows [row $rc $p $t 1 0.82 0.55 0.68]
                }
                lappend rows [row $rc $p $t 4 0.6 0.4 0.68]
            }
        }
    }
    return $rows
}
set lim [expr {[::gravik::cfg margin limit_mv] / 1000.0}]
foreach {tag bad expect} [list \
    vk_low_past   [list "hrhc ss 125" [expr {0.68 + $lim - 0.0001}] 0.50 0.68] 0 \
    vk1_high_past [list "lrlc tt -40" 0.85 [expr {0.68 - $lim + 0.0001}] 0.68] 0 \
    vk_low_in     [list "hrhc ss 125" [expr {0.68 + $lim + 0.0001}] 0.50 0.68] 1 \
    vk1_high_in   [list "lrlc tt -40" 0.85 [expr {0.68 - $lim - 0.0001}] 0.68] 1 \
] {
    test margin-2.$tag "planted table, one row [lindex $bad 0]: pass $expect" -body {
        lassign [::gravik::margin::verdict [table_with $bad]] ok worst fails
        list $ok [expr {$expect ? [llength $fails] : "[dict get $worst rc] [dict get $worst process] [dict get $worst temp]"}]
    } -result [list $expect [expr {$expect ? 0 : [lindex $bad 0]}]]
}
test margin-2.fanout4_ignored {fanout 4 rows are reported, not judged} -body {
    lindex [::gravik::margin::verdict [table_with {}]] 0
} -result 1
test margin-2.empty {a table with no row at the judged fanout is an error} -body {
    ::gravik::margin::verdict {}
} -returnCodes error -match glob -result {*no row at fanout*}

# least and greatest: unequal inputs in both orders
test margin-3.1 {V(k) takes the least set and V(k-1) the greatest, whatever the pin order} -body {
    set out {}
    foreach cc [list {A 2.0 B 2.1 C 2.2 Ct 4.0} {C 2.2 B 2.1 A 2.0 Ct 4.0} {A 2.2 B 2.1 C 2.0 Ct 4.5} {Ct 4.5 C 2.0 B 2.1 A 2.2}] {
        set w [dict create]
        foreach p [dict keys $cc] { dict set w $p [dict get {A 1 B 1 C 1 Ct 2} $p] }
        set f [::gravik::margin::formula $cc $w 3 10.0 1.0 0.5]
        lappend out [format "%.2f %.2f" [dict get $f vk] [dict get $f vk1]]
    }
    set out
} -result {{0.60 0.43} {0.60 0.43} {0.63 0.45} {0.63 0.45}}
test margin-3.2 {the worst row is the least margin whichever order the rows come in} -body {
    set a [row nom tt 27 1 0.80 0.55 0.68]
    set b [row hrhc ss 125 1 0.79 0.50 0.68]
    set out {}
    foreach rows [list [list $a $b] [list $b $a]] {
        lassign [::gravik::margin::verdict $rows] ok worst
        lappend out [dict get $worst rc]
    }
    set out
} -result {hrhc hrhc}

# the rows at the field-solved coupling: the arithmetic on a planted row,
# a factor of 2 and of 0.5 seen, and no field row judged
proc nom_row {} {
    return [dict create rc nom process tt temp 27 fanout 1 cl 0.0 vtrip 0.6 cint 20e-15 \
                cc [dict create A 2e-15 B 2e-15 C 2e-15 Ct 4e-15]]
}
test margin-field-2.1 {field rows: Cc x factor, Cint raised by the coupling added; V recomputed} -body {
    set out {}
    foreach factor {1.0 1.1 2.0 0.5} {
        set r [lindex [::gravik::margin::field_rows $cell [list [nom_row]] $factor] 0]
        # V(k) = 3 x 2f x factor / (20f + (factor-1) x 10f) x 1.8
        lappend out [format "%s %.4f %.2f" [dict get $r rc] [dict get $r vk] [expr {[dict get $r cint] * 1e15}]]
    }
    set out
} -result {{field 0.5400 20.00} {field 0.5657 21.00} {field 0.7200 30.00} {field 0.3600 15.00}}
test margin-field-2.2 {field rows are made from the nominal rows only} -body {
    set a [nom_row]; set b [dict replace [nom_row] rc hrhc]; set c [dict replace [nom_row] rc lrlc]
    llength [::gravik::margin::field_rows $cell [list $b $a $c] 1.1]
} -result 1
test margin-field-2.3 {a field row far below the limit leaves the verdict as it was} -body {
    set bad [dict merge [row nom tt 27 1 0.60 0.59 0.60] [dict create rc field]]
    lindex [::gravik::margin::verdict [concat [table_with {}] [list $bad]]] 0
} -result 1
test margin-field-2.least {the least field row is the least margin whichever order the rows come in, fanout 4 left out} -body {
    set a [dict merge [row nom tt 27 1 0.80 0.55 0.68] {rc field}]
    set b [dict merge [row nom ss 125 1 0.79 0.50 0.68] {rc field}]
    set c [dict merge [row nom tt -40 4 0.60 0.55 0.68] {rc field}]
    set out {}
    foreach rows [list [list $a $b $c] [list $c $b $a]] {
        set w [::gravik::margin::least_row $rows 1]
        lappend out "[dict get $w process] [dict get $w temp]"
    }
    lappend out [catch {::gravik::margin::least_row [list $c] 1}]
} -result {{ss 125} {ss 125} 1}
test margin-field-2.4 {a factor that is not a positive number is an error} -body {
    ::gravik::margin::field_rows $cell [list [nom_row]] garbled
} -returnCodes error -match glob -result {*field factor*}

# the trip margin: a threshold cell's trip against the victim levels.
# Planted rows: one corner just past the limit while the rest pass, once
# on each term; and just inside.
proc trip_rows {bad} {
    set rows {}
    foreach rc {nom hrhc lrlc} {
        foreach p {tt ss} {
            foreach t {-40 27 125} {
                set vt 0.68
                if {"$rc $p $t" eq [lindex $bad 0]} { set vt [lindex $bad 1] }
                set vk 0.90; set vk1 0.50
                if {"$rc $p $t" eq [lindex $bad 0] && [llength $bad] > 2} { lassign [lrange $bad 2 3] vk vk1 }
                foreach fo {1 4} {
                    lappend rows [dict merge [::gravik::margin::trip_row $vt $vk $vk1] \
                        [dict create rc $rc process $p temp $t fanout $fo]]
                }
            }
        }
    }
    return $rows
}
foreach {tag bad expect term} [list \
    vk_past   [list "nom ss 125" [expr {0.90 - $lim + 0.0001}]] 0 "V(k) low" \
    vk_in     [list "nom ss 125" [expr {0.90 - $lim - 0.0001}]] 1 "" \
    vk1_past  [list "lrlc tt -40" [expr {0.50 + $lim - 0.0001}]] 0 "V(k-1) high" \
    vk1_in    [list "lrlc tt -40" [expr {0.50 + $lim + 0.0001}]] 1 "" \
] {
    test margin-trip-2.$tag "trip rows, one corner [lindex $bad 0] at trip [format %.4f [lindex $bad 1]]: pass $expect" -body {
        lassign [::gravik::margin::verdict [trip_rows $bad]] ok worst fails
        list $ok [expr {$expect ? [llength $fails] : "[dict get $worst rc] [dict get $worst process] [dict get $worst temp] [dict get $worst term]"}]
    } -result [list $expect [expr {$expect ? 0 : "[lindex $bad 0] $term"}]]
}
test margin-trip-3.1 {the trip margin takes the lesser term whichever is smaller} -body {
    list [format %.3f [dict get [::gravik::margin::trip_row 0.60 0.90 0.45] margin]] [format %.3f [dict get [::gravik::margin::trip_row 0.60 0.70 0.20] margin]] \
         [dict get [::gravik::margin::trip_row 0.60 0.90 0.45] term] [dict get [::gravik::margin::trip_row 0.60 0.70 0.20] term]
} -result {0.150 0.100 {V(k-1) high} {V(k) low}}
test margin-trip-3.2 {trip_table pairs each corner with the victim levels of the same corner, RC style and fanout} -body {
    # the crosstalk rows in reverse order: a pairing by position would fail
    set against {}
    foreach rc {lrlc hrhc nom} { foreach p {ss tt} { foreach t {125 27 -40} { foreach fo {4 1} {
        lappend against [dict create cell x rc $rc process $p temp $t fanout $fo vk [expr {$fo == 1 ? 0.9 : 0.7}] \
            vk1 [expr {$fo == 1 ? 0.5 : 0.3}] cl 0 cc {A 1} cint 1]
    } } } }
    set out {}
    foreach r [::gravik::margin::pair_rows $against nom tt 27 1] { lappend out [dict get $r vk] }
    foreach r [::gravik::margin::pair_rows $against nom tt 27 4] { lappend out [dict get $r vk] }
    set out
} -result {0.9 0.7}
test margin-trip-3.3 {no victim levels for a corner is an error, not a margin} -body {
    ::gravik::margin::pair_rows {} nom tt 27 1
} -returnCodes error -match glob -result {*no victim levels*}

gravik_test_done
cleanupTests
