# Helpers shared by tests/drc/*.test (sourced after testutil.tcl).
namespace eval ::drct {
    variable cases [file dirname [file normalize [info script]]]
    variable cell gravik__and3or3_1

    # A fresh run folder build/drc/tests/<process id>/<name>: two test runs
    # at once (other workers share the tree) never write the same folder.
    proc rundir {name} {
        set d [::gravik::build_dir drc tests [pid] $name]
        file delete -force $d
        file mkdir $d
        return $d
    }

    # Run a test-input script of tests/cases/drc with $PYTHON_EXE.
    proc py {script args} {
        variable cases
        return [::gravik::drc::python [file join $cases $script] {*}$args]
    }

    # Record how long a tool call took (the procedures return 'seconds').
    proc note {tool case result} {
        set s [dict get $result seconds]
        set f [file join [::gravik::build_dir drc tests [pid]] times.txt]
        set fh [open $f a]; puts $fh [format "%-8s %-40s %7.2f s" $tool $case $s]; close $fh
        puts [format "time: %-8s %-40s %7.2f s" $tool $case $s]
        return $result
    }

    # The met1 spacing limit m1.2 as the KLayout deck states it.
    proc m1_space {} {
        set t [::gravik::util::readfile [::gravik::drc::deck]]
        if {![regexp {non_huge_m1\.space\(([0-9.]+),} $t -> v]} {
            error "no m1.2 spacing value found in [::gravik::drc::deck]"
        }
        return $v
    }

    # Our cell's GDS, made by 'tclsh scripts/build.tcl'. Its absence is an
    # error: the tests that need it fail, they are never skipped.
    proc our_gds {{cell ""}} {
        if {$cell eq ""} { variable cell; set cell $cell }
        set g [file join $::repo build cells $cell $cell.gds]
        if {![file isfile $g]} {
            error "our cell's GDS $g is absent: run 'tclsh scripts/build.tcl' first"
        }
        return $g
    }

    # A file that is not a GDS.
    proc garbage {dir} {
        return [::gravik::util::writefile [file join $dir garbage.gds] "this is not a GDS stream\n"]
    }
    # A copy of GDS $good cut short to half its length.
    proc truncated {dir good} {
        set fh [open $good rb]; set b [read $fh [expr {[file size $good] / 2}]]; close $fh
        set g [file join $dir truncated_[file tail $good]]
        set fh [open $g wb]; puts -nonewline $fh $b; close $fh
        return $g
    }
}
