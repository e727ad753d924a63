# Test input of tests/format/misses.test: a planted test file with one
# failing and one passing case. The harness test copies it, with
# tests/all.tcl, tests/testutil.tcl and the gravik package, into a run
# folder as tests/plant/planted.test; it is never in a level of the
# project's own test tree.
source [file join [file dirname [info script]] .. testutil.tcl]
test plant-fail {a planted failing case: 1 + 1 is not 3} -body { expr {1 + 1} } -result 3
test plant-pass {a planted passing case} -body { expr {1 + 1} } -result 2
gravik_test_done
cleanupTests
