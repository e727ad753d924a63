# Each lab's checker on its reference (full score, no miss) and on its stub
# (below full, with named misses); the scores go to the report that
# .ci/run prints. The sandbox and the checker's frame have their own tests
# (sandbox.test, sandbox_check.test).
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests lab $n }
proc check {cell sub name} {
    set rep [file join [rundir check] $name.txt]
    file delete $rep
    exec [info nameofexecutable] [file join [lab_dir $cell] check.tcl] $sub \
        -out [rundir $name] -report $rep
    ::gravik::util::readfile $rep
}
foreach cell [cells] {
    set lab [::gravik::cells::get $cell lab]
    test lab-1.1-$lab "the $lab checker passes its reference with full marks and no miss" -body {
        set t [check $cell [::gravik::cells::path $cell script] ${lab}_reference]
        puts $t
        ::gravik::signoff::record lab $t
        list [regexp -line {^  total\s+100 / 100$} $t] [regexp {misses \(0\)} $t]
    } -result {1 1}

    test lab-1.2-$lab "the $lab stub scores below full, with named misses (rebuild names the missing signal ports, LVS and the margin miss)" -body {
        set t [check $cell [::gravik::cells::path $cell stub] ${lab}_stub]
        puts $t
        ::gravik::signoff::record lab $t
        regexp -line {^  total\s+([0-9]+) / 100$} $t -> total
        set sig [::gravik::cells::signals $cell]
        list [expr {$total < 100}] [regexp "  - rebuild: .*ports missing: [join $sig { }]" $t] \
            [regexp {  - lvs: } $t] [regexp {  - margin: } $t] [regexp {  - lef_access: } $t]
    } -result {1 1 1 1 1}
}

gravik_test_done
cleanupTests
