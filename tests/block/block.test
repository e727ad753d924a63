# Gate 8: the routed sky130hs block (block/block.v with four
# gravik__and3or3_1 gates and three gravik__thinv_1 threshold inverters)
# passes DRC with both tools and netgen LVS on the merged GDS. The flow runs
# once per CI run: ::gravik::block::flow keeps its result in
# build/block/gravik, keyed by its inputs, and block_faults.test reuses it.
# The block's gravik cells are the module names of block/block.v that have
# a cell description; block-cells-1 holds the list this file covers.
source [file join [file dirname [info script]] .. testutil.tcl]
if {![namespace exists ::gravik::block]} { source [file join $::repo gravik block.tcl] }

set variant gravik
set so_err ""
if {[catch {::gravik::block::signoff $variant} so]} {
    set so_err $so
    set so {}
}
if {[catch {::gravik::block::gravik_cells} block_cells]} {
    set cells_err $block_cells
    set block_cells {}
    puts "the gravik cells of block/block.v could not be read: $cells_err"
}
puts "block sign-off: [expr {$so_err eq "" ? [::gravik::block::report $so] : "ERROR $so_err"}]"
::gravik::signoff::record block [expr {$so_err eq "" ? [::gravik::block::report $so] : "the block sign-off did not run: $so_err"}]
# a value of the sign-off; a sign-off that did not run fails every test
proc so {args} {
    if {$::so_err ne ""} { error "block sign-off did not run: $::so_err" }
    return [dict get $::so {*}$args]
}
proc res {f} { return [file join [so flow results] $f] }

test block-flow-1 "the flow routed the real cell's block and wrote the merged GDS and database" -body {
    list [so variant] [file exists [so flow gds]] [file exists [so flow odb]] \
        [string match [file join $::repo build block]/* [so flow gds]]
} -result {gravik 1 1 1}

test block-flow-2 "the flow ran on the platform copy under build/block with the hd layer map, the gravik cells placed" -body {
    set lyt [::gravik::util::readfile [file join [so flow dir] platform sky130hs.lyt]]
    set log [::gravik::util::readfile [file join [so flow dir] flow.log]]
    list [regexp {<routing-datatype-string>20<} $lyt] \
        [expr {[string first [file join [so flow dir] platform] $log] >= 0}] \
        [regexp -line {^gravik: set_dont_touch on 17 instances$} $log] \
        [llength [regexp -all -inline -line {^gravik: placed [gt][0-9] at [0-9.]+ [0-9.]+ R0$} $log]]
} -result {1 1 1 7}

# ---- SDC: what the flow read (and wrote back in 6_final.sdc) against the
# block values of gravik/config.tcl
proc sdc_values {text} {
    set v [dict create]
    foreach line [split $text \n] {
        if {[regexp {^create_clock -name (\S+) -period ([0-9.]+)\s*$} $line -> n p]} {
            dict lappend v clock $n $p
        } elseif {[regexp {^set_input_delay ([0-9.]+) -clock \[get_clocks \{vclk\}\] -add_delay \[get_ports \{(\w+)\}\]$} $line -> d p]} {
            dict set v in $p $d
        } elseif {[regexp {^set_output_delay ([0-9.]+) -clock \[get_clocks \{vclk\}\] -add_delay \[get_ports \{(\w+)\}\]$} $line -> d p]} {
            dict set v out $p $d
        } elseif {[regexp {^set_timing_derate -(early|late) ([0-9.]+)$} $line -> w d]} {
            dict set v $w $d
        } elseif {[regexp {^set_max_transition ([0-9.]+) \[current_design\]$} $line -> d]} {
            dict set v max_transition $d
        } elseif {[regexp {^set_max_capacitance ([0-9.]+) \[current_design\]$} $line -> d]} {
            dict set v max_capacitance $d
        } elseif {[regexp {^(#|current_design |\s*$)} $line]} {
        } else {
            error "unread SDC line '$line'"
        }
    }
    return $v
}
proc same {a b} { expr {abs($a - $b) < 1e-9} }

test block-sdc-1 "6_final.sdc holds the clock period, delays, derates and limits of gravik/config.tcl" -body {
    set v [sdc_values [::gravik::util::readfile [res 6_final.sdc]]]
    set bad {}
    lassign [dict get $v clock] name period
    if {[llength [dict get $v clock]] != 2 || ![same $period [::gravik::cfg block clock_period_ns]]} { lappend bad clock }
    if {[lsort [dict keys [dict get $v in]]] ne {a b c ct dis e}} { lappend bad inputs }
    if {[lsort [dict keys [dict get $v out]]] ne {y0 y1 y2 y3}} { lappend bad outputs }
    dict for {p d} [dict get $v in] { if {![same $d [::gravik::cfg block input_delay_ns]]} { lappend bad in_$p } }
    dict for {p d} [dict get $v out] { if {![same $d [::gravik::cfg block output_delay_ns]]} { lappend bad out_$p } }
    foreach {k c} {early derate_early late derate_late max_transition max_transition_ns max_capacitance max_capacitance_pf} {
        if {![dict exists $v $k] || ![same [dict get $v $k] [::gravik::cfg block $c]]} { lappend bad $k }
    }
    set bad
} -result {}

test block-sdc-2 "the SDC given to the flow is the one written from gravik/config.tcl" -body {
    string equal [::gravik::util::readfile [file join [so flow dir] gravik_block.sdc]] [::gravik::block::sdc_text]
} -result 1

# ---- the final netlist with power pins
proc instances {v} {
    set text [::gravik::util::readfile $v]
    set out [dict create]
    foreach {- m i body} [regexp -all -inline {\n\s*(\w+)\s+(\w+)\s*\(([^;]*)\);} $text] {
        if {$m eq "module"} continue
        set pins [dict create]
        foreach {- p n} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] { dict set pins $p $n }
        dict set out $i [list $m $pins]
    }
    return $out
}

test block-netlist-1 "every instance of block.v is in the routed netlist with its master" -body {
    set insts [instances [so netlist]]
    set got {}
    foreach i $::gravik::block::instances {
        lappend got $i [expr {[dict exists $insts $i] ? [lindex [dict get $insts $i] 0] : "missing"}]
    }
    set got
} -result {ib_a sky130_fd_sc_hs__buf_2 ib_b sky130_fd_sc_hs__buf_2 ib_c sky130_fd_sc_hs__buf_2 ib_e sky130_fd_sc_hs__buf_2 ib_ct sky130_fd_sc_hs__buf_2 ib_dis sky130_fd_sc_hs__buf_2 g0 gravik__and3or3_1 g1 gravik__and3or3_1 g2 gravik__and3or3_1 g3 gravik__and3or3_1 t0 gravik__thinv_1 t1 gravik__thinv_1 t2 gravik__thinv_1 ob_0 sky130_fd_sc_hs__buf_2 ob_1 sky130_fd_sc_hs__buf_2 ob_2 sky130_fd_sc_hs__buf_2 ob_3 sky130_fd_sc_hs__buf_2}

test block-report-1 "the sign-off report lists every instance of block.v with its master, as the netlist has it" -body {
    set want {}
    dict for {i mp} [instances [so netlist]] { if {$i in $::gravik::block::instances} { dict set want $i [lindex $mp 0] } }
    list [llength [so instances]] [lsearch -all -index 1 [so instances] missing] \
        [expr {[join [lmap im [so instances] { dict get $want [lindex $im 0] }]] eq [join [lmap im [so instances] { lindex $im 1 }]]}] \
        [regexp -line {^instances of block/block.v \(17\): ib_a sky130_fd_sc_hs__buf_2, .*, t2 gravik__thinv_1, .*ob_3 sky130_fd_sc_hs__buf_2$} [::gravik::block::report $::so]]
} -result {17 {} 1 1}

test block-netlist-2 "the gravik cells are wired as block.v and every power pin is on VDD or VSS" -body {
    set insts [instances [so netlist]]
    set bad {}
    dict for {i mp} $insts {
        lassign $mp m pins
        foreach {p n} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
            if {[dict exists $pins $p] && [dict get $pins $p] ne $n} { lappend bad $i.$p }
        }
        if {[dict exists $pins VPWR] + [dict exists $pins VGND] != 2} { lappend bad $i.power }
    }
    set g {}
    foreach i {g0 g1 g2 g3} {
        set pins [lindex [dict get $insts $i] 1]
        lappend g [lmap p {A B C Ct Dis F} { dict get $pins $p }]
    }
    foreach i {t0 t1 t2 ob_0 ob_1 ob_2 ob_3} {
        set pins [lindex [dict get $insts $i] 1]
        lappend g [lmap p [expr {[string match t* $i] ? {A Y} : {A X}}] { dict get $pins $p }]
    }
    list $bad $g
} -result {{} {{a_i b_i c_i ct_i dis_i f0} {b_i c_i e_i ct_i dis_i f1} {c_i e_i a_i ct_i dis_i f2} {f0 f1 f2 ct_i dis_i f3} {f0 n0} {f1 n1} {f2 n2} {n0 y0} {n1 y1} {n2 y2} {f3 y3}}}

test block-netlist-3 "the only other cells are the taps and fills of gravik/config.tcl" -body {
    set insts [instances [so netlist]]
    set other {}; set taps 0; set fills 0
    dict for {i mp} $insts {
        set m [lindex $mp 0]
        if {$i in $::gravik::block::instances} continue
        if {$m eq [::gravik::cfg template tap_cell]} { incr taps
        } elseif {$m in [::gravik::cfg template fill_cells]} { incr fills
        } else { lappend other $m }
    }
    list [expr {$taps > 0}] [expr {$fills > 0}] [lsort -unique $other]
} -result {1 1 {}}

# ---- the merged GDS and its sign-off
test block-gds-1 "routing is on 68-72/20, no shape of the top on another layer, no empty cell" -body {
    list [so audit ok] [so audit why]
} -result {1 {}}

test block-cells-1 "the gravik cells of block.v, which this file covers: the gates and the threshold inverter" -body {
    ::gravik::block::gravik_cells
} -result {gravik__and3or3_1 gravik__thinv_1}

test block-gds-2 "the merged GDS holds every gravik cell of the block, each with shapes" -body {
    lmap c $block_cells { list $c [expr {[dict exists [so audit cells] $c] ? [dict get [so audit cells] $c] : "missing"}] }
} -result {{gravik__and3or3_1 shapes} {gravik__thinv_1 shapes}}

test block-cells-2 "the routed netlist instantiates every gravik cell of the block and no other" -body {
    list [so coverage ok] [so coverage why] [lsort [so coverage cells]]
} -result {1 {} {gravik__and3or3_1 gravik__thinv_1}}

test block-drc-magic "Magic full DRC of 6_final.gds: 0 errors" -body {
    list [so drc magic count] [so drc magic why]
} -result {0 {}}

test block-drc-klayout "KLayout sky130A_mr.drc on 6_final.gds (pins on /20): 0 errors" -body {
    list [so drc klayout count] [so drc klayout rules] [expr {[so drc klayout categories] > 0}]
} -result {0 {} 1}

test block-lvs "netgen: extracted 6_final.gds against the routed netlist: circuits match uniquely" -body {
    list [so lvs match] [so lvs why]
} -result {1 {}}

test block-signoff "the sign-off verdict" -body { so passed } -result 1

# one row of the gate report for each gravik cell of the block
foreach c $block_cells {
    if {$so_err ne ""} {
        gate_record $c "8 routed block (DRC x2, LVS)" 0 "the block sign-off did not run: $so_err"
        continue
    }
    set n 0
    dict for {i mp} [instances [so netlist]] { if {[lindex $mp 0] eq $c} { incr n } }
    gate_record $c "8 routed block (DRC x2, LVS)" [so passed] \
        "$n instances; Magic [so drc magic count], KLayout [so drc klayout count] errors; LVS [expr {[so lvs match] ? "match" : [join [so lvs why] {; }]}]"
}
if {$so_err eq ""} {
    puts "block times (s): [so seconds]"
}
gravik_test_done
cleanupTests
