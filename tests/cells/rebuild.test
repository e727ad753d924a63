# Rebuild gate: the reference Magic Tcl script paints and labels every
# shape; nothing is read from a committed layout.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests rebuild $n }
set cell gravik__and3or3_1

test rebuild-1.1 {the reference builds from its script alone into a GDS with the cell} -body {
    set d [::gravik::template::build [file join $::repo labs and3or3 reference.tcl] $cell [rundir ref]]
    set ok [file exists [file join $d $cell.gds]]
    gate_record "1 rebuild from Magic Tcl" $ok "labs/and3or3/reference.tcl -> [file join $d $cell.gds]"
    set ok
} -result 1

test rebuild-1.2 {no layout, extraction or routed output is committed} -body {
    set files [exec git -C $::repo ls-files]
    lsearch -all -inline -regexp [split $files \n] {\.(gds|gds2|oas|mag|ext|sim|spef|def|odb|raw|vcd)$}
} -result {}

test rebuild-1.3 {the script reads no file: it calls no load, gds, cif, source or open} -body {
    set t [::gravik::util::readfile [file join $::repo labs and3or3 reference.tcl]]
    regexp -all -line {^\s*[^#]*\m(load|gds|cif|source|open|getcell|calma)\M} $t
} -result 0

test rebuild-2.1 {a missing script is an error} -body {
    ::gravik::template::build /nonexistent/reference.tcl $cell [rundir missing]
} -returnCodes error -match glob -result {*no script*}

test rebuild-2.2 {a garbled script writes no GDS and is an error} -body {
    set t [::gravik::util::readfile [file join $::repo labs and3or3 reference.tcl]]
    set f [::gravik::util::writefile [file join [rundir garbled] reference.tcl] [string range $t 0 [expr {[string length $t] / 2}]]]
    ::gravik::template::build $f $cell [rundir garbled_out]
} -returnCodes error -match glob -result {*wrote no GDS*}

gravik_test_done
cleanupTests
