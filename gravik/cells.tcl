# Cell descriptions: every lab folder labs/<lab>/ holds cell.tcl, which
# sets the variable `cell` to a dict that the sign-off steps read (the
# steps under gravik/ name no cell and no cell's pins of their own).
#
# Keys of a description (docs/specification.md, "Cell descriptions"):
#   name       the cell's name (the layout's top cell, the .subckt, the
#              LEF macro, the Liberty cell)
#   title      the lab's name in reports
#   kind       crosstalk | combinational | sequential
#   group      the CI group (::gravik::cells::groups): central | sequential | other
#   files      dict: script stub schematic verilog handout -> file in the lab folder
#   ports      the .subckt port order
#   pins       dict pin -> {direction input|output|inout use signal|power|ground}
#   supply     dict supply pin -> power | ground | nwell | pwell
#   devices    the devices the cell draws (of the specification's devices)
#   function   dict output -> Liberty function
#   verilog_function  dict output -> Verilog expression of the model
#   protocol   {kind static} or {kind discharge pin P}: P high resets the
#              cell; the other inputs are low while it is high and rise
#              at most once per evaluation
#   case_pins  the inputs the function gate steps through, in case order
#              (the first pin is the case number's highest bit)
#   arcs       list of Liberty arcs: {related P out O when W sense S type T
#              edges {rise ?fall?} stimulus evaluate|reset|static ?state PINS?}
#   internal   for a crosstalk cell: {victim NET threshold NET}, the
#              labelled internal nets
#   weights    for a crosstalk cell: aggressor pin -> weight
#   k          for a crosstalk cell: the margin function's order
#   fingers    for a crosstalk cell: the coupling fixture of its finger
#              kind (tests/cases/coupling/fixtures.tcl), whose field solve
#              gives the margin table's row at the field-solved coupling
#   margin     how the lab's margin is judged: {kind victim} (the cell's own
#              victim) or {kind trip against CELL input P output O} (this
#              cell's trip against CELL's victim levels)
#   corners    the Liberty corners written to views/lib
#   faults     list of {name N patch P gate G passes Q}: a fixed fault, a
#              patch on copies (tests/cases/P), the gates G that must fail
#              it and the gates Q that must still pass it
#   figures    the figures the lab reports (names, for the reports)
#   kit        the kit cell the lab is measured beside
namespace eval ::gravik::cells {
    namespace export *
    variable cache [dict create]
    variable kinds {crosstalk combinational sequential}
    # CI runs the groups in this order; a group runs only when the ones
    # before it passed
    variable groups {central sequential other}
    variable required {name title kind group files ports pins supply devices function
        verilog_function protocol case_pins arcs margin corners faults figures}
}

# Lab folders that hold a cell description, sorted.
proc ::gravik::cells::labs {{root ""}} {
    if {$root eq ""} { set root $::gravik::root }
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $root labs] */cell.tcl]] {
        lappend out [file tail [file dirname $f]]
    }
    return $out
}

# Read one description file (evaluated in a safe interpreter; lines that
# begin with # inside the dict are comments) and check it. Returns the dict with lab and dir added.
proc ::gravik::cells::read {file} {
    if {![file exists $file]} { error "gravik: no cell description $file" }
    set i [interp create -safe]
    try {
        if {[catch {$i eval [::gravik::util::readfile $file]} msg]} {
            error "gravik: cell description $file: $msg"
        }
        if {![$i eval {info exists cell}]} { error "gravik: $file sets no variable 'cell'" }
        set d [$i eval {set cell}]
    } finally { interp delete $i }
    # comment lines inside the dict's braces are dropped
    set d [join [lsearch -all -inline -not -regexp [split $d \n] {^\s*#}] \n]
    if {[catch {dict size $d}]} { error "gravik: $file: 'cell' is not a dict" }
    dict set d dir [file normalize [file dirname $file]]
    dict set d lab [file tail [file dirname $file]]
    check $d $file
    return $d
}

# Consistency of a description; raises an error naming the first fault.
proc ::gravik::cells::check {d {what description}} {
    variable required; variable kinds; variable groups
    foreach k $required {
        if {![dict exists $d $k]} { error "gravik: $what has no '$k'" }
    }
    set name [dict get $d name]
    if {[dict get $d kind] ni $kinds} { error "gravik: $what: kind '[dict get $d kind]' is not one of $kinds" }
    if {[dict get $d group] ni $groups} { error "gravik: $what: group '[dict get $d group]' is not one of $groups" }
    set ports [dict get $d ports]
    if {[lsort -unique $ports] ne [lsort $ports]} { error "gravik: $what: a port is named twice" }
    if {[lsort [dict keys [dict get $d pins]]] ne [lsort $ports]} {
        error "gravik: $what: pins {[dict keys [dict get $d pins]]} are not the ports {$ports}"
    }
    dict for {p info} [dict get $d pins] {
        if {![dict exists $info direction] || [dict get $info direction] ni {input output inout}} {
            error "gravik: $what: pin $p has no direction input|output|inout"
        }
        if {![dict exists $info use] || [dict get $info use] ni {signal power ground}} {
            error "gravik: $what: pin $p has no use signal|power|ground"
        }
    }
    dict for {p role} [dict get $d supply] {
        if {$p ni $ports} { error "gravik: $what: supply pin $p is not a port" }
        if {$role ni {power ground nwell pwell}} { error "gravik: $what: supply $p role '$role'" }
    }
    foreach role {power ground nwell pwell} {
        if {[llength [lsearch -all -exact [dict values [dict get $d supply]] $role]] != 1} {
            error "gravik: $what: not one supply pin of role $role"
        }
    }
    foreach o [dict keys [dict get $d function]] {
        if {$o ni [outputs $d]} { error "gravik: $what: function of $o, which is not an output" }
    }
    if {[lsort [dict keys [dict get $d function]]] ne [lsort [outputs $d]]} {
        error "gravik: $what: not every output has a function"
    }
    set pk [dict get $d protocol kind]
    if {$pk eq "discharge"} {
        if {[dict get $d protocol pin] ni [inputs $d]} { error "gravik: $what: protocol pin is not an input" }
    } elseif {$pk ne "static"} {
        error "gravik: $what: protocol kind '$pk'"
    }
    if {[lsort [dict get $d case_pins]] ne [lsort [data_inputs $d]]} {
        error "gravik: $what: case_pins {[dict get $d case_pins]} are not the data inputs {[data_inputs $d]}"
    }
    foreach a [dict get $d arcs] {
        foreach k {related out when sense type edges stimulus} {
            if {![dict exists $a $k]} { error "gravik: $what: an arc has no $k" }
        }
        if {[dict get $a related] ni [inputs $d]} { error "gravik: $what: arc from [dict get $a related], not an input" }
        if {[dict get $a out] ni [outputs $d]} { error "gravik: $what: arc to [dict get $a out], not an output" }
        if {[dict get $a stimulus] ni {evaluate reset static}} { error "gravik: $what: arc stimulus [dict get $a stimulus]" }
    }
    foreach dv [dict get $d devices] {
        if {$dv ni [::gravik::cfg devices]} { error "gravik: $what: device $dv is not one of the specification's" }
    }
    foreach f [dict get $d faults] {
        foreach k {name patch gate passes} {
            if {![dict exists $f $k]} { error "gravik: $what: a fault has no $k" }
        }
    }
    if {[dict get $d kind] eq "crosstalk"} {
        foreach k {internal weights k fingers} {
            if {![dict exists $d $k]} { error "gravik: $what: a crosstalk cell needs '$k'" }
        }
        foreach p [dict keys [dict get $d weights]] {
            if {$p ni [inputs $d]} { error "gravik: $what: weight of $p, which is not an input" }
        }
    }
    return 1
}

# Descriptions of every lab: dict name -> description (read once).
proc ::gravik::cells::all {} {
    variable cache
    if {![dict size $cache]} {
        foreach lab [labs] {
            set d [read [file join $::gravik::root labs $lab cell.tcl]]
            if {[dict exists $cache [dict get $d name]]} { error "gravik: two labs describe [dict get $d name]" }
            dict set cache [dict get $d name] $d
        }
    }
    return $cache
}
proc ::gravik::cells::names {} { return [dict keys [all]] }

# The description of a cell, or of a lab (by folder name).
proc ::gravik::cells::get {cell args} {
    set a [all]
    if {![dict exists $a $cell]} {
        dict for {n d} $a { if {[dict get $d lab] eq $cell} { set cell $n; break } }
    }
    if {![dict exists $a $cell]} { error "gravik: no cell description for '$cell'" }
    if {![llength $args]} { return [dict get $a $cell] }
    if {![dict exists $a $cell {*}$args]} { error "gravik: the description of $cell has no [join $args /]" }
    return [dict get $a $cell {*}$args]
}
proc ::gravik::cells::has {cell args} {
    if {[catch {get $cell}]} { return 0 }
    return [dict exists [get $cell] {*}$args]
}
# A file of the lab folder (files: script stub schematic verilog handout).
proc ::gravik::cells::path {cell what} {
    set d [get $cell]
    return [file join [dict get $d dir] [dict get $d files $what]]
}
proc ::gravik::cells::ports {cell} { return [get $cell ports] }
# Cells of a CI group, in lab order.
proc ::gravik::cells::group {g} {
    variable groups
    if {$g ni $groups} { error "gravik: no CI group '$g' ($groups)" }
    set out {}
    dict for {n d} [all] { if {[dict get $d group] eq $g} { lappend out $n } }
    return $out
}

# Pins by direction and use, in port order. d: a description or a cell name.
proc ::gravik::cells::desc {d} { if {[llength $d] == 1} { return [get $d] }; return $d }
proc ::gravik::cells::inputs {d} {
    set d [desc $d]
    return [lmap p [dict get $d ports] {
        if {[dict get $d pins $p direction] eq "input" && [dict get $d pins $p use] eq "signal"} { set p } else continue
    }]
}
proc ::gravik::cells::outputs {d} {
    set d [desc $d]
    return [lmap p [dict get $d ports] {
        if {[dict get $d pins $p direction] eq "output"} { set p } else continue
    }]
}
proc ::gravik::cells::signals {d} {
    set d [desc $d]
    return [lmap p [dict get $d ports] { if {[dict get $d pins $p use] eq "signal"} { set p } else continue }]
}
# The inputs other than the protocol pin.
proc ::gravik::cells::data_inputs {d} {
    set d [desc $d]
    set pp [protocol_pin $d]
    return [lmap p [inputs $d] { if {$p ne $pp} { set p } else continue }]
}
proc ::gravik::cells::protocol_pin {d} {
    set d [desc $d]
    if {[dict get $d protocol kind] eq "discharge"} { return [dict get $d protocol pin] }
    return ""
}
# The supply pin of a role (power ground nwell pwell).
proc ::gravik::cells::supply_pin {d role} {
    set d [desc $d]
    dict for {p r} [dict get $d supply] { if {$r eq $role} { return $p } }
    error "gravik: no supply pin of role $role"
}
# Node a bench ties a supply pin to: "vdd" for power and nwell, "0" for
# ground and pwell; "" for a signal pin.
proc ::gravik::cells::supply_node {d p} {
    set d [desc $d]
    if {![dict exists $d supply $p]} { return "" }
    return [expr {[dict get $d supply $p] in {power nwell} ? "vdd" : "0"}]
}

# The nodes a bench connects an instance's ports to, in the order $ports:
# vpwr for power and nwell pins, $ground for ground and pwell pins, and
# every other port by its own name in lower case.
proc ::gravik::cells::bench_nodes {d ports {ground 0}} {
    set d [desc $d]
    return [lmap p $ports {
        switch -- [supply_node $d $p] {
            vdd { string cat vpwr }
            0 { set ground }
            default { string tolower $p }
        }
    }]
}

# The rest state of the inputs: the protocol pin high, every other input
# low. Returns dict pin -> 0|1.
proc ::gravik::cells::rest_state {d} {
    set d [desc $d]
    set s [dict create]
    foreach p [inputs $d] { dict set s $p [expr {$p eq [protocol_pin $d]}] }
    return $s
}

# Evaluate a Liberty function (operators ! ' & | ^, a space or juxtaposed
# parentheses as AND are not used by the descriptions and are refused) for
# levels: dict pin -> 0|1. Returns 0 or 1.
proc ::gravik::cells::eval_function {expr levels} {
    if {[regexp {[^A-Za-z0-9_!&|^() ]} $expr bad]} { error "gravik: function '$expr': character '$bad' is not read" }
    set out ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\s+} $expr] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {![dict exists $levels $tok]} { error "gravik: function '$expr': no level for $tok" }
            append out [expr {[dict get $levels $tok] ? 1 : 0}]
        } else {
            append out $tok
        }
    }
    if {[regexp {[01)]\s+[01(!]} $out]} { error "gravik: function '$expr': AND by juxtaposition is not read" }
    return [expr "($out) ? 1 : 0"]
}
proc ::gravik::cells::logic {d out levels} {
    set d [desc $d]
    return [eval_function [dict get $d function $out] $levels]
}
