# Known-good controls, extraction: each of the kit's hd cells (tests/cases/
# known_good/controls.tcl), copied from the kit's GDS, extracted by Magic
# for LVS and at the three RC styles with its port order from the kit's
# CDL (::gravik::signoff::extracted), through the extraction gate
# (::gravik::signoff::extraction). Every one must pass; a missing or
# garbled input must make the gate fail.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases known_good controls.tcl]

set B [dict create]
foreach {cell what} $::kg::cells {
    set d [::kg::rundir extract $cell]
    if {[catch {
        set sch [::kg::schematic $cell $d]
        dict set B $cell [dict create sch $sch ports [::gravik::sim::subckt_ports $sch $cell] \
            b [::gravik::signoff::extracted [::kg::cell_gds $cell $d] $cell $d $sch]]
    } msg]} { dict set B $cell error $msg }
}
# the extraction dict of a control with one parasitic netlist replaced
proc with {c rc f} { dict set c b netlists $rc $f; dict get $c b }
proc ctl {cell} {
    if {[dict exists $::B $cell error]} { error "extracting $cell failed: [dict get $::B $cell error]" }
    return [dict get $::B $cell]
}

foreach {cell what} $::kg::cells {
    test kg-ext-$cell "extraction: the kit's $cell ($what), for LVS and at every RC style" -body {
        set c [ctl $cell]
        set r [::gravik::signoff::extraction [dict get $c b] $cell [dict get $c ports]]
        ::kg::record $cell "extraction (Magic: LVS, [join [::gravik::cfg margin rc_styles] {, }])" [dict get $r pass] [dict get $r detail]
        dict get $r pass
    } -result 1
}

# inputs removed or garbled
set cell sky130_fd_sc_hd__inv_1
set ed [::kg::rundir extract errors]
test kg-ext-err-nogds "the kit cell's GDS removed is an error" -body {
    ::gravik::signoff::extracted [file join $ed nokit.gds] $cell [file join $ed nogds] [dict get [ctl $cell] sch]
} -returnCodes error -match glob -result {*no GDS*}
test kg-ext-err-cut "the kit cell's GDS cut short is an error (Magic's read errors are read)" -body {
    set cut [::kg::truncated [dict get [ctl $cell] b gds] [file join $ed cut.gds]]
    ::gravik::signoff::extracted $cut $cell [file join $ed cut] [dict get [ctl $cell] sch]
} -returnCodes error -match glob -result {gravik: *}
test kg-ext-err-noportsrc "the port-order file removed is an error" -body {
    ::gravik::signoff::extracted [dict get [ctl $cell] b gds] $cell [file join $ed noport] [file join $ed nokit.spice]
} -returnCodes error -match glob -result {*no port-order file*}
test kg-ext-err-capline "a parasitic netlist with a capacitor line garbled is an error" -body {
    set c [ctl $cell]
    set nl [dict get $c b netlists nom]
    set f [::gravik::util::writefile [file join $ed garbled nom.spice] [regsub {\nC0 \S+ \S+ \S+} [::gravik::util::readfile $nl] "\nC0 A Y nokit"]]
    ::gravik::signoff::extraction [with $c nom $f] $cell [dict get $c ports]
} -returnCodes error -match glob -result {*cannot read number 'nokit'*}
test kg-ext-err-nonetlist "a parasitic netlist removed is an error" -body {
    set c [ctl $cell]
    ::gravik::signoff::extraction [with $c hrhc [file join $ed none.spice]] $cell [dict get $c ports]
} -returnCodes error -match glob -result {*no netlist*}
test kg-ext-err-port "a parasitic netlist whose ports differ fails" -body {
    set c [ctl $cell]
    set nl [dict get $c b netlists lrlc]
    set t [::gravik::util::readfile $nl]
    set p [dict get $c ports]
    set f [::gravik::util::writefile [file join $ed port lrlc.spice] [string map [list ".subckt $cell $p" ".subckt $cell [lrange $p 0 end-1]"] $t]]
    set r [::gravik::signoff::extraction [with $c lrlc $f] $cell $p]
    list [dict get $r pass] [string match "lrlc: ports *" [dict get $r detail]]
} -result {0 1}
test kg-ext-err-nocap "a parasitic netlist without its capacitors fails (no capacitance on a port)" -body {
    set c [ctl $cell]
    set nl [dict get $c b netlists nom]
    set f [::gravik::util::writefile [file join $ed nocap nom.spice] [regsub -all -line {^C.*$} [::gravik::util::readfile $nl] ""]]
    set r [::gravik::signoff::extraction [with $c nom $f] $cell [dict get $c ports]]
    list [dict get $r pass] [string match "nom: no capacitance on *" [dict get $r detail]]
} -result {0 1}
test kg-ext-err-nodevice "a parasitic netlist that lost a device fails" -body {
    set c [ctl $cell]
    set nl [dict get $c b netlists hrhc]
    set f [::gravik::util::writefile [file join $ed nodev hrhc.spice] [regsub -line {^X1 .*$} [::gravik::util::readfile $nl] ""]]
    set r [::gravik::signoff::extraction [with $c hrhc $f] $cell [dict get $c ports]]
    list [dict get $r pass] [dict get $r detail]
} -result {0 {hrhc: 1 devices, the LVS netlist 2}}

gravik_test_done
cleanupTests
