# Test input of tests/format/misses.test: stands in for scripts/build.tcl
# in the harness's copy, which has no cell to build.
puts "planted build: no cell to build"
