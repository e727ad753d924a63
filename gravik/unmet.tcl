# The unmet list (docs/unmet.md): rows of | item | kind | status |, and
# the listed misses among them: rows of kind 'listed miss', each naming
# one test case exactly (tests/<level>/<file>.test <test name>) that fails
# and stays in. The test runner (tests/all.tcl) runs every test; a listed
# test's failure is printed and does not fail the run, any other failure
# does, and a listed test that passes is reported so that its row is
# removed.
namespace eval ::gravik::unmet {
    variable miss_kind "listed miss"

    proc rows {{file ""}} {
        if {$file eq ""} { set file [file join $::gravik::root docs unmet.md] }
        if {![file exists $file]} { error "gravik: no unmet list $file" }
        set out {}
        set header 0
        foreach line [split [::gravik::util::readfile $file] \n] {
            if {![string match "|*" [string trim $line]]} continue
            set cells [lmap c [lrange [split [string trim $line] |] 1 end-1] {string trim $c}]
            if {[lindex $cells 0] eq "item"} { set header 1; continue }
            if {[regexp {^-+$} [lindex $cells 0]]} continue
            if {[llength $cells] != 3} { error "gravik: unmet list row is not | item | kind | status |: $line" }
            if {[lindex $cells 0] eq "" || [lindex $cells 1] eq "" || [lindex $cells 2] eq ""} {
                error "gravik: unmet list row with an empty cell: $line"
            }
            lappend out $cells
        }
        if {!$header} { error "gravik: unmet list $file has no table header" }
        return $out
    }

    # The listed misses of the unmet list: a dict key -> reason, the key
    # being "<level>/<file>.test <test name>". A row of kind 'listed miss'
    # whose item is not one file and one exact test name (no pattern), or
    # a key listed twice, is an error: a garbled list never passes.
    proc misses {{file ""}} {
        variable miss_kind
        set out [dict create]
        foreach r [rows $file] {
            lassign $r item kind reason
            if {[string match -nocase "*miss*" $kind] && $kind ne $miss_kind} {
                error "gravik: unmet list row of kind '$kind': a listed miss is of kind '$miss_kind'"
            }
            if {$kind ne $miss_kind} continue
            set key [miss_key $item]
            if {[dict exists $out $key]} { error "gravik: listed miss '$item' is listed twice" }
            dict set out $key $reason
        }
        return $out
    }

    # "tests/lvs/lvs.test lvs-1.1" -> "lvs/lvs.test lvs-1.1"; anything else
    # is an error.
    proc miss_key {item} {
        if {![regexp {^tests/([a-z0-9_]+)/([A-Za-z0-9_.-]+\.test) ([^\s*?\[\]\\{}"]+)$} $item -> level file name]} {
            error "gravik: listed miss '$item' is not 'tests/<level>/<file>.test <test name>' (one test, named exactly)"
        }
        return "$level/$file $name"
    }

    # Judge one run of the tests against the listed misses.
    # misses: key -> reason (from [misses]); outcomes: key -> list of
    # outcomes (pass, fail, skip), one per time the test ran; ran: a dict
    # "<level>/<file>" -> done or crashed, for every test file this run
    # started (a crashed file is counted as a failure by the runner, not
    # again here); exists: a command
    # prefix that takes "<level>/<file>" and says whether that file exists.
    # Returns a dict: failed (failures that count), listed_failing,
    # listed_passing, rows (one line per listed miss and per counted
    # failure, tab-separated: status, key, reason).
    proc judge {misses outcomes ran exists} {
        set failed 0; set lf 0; set lp 0
        set rows {}
        dict for {key outs} $outcomes {
            set listed [dict exists $misses $key]
            if {$listed && [llength $outs] != 1} {
                incr failed
                lappend rows "NOT UNIQUE\t$key\tthe listed name ran [llength $outs] times: name one test exactly"
                continue
            }
            foreach o $outs {
                switch -- $o {
                    pass {
                        if {$listed} {
                            incr lp
                            lappend rows "PASSES NOW\t$key\t[dict get $misses $key] (remove its row from docs/unmet.md)"
                        }
                    }
                    fail {
                        if {$listed} {
                            incr lf
                            lappend rows "failing, as listed\t$key\t[dict get $misses $key]"
                        } else {
                            incr failed
                            lappend rows "FAILED, not listed\t$key\t-"
                        }
                    }
                    skip {
                        # a skip is never allowed, listed or not
                        incr failed
                        lappend rows "SKIPPED\t$key\t[expr {$listed ? [dict get $misses $key] : "-"}]"
                    }
                    default { error "gravik: unknown test outcome '$o' of $key" }
                }
            }
        }
        dict for {key reason} $misses {
            if {[dict exists $outcomes $key]} continue
            set file [lindex $key 0]
            if {![{*}$exists $file]} {
                incr failed
                lappend rows "NO SUCH FILE\t$key\t$reason"
            } elseif {[dict exists $ran $file] && [dict get $ran $file] eq "crashed"} {
                lappend rows "FILE CRASHED\t$key\t$reason (counted as a failure of its file)"
            } elseif {[dict exists $ran $file]} {
                incr failed
                lappend rows "NO SUCH TEST\t$key\t$reason (the file ran and has no test of that name)"
            } else {
                lappend rows "not run\t$key\t$reason (its level was not run this time)"
            }
        }
        return [dict create failed $failed listed_failing $lf listed_passing $lp rows $rows]
    }
}
