# LVS step: netgen compares the layout's extracted netlist with the
# separately written schematic, using the kit's netgen setup (read where it lies).
# Netgen exits 0 whatever happens, so the verdict is read from its report:
# a pass needs "Circuits match uniquely.", no property error and no
# placeholder (empty) cell. Netgen matches pins by name and passes a
# swapped port order, so each .subckt port list is also compared with the
# order in docs/specification.md (::gravik::cfg ports).
namespace eval ::gravik::lvs {
    namespace export run port_order verdict

    proc setup_file {} {
        set f [file join [::gravik::util::techdir] netgen [::gravik::util::pdk]_setup.tcl]
        if {![file exists $f]} { error "gravik: no netgen setup $f" }
        return $f
    }

    # Run netgen on layout netlist $lay and schematic $sch for $cell.
    # Returns a dict: pass 0/1, reasons {...}, report path.
    proc run {lay sch cell rundir} {
        ::gravik::util::need_tool netgen
        foreach f [list $lay $sch] {
            if {![file exists $f]} { error "gravik: LVS input $f is missing" }
        }
        set rundir [file normalize $rundir]
        file mkdir $rundir
        set rep [file join $rundir $cell.lvs.out]
        set log [file join $rundir netgen.log]
        file delete -force $rep $log
        set rc [catch {exec netgen -batch lvs [list [file normalize $lay] $cell] \
                [list [file normalize $sch] $cell] [setup_file] $rep < /dev/null > $log 2>@1} msg]
        if {![file exists $rep]} { error "gravik: netgen wrote no report ($msg)" }
        set text "[::gravik::util::readfile $log]\n[::gravik::util::readfile $rep]"
        set v [verdict $text]
        set po {}
        foreach f [list $lay $sch] {
            set bad [port_order $f $cell]
            if {$bad ne ""} { lappend po "[file tail $f]: $bad" }
        }
        set reasons [dict get $v reasons]
        foreach p $po { lappend reasons "port order: $p" }
        return [dict create pass [expr {[dict get $v pass] && ![llength $po]}] \
                    reasons $reasons report $rep]
    }

    # Verdict from netgen's text (log and report). Pure: tests feed it text.
    proc verdict {text} {
        set reasons {}
        set lines [split $text \n]
        set final ""
        foreach l $lines {
            if {[regexp {^Circuits match uniquely\.|^Netlists do not match|^Circuits match with symmetries|^Final result:} $l]} {
                set final $l
            }
        }
        if {![regexp -line {^Circuits match uniquely\.$} $text]} {
            lappend reasons "netgen did not report 'Circuits match uniquely.'"
        }
        if {[regexp -line {^Netlists do not match} $text]} {
            lappend reasons "netgen: Netlists do not match"
        }
        if {[regexp -nocase -line {property error|Property errors were found|There were property errors} $text]} {
            lappend reasons "netgen reported property errors"
        }
        if {[regexp -line {[Mm]ismatch.*propert|Parameter mismatch} $text]} {
            lappend reasons "netgen reported a parameter mismatch"
        }
        # Netgen makes a placeholder for every subcircuit it has no
        # definition of. The kit's devices of the specification (X lines
        # of sky130_fd_pr__<device>) are such placeholders by design: the
        # kit's setup gives them pin and property rules, and netgen
        # compares their W and L. Any other placeholder is a missing cell.
        set devices [lmap d [::gravik::cfg devices] {string cat sky130_fd_pr__ $d}]
        set undefined ""
        foreach l $lines {
            if {[regexp {^Call to undefined subcircuit (\S+)} $l -> undefined]} {
                if {$undefined ni $devices} {
                    lappend reasons "netgen: placeholder for undefined subcircuit $undefined"
                }
                continue
            }
            if {[regexp {cell (\S+) is a placeholder} $l -> c]} {
                if {$c ni $devices} { lappend reasons "netgen: $c is a placeholder" }
                continue
            }
            if {[regexp -nocase {placeholder|has no contents|is a black box} $l] &&
                    ![string match "Creating placeholder cell definition.*" $l]} {
                lappend reasons "netgen: [string trim $l]"
            }
        }
        if {[regexp -line {^(Error|ERROR)} $text]} {
            lappend reasons "netgen printed an error"
        }
        if {![regexp -line {^Final result:} $text]} {
            lappend reasons "netgen's report has no 'Final result' line"
        }
        return [dict create pass [expr {![llength $reasons]}] reasons $reasons]
    }

    # "" when the .subckt port list of $cell in $netlist equals the
    # specification's, else a description of the difference.
    proc port_order {netlist cell} {
        set want [::gravik::cfg ports $cell]
        set have [::gravik::sim::subckt_ports $netlist $cell]
        if {$have eq $want} { return "" }
        return "ports {$have}, specification {$want}"
    }
}
