# Gate 6 (Liberty): OpenSTA reads each committed Liberty and times a path
# a -> f through one instance of the cell (a small Verilog netlist written
# by ::gravik::liberty::sta_check). The cell delay that sta reports at
# input transition 0.1 ns and load 0.005 pF must be the Liberty's worst
# cell_rise of the A arcs at that table point. A garbled or missing Liberty,
# and one without the A arcs, must fail.
source [file join [file dirname [info script]] .. testutil.tcl]

set cell gravik__and3or3_1
set sdir [::gravik::build_dir liberty test_sta]

foreach cn [::gravik::liberty::corners] {
    test sta-path-$cn "sta times a -> F -> f with the $cn Liberty" -body {
        set lib [::gravik::liberty::lib_path $cn]
        set r [::gravik::liberty::sta_check $lib [file join $sdir $cn] A 0.1 0.005]
        set flat [::gravik::liberty::read_flat $lib]
        set want 0.0
        foreach w {Ct&!B&!C !Ct&B&C} {
            set v [::gravik::liberty::lookup $flat $cell [::gravik::liberty::timing_group A $w] cell_rise 0.1 0.005]
            set want [expr {max($want, $v)}]
        }
        set d [dict get $r cell_delay]
        # sta prints 4 digits
        list [dict get $r edge] [expr {abs($d - $want) <= 0.00006}] [expr {abs([dict get $r arrival] - ($d + [::gravik::cfg block input_delay_ns])) <= 0.00011}]
    } -result {rise 1 1}
    test sta-path-dis-$cn "sta times dis -> F (falling) -> f with the $cn Liberty cell_fall" -body {
        set lib [::gravik::liberty::lib_path $cn]
        set r [::gravik::liberty::sta_check $lib [file join $sdir $cn-dis] Dis 0.1 0.005]
        set want [::gravik::liberty::lookup [::gravik::liberty::read_flat $lib] $cell [::gravik::liberty::timing_group Dis] cell_fall 0.1 0.005]
        list [dict get $r edge] [expr {abs([dict get $r cell_delay] - $want) <= 0.00006}]
    } -result {fall 1}
}
test sta-garbled "a garbled Liberty is an error" -body {
    set d [::gravik::build_dir liberty test_sta garbled]
    set text [::gravik::util::readfile [::gravik::liberty::lib_path tt_027C_1v80]]
    ::gravik::util::writefile [file join $d g.lib] [string range $text 0 [expr {[string length $text] / 3}]]
    ::gravik::liberty::sta_check [file join $d g.lib] $d
} -returnCodes error -match glob -result {gravik: sta*}
test sta-missing "a missing Liberty is an error" -body {
    ::gravik::liberty::sta_check /nonexistent/x.lib [file join $sdir missing]
} -returnCodes error -match glob -result {gravik: no Liberty*}
test sta-no-arc "a Liberty without the A arcs gives no path a -> f: an error" -body {
    set d [::gravik::build_dir liberty test_sta noarc]
    set text [::gravik::util::readfile [::gravik::liberty::lib_path tt_027C_1v80]]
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
    ::gravik::liberty::sta_check [file join $d noarc.lib] $d
} -returnCodes error -match glob -result {gravik: sta found no path*}

gate_record "6 STA (OpenSTA)" [expr {$::tcltest::numTests(Failed) == 0 && $::tcltest::numTests(Passed) > 0}] "a->f and dis->f timed with each Liberty; cell delay = table value"
gravik_test_done
cleanupTests
