# The values the code uses, and the cells' port orders and weights from
# their descriptions, equal docs/specification.md's, row for row.
source [file join [file dirname [info script]] .. testutil.tcl]

test spec-1.1 {every specification row equals the configuration and every value has a row} -body {
    ::gravik::spec::compare
} -result {}

test spec-1.2 {a value changed in a copy of the specification is caught} -body {
    set t [::gravik::util::readfile [file join $::repo docs specification.md]]
    set t [string map {"| `margin.limit_mv` | 100.0 |" "| `margin.limit_mv` | 100.1 |"} $t]
    set f [::gravik::util::writefile [file join $::repo build tests spec_copy.md] $t]
    ::gravik::spec::compare $f
} -result {{margin.limit_mv: code has {100.0}, specification has {100.1}}}

test spec-1.3 {a configuration value without a row is caught} -body {
    set cfg [dict merge [::gravik::spec::values] {extra 1}]
    ::gravik::spec::compare "" $cfg
} -result {{configuration value extra has no specification row}}

test spec-1.3b {a description's port order or weight that differs from the specification is caught} -body {
    set cfg [::gravik::spec::values]
    dict set cfg ports gravik__thinv_1 {Y VGND VNB VPB VPWR A}
    dict set cfg weights gravik__and3or3_1 Ct 3
    lsort [::gravik::spec::compare "" $cfg]
} -result {{ports.gravik__thinv_1: code has {Y VGND VNB VPB VPWR A}, specification has {A VGND VNB VPB VPWR Y}} {weights.gravik__and3or3_1: code has {A 1 B 1 C 1 Ct 3 k 3}, specification has {A 1 B 1 C 1 Ct 2 k 3}}}

test spec-1.3c {a cell description without a specification row is caught} -body {
    set cfg [::gravik::spec::values]
    dict set cfg ports nokit_cell {A B Y}
    ::gravik::spec::compare "" $cfg
} -result {{configuration value ports.nokit_cell has no specification row}}

test spec-1.4 {a missing specification is an error, not a pass} -body {
    ::gravik::spec::compare /nonexistent/specification.md
} -returnCodes error -match glob -result {*no specification*}

test spec-1.5 {a specification without value rows is an error} -body {
    set f [::gravik::util::writefile [file join $::repo build tests spec_empty.md] "# nothing\n| a | b |\n"]
    ::gravik::spec::compare $f
} -returnCodes error -match glob -result {*no value rows*}

test spec-1.6 {the SDC corner-RC pairs equal the Liberty corners' RC styles} -body {
    set out {}
    dict for {c rc} [::gravik::cfg block corners] {
        lappend out [expr {[::gravik::cfg liberty corners $c rc] eq $rc}]
    }
    set out
} -result {1 1}

gravik_test_done
cleanupTests
