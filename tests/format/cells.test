# The cell descriptions (labs/<lab>/cell.tcl, read by gravik/cells.tcl):
# every lab has one and it reads; its files exist; no file under gravik/
# names a cell or a cell's port list (the steps read the descriptions);
# and descriptions with a fault planted are refused.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { set d [file join $::repo build tests cells_format $n]; file mkdir $d; return $d }

test cells-1.1 {every lab folder with a reference script has a description, and each reads} -body {
    set out {}
    foreach d [glob -directory [file join $::repo labs] -type d *] {
        if {![file exists [file join $d reference.tcl]]} continue
        if {![file exists [file join $d cell.tcl]]} { lappend out "[file tail $d]: no cell.tcl"; continue }
        if {[catch {::gravik::cells::read [file join $d cell.tcl]} msg]} { lappend out $msg }
    }
    set out
} -result {}

test cells-1.2 {every file a description names exists in its lab folder} -body {
    set out {}
    foreach c [::gravik::cells::names] {
        foreach k {script stub schematic verilog handout} {
            if {![file exists [::gravik::cells::path $c $k]]} { lappend out "$c $k" }
        }
        if {![file exists [file join $::repo labs [::gravik::cells::get $c lab] check.tcl]]} { lappend out "$c check.tcl" }
    }
    set out
} -result {}

test cells-1.3 {no file under gravik/ holds a cell name or a cell's port list, pin list or input list} -body {
    set needles {}
    foreach c [::gravik::cells::names] {
        lappend needles $c [join [::gravik::cells::ports $c] { }] [join [::gravik::cells::signals $c] { }]
        if {[llength [::gravik::cells::inputs $c]] > 1} { lappend needles [join [::gravik::cells::inputs $c] { }] }
        # the same lists as Tcl would write them in braces or quotes, and
        # as the comma lists of Verilog
        lappend needles [join [::gravik::cells::signals $c] {, }]
    }
    set hits {}
    foreach f [lsort [glob -directory [file join $::repo gravik] *]] {
        set t [::gravik::util::readfile $f]
        foreach n [lsort -unique $needles] {
            if {[string first $n $t] >= 0} { lappend hits "[file tail $f]: $n" }
        }
    }
    set hits
} -result {}

test cells-1.4 {the grep of cells-1.3 finds a planted name: a copy of gravik/ with a cell name in one file} -body {
    set d [rundir grep]
    set t [::gravik::util::readfile [file join $::repo gravik margin.tcl]]
    set f [::gravik::util::writefile [file join $d margin.tcl] "$t\n# gravik__thinv_1\n"]
    string first gravik__thinv_1 [::gravik::util::readfile $f]
} -match glob -result {[0-9]*}

# planted faults in a copy of a description: each must be refused
proc planted {name from to} {
    set t [::gravik::util::readfile [file join $::repo labs thinv cell.tcl]]
    if {[string first $from $t] < 0} { error "no '$from' in the description" }
    set d [rundir plant_$name]
    set f [::gravik::util::writefile [file join $d cell.tcl] [string map [list $from $to] $t]]
    ::gravik::cells::read $f
}
foreach {name from to glob} {
    port_twice   {ports {A VGND VNB VPB VPWR Y}} {ports {A A VGND VNB VPB VPWR Y}} {*named twice*}
    pin_missing  {    Y    {direction output use signal}} {} {*pins*are not the ports*}
    bad_kind     {kind combinational} {kind analog} {*kind 'analog'*}
    bad_group    {group central} {group first} {*group 'first'*}
    bad_device   {devices {nfet_01v8_lvt pfet_01v8_hvt}} {devices {nfet_01v8_lvt nfet_g5v0d10v5}} {*not one of the specification's*}
    no_function  {function {Y !A}} {function {}} {*not every output has a function*}
    bad_arc      {related A out Y} {related Q out Y} {*arc from Q*}
    bad_protocol {protocol {kind static}} {protocol {kind nokit}} {*protocol kind*}
    two_power    {supply {VPWR power VPB nwell VGND ground VNB pwell}} {supply {VPWR power VPB power VGND ground VNB pwell}} {*not one supply pin of role*}
} {
    test cells-2.$name "a description with a planted fault ($name) is refused" -body {
        planted $name $from $to
    } -returnCodes error -match glob -result $glob
}
test cells-2.no_fingers {a crosstalk description without the fixture of its finger kind is refused} -body {
    set t [::gravik::util::readfile [file join $::repo labs and3or3 cell.tcl]]
    set t [regsub -line {^\s*fingers\s+\S+\s*$} $t {}]
    ::gravik::cells::read [::gravik::util::writefile [file join [rundir plant_no_fingers] cell.tcl] $t]
} -returnCodes error -match glob -result {*a crosstalk cell needs 'fingers'*}
test cells-2.bench_nodes {bench nodes: supplies by role, signals by name, in the order given} -body {
    list [::gravik::cells::bench_nodes gravik__thinv_1 {A VGND VNB VPB VPWR Y}] \
         [::gravik::cells::bench_nodes gravik__thinv_1 {Y VPWR VGND A} vgnd]
} -result {{a 0 0 vpwr vpwr y} {y vpwr vgnd a}}
test cells-2.garbled {a description cut short is an error} -body {
    set t [::gravik::util::readfile [file join $::repo labs thinv cell.tcl]]
    set f [::gravik::util::writefile [file join [rundir cut] cell.tcl] [string range $t 0 [expr {[string length $t] / 2}]]]
    ::gravik::cells::read $f
} -returnCodes error -match glob -result {*cell description*}
test cells-2.missing {a missing description is an error} -body {
    ::gravik::cells::read /nonexistent/cell.tcl
} -returnCodes error -match glob -result {*no cell description*}
test cells-2.commands {a description may not run commands (safe interpreter): exec is refused} -body {
    set f [::gravik::util::writefile [file join [rundir exec] cell.tcl] "exec touch [file join [rundir exec] ran]\nset cell {}\n"]
    list [catch {::gravik::cells::read $f}] [file exists [file join [rundir exec] ran]]
} -result {1 0}
test cells-2.unknown {an unknown cell is an error} -body {
    ::gravik::cells::get nokit_cell
} -returnCodes error -match glob -result {*no cell description for 'nokit_cell'*}

# the function evaluator: every input set of each cell, against a truth
# table written here
test cells-3.1 {the AND3-OR3's function over all 32 input sets} -body {
    set out {}
    for {set m 0} {$m < 32} {incr m} {
        lassign [list [expr {$m & 1}] [expr {($m >> 1) & 1}] [expr {($m >> 2) & 1}] [expr {($m >> 3) & 1}] [expr {($m >> 4) & 1}]] a b c ct dis
        set want [expr {$dis ? 0 : ($ct ? ($a || $b || $c) : ($a && $b && $c))}]
        set got [::gravik::cells::logic gravik__and3or3_1 F [dict create A $a B $b C $c Ct $ct Dis $dis]]
        if {$got != $want} { lappend out "$m: $got, want $want" }
    }
    set out
} -result {}
test cells-3.2 {the threshold inverter's function} -body {
    list [::gravik::cells::logic gravik__thinv_1 Y {A 0}] [::gravik::cells::logic gravik__thinv_1 Y {A 1}]
} -result {1 0}
test cells-3.3 {a function with an unread character or juxtaposed AND is refused} -body {
    list [catch {::gravik::cells::eval_function {A+B} {A 1 B 0}}] [catch {::gravik::cells::eval_function {A B} {A 1 B 0}}] \
         [catch {::gravik::cells::eval_function {A&Q} {A 1}}]
} -result {1 1 1}

gravik_test_done
cleanupTests
