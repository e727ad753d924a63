# Reads docs/specification.md: the rows whose first cell is a `section.key`
# of gravik/config.tcl or of a cell's description (ports, weights). Used by the format tests to hold the code to the
# specification.
namespace eval ::gravik::spec {
    namespace export rows compare

    # dict key-path -> value words, from the specification's tables.
    proc rows {{file ""}} {
        if {$file eq ""} { set file [file join $::gravik::root docs specification.md] }
        if {![file exists $file]} { error "gravik: no specification $file" }
        set out [dict create]
        foreach line [split [::gravik::util::readfile $file] \n] {
            if {![regexp {^\|\s*`([^`]+)`\s*\|([^|]*)\|} $line -> key value]} continue
            if {[dict exists $out $key]} { error "gravik: specification names $key twice" }
            dict set out $key [string trim $value]
        }
        if {![dict size $out]} { error "gravik: specification $file has no value rows" }
        return $out
    }

    proc same {a b} {
        if {[llength $a] != [llength $b]} { return 0 }
        foreach x $a y $b {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                if {abs($x - $y) > 1e-9 * max(1.0, abs($x))} { return 0 }
            } elseif {$x ne $y} { return 0 }
        }
        return 1
    }

    # Differences between the specification and the configuration: a list
    # of messages, empty when they agree row for row.
    # The configuration with the cells' values that the specification
    # also lists: ports.<cell>, weights.<cell> (the weights with k) and
    # targets.<cell> from the cell descriptions.
    proc values {} {
        set cfg $::gravik::cfg
        foreach c [::gravik::cells::names] {
            dict set cfg ports $c [::gravik::cells::ports $c]
            if {[::gravik::cells::has $c targets]} {
                dict set cfg targets $c [::gravik::cells::get $c targets]
            }
            if {[::gravik::cells::has $c weights]} {
                dict set cfg weights $c [dict merge [::gravik::cells::get $c weights] \
                                             [dict create k [::gravik::cells::get $c k]]]
            }
        }
        return $cfg
    }

    proc compare {{file ""} {cfg ""}} {
        if {$cfg eq ""} { set cfg [values] }
        set rows [rows $file]
        set msgs {}
        dict for {key value} $rows {
            set path [split $key .]
            if {![dict exists $cfg {*}$path]} {
                lappend msgs "specification row $key has no configuration value"
                continue
            }
            set have [dict get $cfg {*}$path]
            if {![same $have $value]} {
                lappend msgs "$key: code has {$have}, specification has {$value}"
            }
        }
        # every configuration value is covered by a row
        set todo [lmap k [dict keys $cfg] {list $k}]
        while {[llength $todo]} {
            set todo [lassign $todo path]
            if {[dict exists $rows [join $path .]]} continue
            set v [dict get $cfg {*}$path]
            if {[llength $v] % 2 == 0 && [llength $v] > 0 && ![catch {dict size $v}]} {
                foreach k [dict keys $v] { lappend todo [concat $path [list $k]] }
            } else {
                lappend msgs "configuration value [join $path .] has no specification row"
            }
        }
        return $msgs
    }
}
