# Extraction step: Magic's extraction of a cell, without parasitics for LVS
# and with parasitic capacitance at the three RC styles for the margin,
# function and Liberty steps.  Coupling capacitors are kept at any size
# (ext2spice cthresh 0, set after ext2spice lvs, which would reset it).
#
# Port order: a GDS carries labels but no port order. Our cells' scripts
# write their port labels in the specification's order, and Magic numbers
# the ports as it reads them. A cell that comes only as GDS (the kit's
# cells) takes its port order from a SPICE file's .subckt line, read by
# Magic's readspice before extraction (portsrc); a portsrc that does not
# name the cell is an error.
namespace eval ::gravik::extract {
    namespace export lvs_netlist rc_netlist read_caps

    # The Magic lines that read $gds, load $cell (or say it is missing) and,
    # with a portsrc, annotate the port order from it.
    proc load_script {gds cell portsrc} {
        set s [string map [list @GDS@ [list [file normalize $gds]] @CELL@ [list $cell]] {
            gds read @GDS@
            if {[lsearch [cellname list allcells] @CELL@] < 0} { puts "GRAVIK-NOCELL"; quit -noprompt }
            load @CELL@
            select top cell
        }]
        if {$portsrc ne ""} {
            if {![file isfile $portsrc]} { error "gravik: no port-order file $portsrc" }
            append s "readspice [list [file normalize $portsrc]]\n"
        }
        return $s
    }

    # Errors in Magic's log of an extraction: the GDS read with errors (Magic
    # goes on after a bad record, so its cells may be cut), a missing cell,
    # a port-order file that did not name the cell.
    proc check_log {log gds cell portsrc} {
        if {[string match *GRAVIK-NOCELL* $log]} { error "gravik: cell $cell is not in $gds" }
        foreach line [split $log \n] {
            if {[regexp {^Error while reading|Unexpected EOF|^CIF file read error} $line]} {
                error "gravik: Magic could not read $gds: $line"
            }
        }
        if {$portsrc ne "" && ![regexp -line "^Annotating cell [string map {. \\.} $cell]\$" $log]} {
            error "gravik: the port-order file $portsrc does not annotate cell $cell"
        }
    }

    # Netlist for LVS (no parasitics). gds: the cell's GDS. Returns the path.
    proc lvs_netlist {gds cell rundir {portsrc ""}} {
        if {![file exists $gds]} { error "gravik: no GDS $gds" }
        file mkdir $rundir
        set out [file join [file normalize $rundir] $cell.lvs.spice]
        file delete -force $out
        set log [::gravik::util::magic $rundir "[load_script $gds $cell $portsrc][string map [list @OUT@ [list $out]] {
            extract style ngspice()
            extract do local
            extract all
            ext2spice lvs
            ext2spice -o @OUT@
            puts "GRAVIK-EXTRACTED"
        }]" extract_lvs.log]
        check_log $log $gds $cell $portsrc
        if {![file exists $out] || ![string match *GRAVIK-EXTRACTED* $log]} {
            error "gravik: LVS extraction of $cell wrote no netlist"
        }
        return $out
    }

    # Netlist with parasitic capacitors for RC style $rc (nom, hrhc, lrlc).
    proc rc_netlist {gds cell rc rundir {portsrc ""}} {
        if {![file exists $gds]} { error "gravik: no GDS $gds" }
        set styles [::gravik::cfg rc_styles]
        if {![dict exists $styles $rc]} { error "gravik: unknown RC style '$rc'" }
        set style [dict get $styles $rc]
        set dir [file join [file normalize $rundir] $rc]
        file mkdir $dir
        set out [file join $dir $cell.spice]
        file delete -force $out
        set log [::gravik::util::magic $dir "[load_script $gds $cell $portsrc][string map [list @OUT@ [list $out] @STYLE@ $style] {
            extract style @STYLE@
            puts "GRAVIK-STYLE [extract style]"
            extract do local
            extract do capacitance
            extract do coupling
            extract all
            ext2spice lvs
            ext2spice cthresh 0
            ext2spice -o @OUT@
            puts "GRAVIK-EXTRACTED"
        }]" extract_$rc.log]
        check_log $log $gds $cell $portsrc
        if {![file exists $out] || ![string match *GRAVIK-EXTRACTED* $log]} {
            error "gravik: RC extraction ($rc) of $cell wrote no netlist"
        }
        return $out
    }

    # Read the capacitors of a netlist's subcircuit: a list of
    # {node1 node2 farads}. Any C line that cannot be read is an error.
    proc read_caps {netlist} {
        set caps {}
        foreach line [logical_lines $netlist] {
            if {![regexp -nocase {^C} $line]} { continue }
            set w [regexp -all -inline {\S+} $line]
            if {[llength $w] < 4} { error "gravik: unreadable capacitor line '$line' in $netlist" }
            lassign $w name n1 n2 v
            lappend caps [list $n1 $n2 [::gravik::util::spice_num $v]]
        }
        return $caps
    }

    # SPICE lines with '+' continuations joined and comments dropped.
    proc logical_lines {file} {
        set out {}
        foreach raw [split [::gravik::util::readfile $file] \n] {
            set l [string trim $raw]
            if {$l eq "" || [string index $l 0] eq "*"} { continue }
            if {[string index $l 0] eq "+"} {
                if {![llength $out]} { error "gravik: continuation line first in $file" }
                lset out end "[lindex $out end] [string range $l 1 end]"
            } else {
                lappend out $l
            }
        }
        return $out
    }

    # Coupling capacitance between net a and net b (sum of all capacitors
    # joining them), in farads.
    proc coupling {caps a b} {
        set s 0.0
        foreach c $caps {
            lassign $c n1 n2 v
            if {($n1 eq $a && $n2 eq $b) || ($n1 eq $b && $n2 eq $a)} { set s [expr {$s + $v}] }
        }
        return $s
    }
    # Total capacitance on net a (every capacitor with one end on a).
    proc total {caps a} {
        set s 0.0
        foreach c $caps {
            lassign $c n1 n2 v
            if {$n1 eq $a || $n2 eq $a} { set s [expr {$s + $v}] }
        }
        return $s
    }
}
