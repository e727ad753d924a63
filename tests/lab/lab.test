# The lab checker on the reference (full score, no miss) and on the stub
# (below full, with named misses); both scores go to the report that .ci/run
# prints. The sandbox and the checker's frame have their own tests
# (sandbox.test, sandbox_check.test).
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests lab $n }
proc check {sub name} {
    set rep [file join [rundir check] $name.txt]
    file delete $rep
    exec [info nameofexecutable] [file join $::repo labs and3or3 check.tcl] $sub \
        -out [rundir $name] -report $rep
    ::gravik::util::readfile $rep
}
test lab-1.1 {the checker passes its reference with full marks and no miss} -body {
    set t [check [file join $::repo labs and3or3 reference.tcl] reference]
    puts $t
    ::gravik::signoff::record lab $t
    list [regexp -line {^  total\s+100 / 100$} $t] [regexp {misses \(0\)} $t]
} -result {1 1}

test lab-1.2 {the stub scores below full, with named misses} -body {
    set t [check [file join $::repo labs and3or3 stub.tcl] stub]
    puts $t
    ::gravik::signoff::record lab $t
    regexp -line {^  total\s+([0-9]+) / 100$} $t -> total
    list [expr {$total < 100}] [regexp {  - rebuild: .*A B C Ct Dis F} $t] \
        [regexp {  - lvs: } $t] [regexp {  - margin: } $t] [regexp {  - lef_access: } $t]
} -result {1 1 1 1 1}

gravik_test_done
cleanupTests
