# Test input of tests/format/misses.test: a planted test file whose failing
# case calls tcltest's own command, past the wrapper of tests/testutil.tcl,
# so that no outcome is noted for it. The runner must fail the run, even
# with the test listed, because the noted outcomes do not add up to
# tcltest's counts.
source [file join [file dirname [info script]] .. testutil.tcl]
::tcltest::test plant-fail {a planted failing case, past the wrapper} -body { expr {1 + 1} } -result 3
test plant-pass {a planted passing case} -body { expr {1 + 1} } -result 2
gravik_test_done
cleanupTests
