# DRC step: Magic full DRC and the KLayout sky130A_mr.drc deck on a GDS,
# and the test arrangements of a cell beside sky130_fd_sc_hs cells.
# Every check that cannot run, or whose output cannot be read, raises an
# error: no procedure here returns a count it did not read from a tool.
namespace eval ::gravik::drc {
    namespace export magic_full klayout arrays pins_to_drawing deck_groups

    variable scripts [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
    # rule groups of sky130A_mr.drc that the sign-off turns on; the deck
    # also has 'seal' and 'floating_met', which stay off for a cell or block
    variable klayout_groups {feol beol offgrid}

    # Run a Python script with $PYTHON_EXE (KLayout's Python module); returns
    # its stdout. A non-zero exit is an error carrying its stderr.
    proc python {script args} {
        variable scripts
        return [::gravik::util::python [file join $scripts $script] {*}$args]
    }

    proc need_gds {gds} {
        if {![file isfile $gds]} { error "gravik: no GDS file $gds" }
        if {[file size $gds] == 0} { error "gravik: GDS file $gds is empty" }
        return [file normalize $gds]
    }

    # Magic batch: read the GDS, full DRC style, full check of the top cell.
    # Returns {count N why {rule N ...} tiles T seconds S}: count is the number
    # of error boxes 'drc listall why' gives, tiles is 'drc list count total'.
    proc magic_full {gds top rundir} {
        set gds [need_gds $gds]
        file mkdir $rundir
        set rundir [file normalize $rundir]
        set script [string map [list @GDS@ [list $gds] @TOP@ [list $top]] {
            # written by ::gravik::drc::magic_full
            puts "GRAVIK_BEGIN"
            gds read @GDS@
            if {[cellname list exists @TOP@] eq "0"} {
                puts "GRAVIK_NOTOP"
            } else {
                load @TOP@
                select top cell
                expand
                # an empty cell still gets a unit box: look for paint,
                # labels or subcells under the box instead
                set b [box values]
                select area
                set w [what -list]
                select clear
                if {[lindex $w 0] eq "" && [lindex $w 1] eq "" && [lindex $w 2] eq ""} {
                    puts "GRAVIK_EMPTY $b"
                } else {
                    drc euclidean on
                    drc style drc(full)
                    drc check
                    drc catchup
                    set n 0
                    foreach {why boxes} [drc listall why] {
                        puts "GRAVIK_WHY [llength $boxes] [string map {\n { }} $why]"
                        incr n [llength $boxes]
                    }
                    puts "GRAVIK_TILES [drc list count total]"
                    puts "GRAVIK_BOXES $n"
                    puts "GRAVIK_STYLE [drc list style]"
                }
            }
            puts "GRAVIK_END"
        }]
        set t0 [clock milliseconds]
        set log [::gravik::util::magic $rundir $script magic_drc.out]
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set begin 0; set end 0; set tiles ""; set boxes ""; set style ""
        set why [dict create]
        foreach line [split $log \n] {
            switch -regexp -matchvar m -- $line {
                {^GRAVIK_BEGIN$} { set begin 1 }
                {^GRAVIK_END$} { set end 1 }
                {^GRAVIK_NOTOP$} { error "gravik: no cell $top in $gds (Magic log $rundir/magic_drc.out)" }
                {^GRAVIK_EMPTY (.*)$} { error "gravik: cell $top in $gds is empty (box [lindex $m 1])" }
                {^GRAVIK_WHY ([0-9]+) (.*)$} { dict incr why [lindex $m 2] [lindex $m 1] }
                {^GRAVIK_TILES ([0-9]+)$} { set tiles [lindex $m 1] }
                {^GRAVIK_BOXES ([0-9]+)$} { set boxes [lindex $m 1] }
                {^GRAVIK_STYLE (.*)$} { set style [lindex $m 1] }
                {^GRAVIK_} { error "gravik: unread Magic DRC line '$line'" }
                {^Error while reading|Unexpected EOF|^CIF file read error} {
                    # Magic goes on after a bad GDS record: its cells may be cut
                    error "gravik: Magic could not read $gds: $line"
                }
            }
        }
        if {!$begin || !$end} { error "gravik: Magic DRC did not run to its end in $rundir (see magic_drc.out)" }
        if {$tiles eq "" || $boxes eq ""} { error "gravik: no DRC count in the Magic log of $rundir" }
        if {![string match *full* $style]} { error "gravik: Magic DRC style is '$style', not the full style" }
        # both counts come from the same check: they are zero together
        if {($tiles == 0) != ($boxes == 0)} {
            error "gravik: Magic DRC counts disagree: $tiles error tiles, $boxes error boxes"
        }
        return [dict create count $boxes why $why tiles $tiles seconds $secs]
    }

    # Rule categories of the KLayout deck by group: parses the deck's
    # 'if FEOL' ... 'end' blocks. Returns {feol {cat ...} beol {...} ...};
    # a category inside 'if SEAL' or 'if FLOATING_MET' belongs to that group.
    proc deck_groups {deck} {
        if {![file isfile $deck]} { error "gravik: no KLayout DRC deck $deck" }
        set groups [dict create feol {} beol {} offgrid {} seal {} floating_met {} always {}]
        set stack {}
        set n 0
        foreach line [split [::gravik::util::readfile $deck] \n] {
            incr n
            # a comment: a '#' that does not open a Ruby string interpolation
            regsub {(^|\s)#(?!\{).*$} $line {} code
            set code [string trim $code]
            if {$code eq ""} continue
            if {[regexp {^(if|unless|while|until|case|begin|class|module|def)\M\s*(.*)$} $code -> kw cond]} {
                set g -
                if {$kw eq "if"} {
                    switch -regexp -- $cond {
                        {^FEOL$} { set g feol }
                        {^BEOL$} { set g beol }
                        {^OFFGRID$} { set g offgrid }
                        {^SEAL$} { set g seal }
                        {^FLOATING_MET$} { set g floating_met }
                    }
                }
                lappend stack $g
            } elseif {[regexp {\mdo\s*(\|[^|]*\|)?$} $code]} {
                lappend stack -
            } elseif {[regexp {^else\M} $code]} {
                if {![llength $stack]} { error "gravik: deck $deck line $n: 'else' outside a block" }
                lset stack end -
            } elseif {[regexp {^end\M} $code]} {
                if {![llength $stack]} { error "gravik: deck $deck line $n: 'end' outside a block" }
                set stack [lrange $stack 0 end-1]
            }
            foreach {-> name} [regexp -all -inline {\.output\(\s*["']([^"']+)["']} $code] {
                set g always
                foreach s $stack { if {$s ne "-"} { set g $s } }
                dict lappend groups $g $name
            }
        }
        if {[llength $stack]} { error "gravik: deck $deck: [llength $stack] blocks not closed" }
        return $groups
    }

    # 'shapes', 'empty' or 'none': is cell $top in $gds, and has it shapes?
    proc gds_cell {gds top} {
        foreach line [split [python klayout_drc_count.py cells $gds] \n] {
            if {![regexp {^(shapes|empty) (\S+)$} $line -> state name]} {
                error "gravik: unread line from klayout_drc_count.py: '$line'"
            }
            if {$name eq $top} { return $state }
        }
        return none
    }

    proc deck {} {
        return [file join [::gravik::util::techdir] klayout drc [::gravik::util::pdk]_mr.drc]
    }

    # KLayout sky130A_mr.drc on a GDS with the rule groups $groups on (the
    # others off). Returns {count N rules {cat N ...} groups {g N ...}
    # categories K seconds S}; rules lists the categories with items.
    # Errors: missing GDS or top cell, klayout failing, a missing or
    # unreadable report, a report with no rule category, or a report lacking
    # a category that the deck has in a group turned on.
    proc klayout {gds top rundir {groups {}}} {
        variable klayout_groups
        if {[llength [info level 0]] < 5} { set groups $klayout_groups }
        set gds [need_gds $gds]
        ::gravik::util::need_tool klayout
        file mkdir $rundir
        set rundir [file normalize $rundir]
        set deck [deck]
        set bygroup [deck_groups $deck]
        foreach g $groups {
            if {$g eq "always" || ![dict exists $bygroup $g]} {
                error "gravik: the KLayout deck has no rule group '$g'"
            }
        }
        # the top cell must be there: the deck would run on no cell otherwise
        set state [gds_cell $gds $top]
        if {$state eq "none"} { error "gravik: no cell $top in $gds" }
        if {$state eq "empty"} { error "gravik: cell $top in $gds is empty" }
        set report [file join $rundir $top.lyrdb]
        set log [file join $rundir klayout_drc.log]
        file delete $report
        set rd [list -rd input=$gds -rd top_cell=$top -rd report=$report -rd thr=2]
        foreach g [dict keys $bygroup] {
            if {$g eq "always"} continue
            lappend rd -rd $g=[expr {$g in $groups ? "true" : "false"}]
        }
        set t0 [clock milliseconds]
        if {[catch {exec klayout -b -r $deck {*}$rd < /dev/null > $log 2>@1} msg]} {
            error "gravik: klayout DRC failed on $gds: $msg (log $log)"
        }
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        if {![file exists $report]} { error "gravik: klayout DRC wrote no report $report (log $log)" }
        set out [python klayout_drc_count.py count $report]
        set rules [dict create]; set all [dict create]
        set ncat ""; set total ""
        foreach line [split $out \n] {
            if {[regexp {^category ([0-9]+) (\S+)$} $line -> k name]} {
                dict set all $name $k
                if {$k > 0} { dict set rules $name $k }
            } elseif {[regexp {^categories ([0-9]+)$} $line -> ncat]} {
            } elseif {[regexp {^total ([0-9]+)$} $line -> total]} {
            } else {
                error "gravik: unread line from klayout_drc_count.py: '$line'"
            }
        }
        if {$ncat eq "" || $total eq ""} { error "gravik: no counts read from $report" }
        if {$ncat == 0} { error "gravik: KLayout report $report lists no rule categories" }
        set gcount [dict create]
        foreach g $groups {
            set want [lsort -unique [dict get $bygroup $g]]
            if {![llength $want]} { error "gravik: no rule of group $g found in $deck" }
            set n 0
            foreach c $want {
                if {![dict exists $all $c]} {
                    error "gravik: KLayout report $report lacks rule $c of group $g"
                }
                incr n [dict get $all $c]
            }
            dict set gcount $g $n
        }
        return [dict create count $total rules $rules groups $gcount categories $ncat seconds $secs report $report]
    }

    # Cell $cell of $gds, with the cells below it, written alone to $out
    # (a library's GDS read once; every tool then reads the small file).
    proc cell_gds {gds cell out} {
        set gds [need_gds $gds]
        file mkdir [file dirname $out]
        file delete $out
        set r [python klayout_drc_count.py copy $gds $cell [file normalize $out]]
        if {![regexp "^copied [string map {. \\.} $cell] \[0-9\]+$" $r] || ![file exists $out]} {
            error "gravik: no GDS of $cell written to $out: $r"
        }
        return [file normalize $out]
    }

    # Copy a GDS from the OpenROAD flow, whose pins are on datatype 16
    # only, adding those pin shapes on drawing datatype 20 (li1..met5), for
    # KLayout DRC of a block. Returns the written path.
    proc pins_to_drawing {gds out} {
        set gds [need_gds $gds]
        file mkdir [file dirname $out]
        python klayout_drc_count.py pins $gds $out
        if {![file exists $out]} { error "gravik: no GDS written to $out" }
        return $out
    }

    # The row that our cells abut: the template's (the hs cells of the
    # platform's GDS). A row: {gds PATH site_width UM row_height UM tap CELL
    # beside {CELL ...}}.
    proc hs_row {} {
        # beside the cell in the array: an inverter, a buffer and the
        # smallest fill cell of the configuration
        set fill [lindex [lsort -command {apply {{a b} {
            expr {[regexp -inline {[0-9]+$} $a] - [regexp -inline {[0-9]+$} $b]}
        }}} [::gravik::cfg template fill_cells]] 0]
        return [dict create gds [::gravik::util::hs_gds] \
                    site_width [::gravik::cfg template site_width] \
                    row_height [::gravik::cfg template row_height] \
                    tap [::gravik::cfg template tap_cell] \
                    beside [list sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__buf_2 $fill]]
    }

    # The library's other cells, for the array: {gds cell} of each cell
    # description but $cell, built from its lab's reference script into
    # build/library/<cell> (once per process).
    variable library {}
    proc library_cells {cell} {
        variable library
        set out {}
        foreach c [::gravik::cells::names] {
            if {$c eq $cell} continue
            if {![dict exists $library $c]} {
                set d [::gravik::template::build [::gravik::cells::path $c script] $c \
                           [::gravik::build_dir library $c]]
                dict set library $c [file join $d $c.gds]
            }
            lappend out [list [dict get $library $c] $c]
        }
        return $out
    }
    # The row our cell $cell abuts in the sign-off: the hs row, and in the
    # array the library's other cells ([library_cells]).
    proc our_row {cell} {
        return [dict merge [hs_row] [dict create also [library_cells $cell]]]
    }

    # Test arrangements of cell $cell from $gds beside the cells of a row
    # (scripts/abut.py): default the template's hs row ([hs_row]); a row's
    # optional 'also' ({gds cell} ...) places those cells too.
    # Returns {taps {gds PATH top NAME} array {gds PATH top NAME}}.
    proc arrays {gds cell rundir {row ""}} {
        set gds [need_gds $gds]
        if {$row eq ""} { set row [hs_row] }
        foreach k {gds site_width row_height tap beside} {
            if {![dict exists $row $k]} { error "gravik: the row has no '$k'" }
        }
        file mkdir $rundir
        set out [python abut.py --gds $gds --cell $cell --out-dir [file normalize $rundir] \
                    --hs-gds [dict get $row gds] \
                    --site [dict get $row site_width] --row [dict get $row row_height] \
                    --tap [dict get $row tap] \
                    --beside [join [dict get $row beside] ,] \
                    {*}[concat {*}[lmap a [expr {[dict exists $row also] ? [dict get $row also] : {}}] {
                        list --also "[file normalize [lindex $a 0]]=[lindex $a 1]"
                    }]]]
        set res [dict create]
        foreach line [split $out \n] {
            if {[regexp {^written (\S+) (\S+) (\S+)$} $line -> what path top]} {
                if {![file exists $path]} { error "gravik: abut.py did not write $path" }
                dict set res $what [dict create gds $path top $top]
            } elseif {[string trim $line] ne ""} {
                error "gravik: unread line from abut.py: '$line'"
            }
        }
        foreach what {taps array} {
            if {![dict exists $res $what]} { error "gravik: abut.py wrote no '$what' arrangement" }
        }
        return $res
    }
}
