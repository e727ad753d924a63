# The unmet list (docs/unmet.md): rows of | item | kind | status |.
namespace eval ::gravik::unmet {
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
            lappend out $cells
        }
        if {!$header} { error "gravik: unmet list $file has no table header" }
        return $out
    }
}
