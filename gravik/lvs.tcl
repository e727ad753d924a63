# LVS step: netgen compares the layout's extracted netlist with the
# separately written schematic, using the kit's netgen setup (read where it lies).
# Netgen exits 0 whatever happens, so the verdict is read from its report:
# a pass needs "Circuits match uniquely.", no property error and no
# placeholder (empty) cell other than the kit's devices. Netgen matches
# pins by name and passes a swapped port order, so each .subckt port list
# is also compared with the expected order (for our cells the order in
# docs/specification.md and the cell's description, ::gravik::cells::ports). And every device of both
# netlists must be one the cell may use (for our cells the specification's
# devices, ::gravik::cfg devices).
namespace eval ::gravik::lvs {
    namespace export run port_order verdict kit_schematic setup_devices

    proc setup_file {} {
        set f [file join [::gravik::util::techdir] netgen [::gravik::util::pdk]_setup.tcl]
        if {![file exists $f]} { error "gravik: no netgen setup $f" }
        return $f
    }

    # The devices the kit's netgen setup gives pin and property rules to
    # (its 'lappend devices' lines): netgen compares them as black boxes by
    # their pins, W and L, so a placeholder for one of them is no missing cell.
    proc setup_devices {{setup ""}} {
        if {$setup eq ""} { set setup [setup_file] }
        set out {}
        foreach line [split [::gravik::util::readfile $setup] \n] {
            if {[regexp {^\s*lappend\s+devices\s+(.+)$} $line -> names]} {
                lappend out {*}[regexp -all -inline {\S+} $names]
            }
        }
        if {![llength $out]} { error "gravik: no 'lappend devices' line in the netgen setup $setup" }
        return [lsort -unique $out]
    }

    # The devices of a netlist: the model of every M line and of every X
    # line that calls no subcircuit defined in the file. Returns a sorted
    # list of model names.
    proc device_models {netlist} {
        if {![file exists $netlist]} { error "gravik: no netlist $netlist" }
        set defined {}; set calls {}
        foreach line [::gravik::extract::logical_lines $netlist] {
            set w [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $w 0]]
            if {$first eq ".subckt"} { lappend defined [lindex $w 1]; continue }
            if {![regexp {^[xm]} $first]} continue
            set model ""
            foreach x [lrange $w 1 end] {
                if {[string first = $x] >= 0} break
                set model $x
            }
            if {$model eq ""} { error "gravik: device line without a model in $netlist: $line" }
            lappend calls $model
        }
        set out {}
        foreach m $calls { if {$m ni $defined} { lappend out $m } }
        return [lsort -unique $out]
    }

    # Run netgen on layout netlist $lay and schematic $sch for $cell.
    # opts: ports (the expected .subckt port order; default the
    # description's for $cell), devices (the device models the cell may
    # use; default the specification's devices).
    # Returns a dict: pass 0/1, reasons {...}, report path.
    proc run {lay sch cell rundir {opts {}}} {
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
        if {[dict exists $opts ports]} {
            set want [dict get $opts ports]
        } else {
            set want [::gravik::cells::ports $cell]
        }
        if {[dict exists $opts devices]} {
            set allowed [dict get $opts devices]
        } else {
            set allowed [lmap d [::gravik::cfg devices] {string cat sky130_fd_pr__ $d}]
        }
        set reasons [dict get $v reasons]
        foreach f [list $lay $sch] {
            set bad [port_order $f $cell $want]
            if {$bad ne ""} { lappend reasons "port order: [file tail $f]: $bad" }
            foreach m [device_models $f] {
                if {$m ni $allowed} { lappend reasons "device: [file tail $f] uses $m, not one the cell may use" }
            }
        }
        return [dict create pass [expr {![llength $reasons]}] reasons $reasons report $rep]
    }

    # Verdict from netgen's text (log and report). Pure: tests feed it text.
    # devices: the subcircuits netgen may leave as placeholders (default the
    # kit setup's devices, [setup_devices]); any other is a missing cell.
    proc verdict {text {devices ""}} {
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
        # definition of. The kit's devices (X lines of sky130_fd_pr__<device>)
        # are such placeholders by design: the kit's setup gives them pin and
        # property rules, and netgen compares their W and L. Any other
        # placeholder is a missing cell. Which devices a cell may use is
        # judged apart from this verdict (run, opts devices).
        if {$devices eq ""} { set devices [setup_devices] }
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

    # "" when the .subckt port list of $cell in $netlist equals $want
    # (default the specification's), else a description of the difference.
    proc port_order {netlist cell {want ""}} {
        if {[llength [info level 0]] < 4} { set want [::gravik::cells::ports $cell] }
        set have [::gravik::sim::subckt_ports $netlist $cell]
        if {$have eq $want} { return "" }
        return "ports {$have}, expected {$want}"
    }

    # The kit's CDL view of one cell as a SPICE schematic for netgen and
    # Magic's readspice, written to $out: the CDL's .SUBCKT .. .ENDS of
    # $cell, each M line written as an X line of the kit's device
    # sky130_fd_pr__<model> (the CDL gives the short model name, the kit's
    # SPICE models and Magic's extraction the full one), its W and L and
    # other parameters as they are. A model that the kit's netgen setup
    # does not list, a device line of another kind, a multiplier other than
    # 1, a missing cell or a subcircuit without its .ENDS is an error.
    proc kit_schematic {cdl cell out} {
        if {![file isfile $cdl]} { error "gravik: no CDL file $cdl" }
        set kit [setup_devices]
        set lines [list "* $cell from [file tail $cdl], written by ::gravik::lvs::kit_schematic"]
        set in 0; set ended 0
        foreach l [::gravik::extract::logical_lines $cdl] {
            set w [regexp -all -inline {\S+} $l]
            set first [string toupper [lindex $w 0]]
            if {!$in} {
                if {$first eq ".SUBCKT" && [lindex $w 1] eq $cell} {
                    set in 1
                    lappend lines ".subckt $cell [join [lrange $w 2 end]]"
                }
                continue
            }
            if {$first eq ".ENDS"} { set ended 1; lappend lines ".ends"; break }
            if {$first eq ".SUBCKT"} break
            if {![regexp -nocase {^m} $first] || [llength $w] < 6} {
                error "gravik: $cell in [file tail $cdl]: not a MOS device line: $l"
            }
            set model sky130_fd_pr__[lindex $w 5]
            if {$model ni $kit} { error "gravik: $cell in [file tail $cdl]: device $model is not in the kit's netgen setup" }
            set params [lrange $w 6 end]
            foreach p $params {
                if {[regexp -nocase {^(m|mult)=(.*)$} $p -> k v] && $v != 1} {
                    error "gravik: $cell in [file tail $cdl]: multiplier $p"
                }
                if {[string first = $p] < 0} { error "gravik: $cell in [file tail $cdl]: unread parameter '$p' in: $l" }
            }
            lappend lines "X[string range [lindex $w 0] 1 end] [join [lrange $w 1 4]] $model [join $params]"
        }
        if {!$in} { error "gravik: no .SUBCKT $cell in $cdl" }
        if {!$ended} { error "gravik: .SUBCKT $cell in $cdl has no .ENDS" }
        return [::gravik::util::writefile $out [join $lines \n]\n]
    }
}
