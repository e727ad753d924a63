# Gate 6 (Liberty): OpenSTA reads each cell's committed Liberty and times
# the path from each input that has an arc through one instance of the
# cell (a small Verilog netlist written by ::gravik::liberty::sta_check).
# The cell delay that sta reports at input transition 0.1 ns and load
# 0.005 pF must be the Liberty's greatest table value of that input's arcs
# at that point. A garbled or missing Liberty, and one without the A arcs,
# must fail.
source [file join [file dirname [info script]] .. testutil.tcl]

set sdir [::gravik::build_dir liberty test_sta]

# Each cell, each corner, each input that has an arc: sta's cell delay of
# the max path is the greatest Liberty table value over that pin's arcs
# and output edges at the point (in sta's reported edge).
foreach cell [cells] {
    set rels {}
    foreach a [::gravik::cells::get $cell arcs] { if {[dict get $a related] ni $rels} { lappend rels [dict get $a related] } }
    foreach cn [::gravik::cells::get $cell corners] {
        foreach rel $rels {
            test sta-path-$cell-$cn-$rel "$cell: sta times the max path from $rel with the $cn Liberty: the greatest table value" -body {
                set lib [::gravik::liberty::lib_path $cn $cell]
                set r [::gravik::liberty::sta_check $cell $lib [file join $sdir $cell $cn $rel] $rel 0.1 0.005]
                set flat [::gravik::liberty::read_flat $lib]
                set best {}
                foreach a [::gravik::cells::get $cell arcs] {
                    if {[dict get $a related] ne $rel} continue
                    foreach e [dict get $a edges] {
                        set oe [::gravik::liberty::out_edge $a $e]
                        set v [::gravik::liberty::lookup $flat $cell [::gravik::liberty::timing_group $cell $rel [dict get $a when]] cell_$oe 0.1 0.005]
                        if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $oe] }
                    }
                }
                lassign $best want edge
                set d [dict get $r cell_delay]
                # sta prints 4 digits
                set ok [list [expr {[dict get $r edge] eq $edge}] [expr {abs($d - $want) <= 0.00006}] \
                    [expr {abs([dict get $r arrival] - ($d + [::gravik::cfg block input_delay_ns])) <= 0.00011}]]
                gate_record $cell "6 STA (OpenSTA) $cn $rel" [expr {$ok eq {1 1 1}}] "cell delay $d ns ([dict get $r edge]), Liberty's greatest $want ns ($edge)"
                set ok
            } -result {1 1 1}
        }
    }
}
if {![project_tests]} { gravik_test_done; cleanupTests; return }
set cell gravik__and3or3_1

test sta-garbled "a garbled Liberty is an error" -body {
    set d [::gravik::build_dir liberty test_sta garbled]
    set text [::gravik::util::readfile [::gravik::liberty::lib_path tt_027C_1v80 $cell]]
    ::gravik::util::writefile [file join $d g.lib] [string range $text 0 [expr {[string length $text] / 3}]]
    ::gravik::liberty::sta_check $cell [file join $d g.lib] $d
} -returnCodes error -match glob -result {gravik: sta*}
test sta-missing "a missing Liberty is an error" -body {
    ::gravik::liberty::sta_check $cell /nonexistent/x.lib [file join $sdir missing]
} -returnCodes error -match glob -result {gravik: no Liberty*}
test sta-no-arc "a Liberty without the A arcs gives no path a -> f: an error" -body {
    set d [::gravik::build_dir liberty test_sta noarc]
    set text [::gravik::util::readfile [::gravik::liberty::lib_path tt_027C_1v80 $cell]]
    # drop every timing group whose related_pin is A
    set out ""
    while {[set i [string first "timing () \{" $text]] >= 0} {
        # the group ends at the matching brace
        set depth 0; set j $i
        for {set j [string first "\{" $text $i]} {$j < [string length $text]} {incr j} {
            set ch [string index $text $j]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
        }
        set grp [string range $text $i $j]
        append out [string range $text 0 [expr {$i - 1}]]
        if {![string match {*related_pin : "A";*} $grp]} { append out $grp }
        set text [string range $text [expr {$j + 1}] end]
    }
    append out $text
    ::gravik::util::writefile [file join $d noarc.lib] $out
    ::gravik::liberty::sta_check $cell [file join $d noarc.lib] $d
} -returnCodes error -match glob -result {gravik: sta found no path*}

gravik_test_done
cleanupTests
