# Each gate, on each cell, given a removed or garbled input: an error or a
# failed gate, never a pass. The inputs are copies of the cell's own
# (reference build, committed views, schematic, Verilog model) with one
# part cut or missing.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {cell n} { set d [file join $::repo build tests garbled $cell $n]; file delete -force $d; file mkdir $d; return $d }
# a copy of $f cut at half its length
proc cut {cell f} {
    set t [::gravik::util::readfile $f]
    ::gravik::util::writefile [file join [rundir $cell cut_[file tail $f]] [file tail $f]] [string range $t 0 [expr {[string length $t] / 2}]]
}
# run a gate; "error" when it raised one, else its pass value
proc outcome {script} {
    if {[catch {uplevel 1 $script} r]} { return error }
    return [dict get $r pass]
}

foreach cell [cells] {
    set b [ref_build $cell]
    test garbled-$cell-lvs-schematic "$cell: LVS against a schematic cut in half fails" -body {
        outcome { ::gravik::signoff::gate lvs $b $cell [rundir $cell lvs] [dict create schematic [cut $cell [::gravik::cells::path $cell schematic]]] }
    } -match regexp -result {^(error|0)$}
    test garbled-$cell-lvs-layout "$cell: LVS of a layout netlist without its devices fails" -body {
        set t [regsub -all -line {^X.*$} [::gravik::util::readfile [dict get $b lvs_netlist]] ""]
        set f [::gravik::util::writefile [file join [rundir $cell lvs_lay] $cell.spice] $t]
        outcome { ::gravik::signoff::lvs [dict replace $b lvs_netlist $f] $cell [::gravik::cells::path $cell schematic] [rundir $cell lvs_lay_run] }
    } -match regexp -result {^(error|0)$}
    test garbled-$cell-drc-gds "$cell: DRC of a GDS cut in half is an error (both tools)" -body {
        set g [cut $cell [dict get $b gds]]
        list [outcome { ::gravik::signoff::drc magic [dict replace $b gds $g] $cell [rundir $cell drc_m] }] \
             [outcome { ::gravik::signoff::drc klayout [dict replace $b gds $g] $cell [rundir $cell drc_k] }]
    } -result {error error}
    test garbled-$cell-function-model "$cell: the function gate with a Verilog model cut in half fails" -body {
        outcome { ::gravik::signoff::function $b $cell [rundir $cell fn] [cut $cell [::gravik::cells::path $cell verilog]] }
    } -match regexp -result {^(error|0)$}
    test garbled-$cell-function-netlist "$cell: the function gate on netlists without their devices fails" -body {
        set nls [dict create]
        dict for {rc nl} [dict get $b netlists] {
            dict set nls $rc [::gravik::util::writefile [file join [rundir $cell fn_nl_$rc] $cell.spice] \
                [regsub -all -line {^X.*$} [::gravik::util::readfile $nl] ""]]
        }
        outcome { ::gravik::signoff::function [dict replace $b netlists $nls] $cell [rundir $cell fn_nl] }
    } -match regexp -result {^(error|0)$}
    test garbled-$cell-margin "$cell: the margin gate without the netlist of one RC style is an error" -body {
        outcome { ::gravik::signoff::margin [dict replace $b netlists [dict remove [dict get $b netlists] lrlc]] $cell [rundir $cell margin] }
    } -result error
    test garbled-$cell-lef "$cell: the LEF gate on the committed LEF cut in half fails" -body {
        outcome { ::gravik::signoff::gate lef $b $cell [rundir $cell lef] [dict create lef [cut $cell [file join $::repo views lef $cell.lef]]] }
    } -match regexp -result {^(error|0)$}
    test garbled-$cell-liberty "$cell: the Liberty gate with a committed Liberty cut in half fails" -body {
        set cn [lindex [::gravik::cells::get $cell corners] 0]
        outcome { ::gravik::signoff::gate liberty $b $cell [rundir $cell lib] [dict create lib:$cn [cut $cell [::gravik::liberty::lib_path $cn $cell]]] }
    } -match regexp -result {^(error|0)$}
    test garbled-$cell-resim "$cell: the re-simulation gate with its Liberty missing is an error" -body {
        set cn [::gravik::cells::get $cell resim corner]
        outcome { ::gravik::signoff::gate resim $b $cell [rundir $cell resim] [dict create lib:$cn /nonexistent/x.lib] }
    } -result error
    test garbled-$cell-xor "$cell: the XOR on a GDS cut in half is an error" -body {
        outcome { ::gravik::signoff::xor [dict replace $b gds [cut $cell [dict get $b gds]]] $cell [rundir $cell xor] }
    } -result error
    test garbled-$cell-extraction "$cell: the extraction gate on a netlist with its ports in another order fails" -body {
        set t [::gravik::util::readfile [dict get $b lvs_netlist]]
        set p [::gravik::cells::ports $cell]
        set sw [lreplace $p 0 0 [lindex $p end]]; set sw [lreplace $sw end end [lindex $p 0]]
        set t [string map [list ".subckt $cell [join $p { }]" ".subckt $cell [join $sw { }]"] $t]
        set f [::gravik::util::writefile [file join [rundir $cell ext] $cell.spice] $t]
        outcome { ::gravik::signoff::extraction [dict replace $b lvs_netlist $f] $cell $p }
    } -result 0
}

gravik_test_done
cleanupTests
