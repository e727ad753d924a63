# Rebuild gate: each cell's reference Magic Tcl script paints and labels
# every shape; nothing is read from a committed layout.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests rebuild $n }

foreach cell [cells] {
    set script [::gravik::cells::path $cell script]
    set rel [string range $script [string length $::repo/] end]
    test rebuild-1.1-$cell "$cell: the reference builds from its script alone into a GDS with the cell" -body {
        set d [::gravik::template::build $script $cell [rundir $cell]]
        set ok [file exists [file join $d $cell.gds]]
        gate_record $cell "1 rebuild from Magic Tcl" $ok "$rel -> [file join $d $cell.gds]"
        set ok
    } -result 1

    test rebuild-1.3-$cell "$cell: the script reads no file: it calls no load, gds, cif, source or open" -body {
        set t [::gravik::util::readfile $script]
        regexp -all -line {^\s*[^#]*\m(load|gds|cif|source|open|getcell|calma)\M} $t
    } -result 0

    test rebuild-2.2-$cell "$cell: a garbled script (cut inside an open bracket past its middle) writes no GDS and is an error" -body {
        set t [::gravik::util::readfile $script]
        set i [string first "\[" $t [expr {[string length $t] / 2}]]
        if {$i < 0} { error "no open bracket past the middle of $script" }
        set f [::gravik::util::writefile [file join [rundir garbled_$cell] reference.tcl] [string range $t 0 $i]]
        ::gravik::template::build $f $cell [rundir garbled_out_$cell]
    } -returnCodes error -match glob -result {*wrote no GDS*}
}

if {[project_tests]} {
    test rebuild-1.2 {no layout, extraction or routed output is committed} -body {
        set files [exec git -C $::repo ls-files]
        lsearch -all -inline -regexp [split $files \n] {\.(gds|gds2|oas|mag|ext|sim|spef|def|odb|raw|vcd)$}
    } -result {}

    test rebuild-2.1 {a missing script is an error} -body {
        ::gravik::template::build /nonexistent/reference.tcl gravik__and3or3_1 [rundir missing]
    } -returnCodes error -match glob -result {*no script*}
}

gravik_test_done
cleanupTests
