# Gate 8: the routed sky130hs block (block/block.v) and its sign-off on the
# merged GDS: Magic DRC, the KLayout deck sky130A_mr.drc, and LVS with Magic
# extraction and netgen. Build output goes to build/block/.
#
#   ::gravik::block::flow ?variant?        run ORFS once (cached by inputs)
#   ::gravik::block::signoff ?variant?     flow + DRC (both tools) + LVS
#   ::gravik::block::drc_magic gds top dir / drc_klayout gds top dir
#   ::gravik::block::lvs gds netlist top dir
#
# variant: "gravik" (the real cell) or "hs" (each gate an hs a311o_1, for
# developing the flow before the cell's views exist); "auto" picks gravik
# when all the cell's views are there.
namespace eval ::gravik::block {
    variable top gravik_block
    variable cell gravik__and3or3_1
    # instances written in block/block.v (the flow may add none and drop none)
    variable instances {ib_a ib_b ib_c ib_e ib_ct ib_dis g0 g1 g2 g3 ob_0 ob_1 ob_2 ob_3}
    variable num_cores 3
    variable or_seed 42
}

proc ::gravik::block::src_dir {} { return [file join $::gravik::root block] }

# The cell's views, made by other steps.
proc ::gravik::block::cell_views {} {
    variable cell
    set r $::gravik::root
    return [dict create \
        lef  [file join $r views lef $cell.lef] \
        gds  [file join $r build cells $cell $cell.gds] \
        lib  [file join $r views lib ${cell}__tt_027C_1v80.lib] \
        spice [file join $r labs and3or3 $cell.spice]]
}
proc ::gravik::block::cell_ready {} {
    dict for {k f} [cell_views] { if {![file exists $f]} { return 0 } }
    return 1
}
proc ::gravik::block::variant {{v auto}} {
    if {$v eq "auto"} { return [expr {[cell_ready] ? "gravik" : "hs"}] }
    if {$v ni {gravik hs}} { error "gravik: unknown block variant '$v'" }
    return $v
}

# ---------------------------------------------------------------- platform
# Copy the sky130hs platform to build/block/platform and give it the layer
# map of the sky130hd .lyt (routing on 68-72/20, pins on /16, labels on /5).
# The stock sky130hs .lyt makes the merge write routing to layers that
# neither DRC deck knows; check_layers below fails such a GDS.
proc ::gravik::block::setup_platform {{dest ""}} {
    if {$dest eq ""} { set dest [file join [::gravik::build_dir block] platform] }
    set src [file join [::gravik::util::flow_home] platforms sky130hs]
    set hd [file join [::gravik::util::flow_home] platforms sky130hd sky130hd.lyt]
    foreach f [list $src $hd] {
        if {![file exists $f]} { error "gravik: no $f" }
    }
    file delete -force $dest
    file mkdir [file dirname $dest]
    file copy $src $dest
    set lyt [::gravik::util::readfile $hd]
    set n [regsub -all {sky130hd} $lyt sky130hs lyt]
    if {$n < 2} { error "gravik: $hd does not name sky130hd where expected" }
    foreach want {{<routing-datatype-string>20<} {<special-routing-datatype-string>20<}
                  {<special-pins-datatype-string>16<}} {
        if {[string first $want $lyt] < 0} { error "gravik: $hd lacks $want" }
    }
    ::gravik::util::writefile [file join $dest sky130hs.lyt] $lyt
    return $dest
}

# ---------------------------------------------------------------- SDC
# The block's constraints, from the block values of gravik/config.tcl.
proc ::gravik::block::sdc_text {} {
    set c [dict create]
    foreach k {clock_period_ns input_delay_ns output_delay_ns derate_early
               derate_late max_transition_ns max_capacitance_pf} {
        dict set c $k [::gravik::cfg block $k]
    }
    dict with c {
        return [join [list \
            "# Written by ::gravik::block::sdc_text from gravik/config.tcl (block ...)." \
            "# Units are those of the hs Liberty: ns and pF." \
            "create_clock -name vclk -period $clock_period_ns" \
            "set_input_delay $input_delay_ns -clock vclk \[all_inputs\]" \
            "set_output_delay $output_delay_ns -clock vclk \[all_outputs\]" \
            "set_timing_derate -early $derate_early" \
            "set_timing_derate -late $derate_late" \
            "set_max_transition $max_transition_ns \[current_design\]" \
            "set_max_capacitance $max_capacitance_pf \[current_design\]" \
            ""] \n]
    }
}

# ---------------------------------------------------------------- flow
proc ::gravik::block::run_dir {variant} {
    return [::gravik::build_dir block $variant]
}
proc ::gravik::block::results_dir {variant} {
    variable top
    return [file join [run_dir $variant] results sky130hs $top base]
}
proc ::gravik::block::sha {args} {
    set out [exec sha256sum {*}$args]
    set h {}
    foreach line [split $out \n] { if {$line ne ""} { lappend h [lindex $line 0] } }
    return $h
}

# The environment the flow reads (block/config.mk) for one variant.
proc ::gravik::block::flow_env {variant platform sdc} {
    variable or_seed
    set env [dict create \
        GRAVIK_BLOCK_PLATFORM $platform \
        GRAVIK_BLOCK_SRC [src_dir] \
        GRAVIK_BLOCK_SDC $sdc \
        GRAVIK_BLOCK_TAP_CELL [::gravik::cfg template tap_cell] \
        GRAVIK_BLOCK_FILL_CELLS [::gravik::cfg template fill_cells] \
        GRAVIK_BLOCK_OR_SEED $or_seed \
        GRAVIK_BLOCK_DEFINES "" GRAVIK_BLOCK_LEFS "" GRAVIK_BLOCK_LIBS "" GRAVIK_BLOCK_GDS ""]
    if {$variant eq "hs"} {
        dict set env GRAVIK_BLOCK_DEFINES -DGRAVIK_HS_ONLY
    } else {
        set v [cell_views]
        dict for {k f} $v {
            if {![file exists $f]} { error "gravik: the block needs the cell's $k view $f" }
        }
        dict set env GRAVIK_BLOCK_LEFS [dict get $v lef]
        dict set env GRAVIK_BLOCK_LIBS [dict get $v lib]
        dict set env GRAVIK_BLOCK_GDS [dict get $v gds]
    }
    return $env
}

# Run the flow for a variant unless build/block/<variant> already holds a
# finished run of the same inputs (block/*, the SDC, the cell's views, the
# platform's files). Returns a dict: dir results gds odb reused seconds.
proc ::gravik::block::flow {{variant auto} {force 0}} {
    variable num_cores
    variable top
    set variant [variant $variant]
    set dir [run_dir $variant]
    set sdc_text [sdc_text]
    set inputs [lsort [glob -directory [src_dir] *]]
    if {$variant eq "gravik"} {
        foreach k {lef gds lib} { lappend inputs [dict get [cell_views] $k] }
    }
    set hs [file join [::gravik::util::flow_home] platforms sky130hs]
    set hd_lyt [file join [::gravik::util::flow_home] platforms sky130hd sky130hd.lyt]
    lappend inputs {*}[lsort [glob -directory $hs -type f *]] $hd_lyt
    set key [list variant $variant seed [set ::gravik::block::or_seed] \
        sdc $sdc_text files [sha {*}$inputs]]
    set keyfile [file join $dir flow.key]
    set res [results_dir $variant]
    set gds [file join $res 6_final.gds]
    set odb [file join $res 6_final.odb]
    if {!$force && [file exists $keyfile] && [file exists $gds] && [file exists $odb]
            && [::gravik::util::readfile $keyfile] eq $key} {
        return [dict create dir $dir results $res gds $gds odb $odb reused 1 seconds 0 variant $variant]
    }
    # a fresh run folder each time
    file delete -force $dir
    file mkdir $dir
    set platform [setup_platform [file join $dir platform]]
    set sdc [::gravik::util::writefile [file join $dir $top.sdc] $sdc_text]
    set env [flow_env $variant $platform $sdc]
    ::gravik::util::need_tool make
    set saved [array get ::env]
    dict for {k v} $env { set ::env($k) $v }
    set cwd [pwd]
    set t0 [clock milliseconds]
    cd $dir
    try {
        set rc [catch {exec make -f [file join [::gravik::util::flow_home] Makefile] \
            DESIGN_CONFIG=[file join [src_dir] config.mk] WORK_HOME=. \
            NUM_CORES=$num_cores finish < /dev/null > flow.log 2>@1} msg]
    } finally {
        cd $cwd
        foreach k [dict keys $env] { unset -nocomplain ::env($k) }
        array set ::env $saved
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc} {
        set log [::gravik::util::readfile [file join $dir flow.log]]
        error "gravik: block flow failed after $secs s ($msg):\n[string range $log end-3000 end]"
    }
    foreach f [list $gds $odb] {
        if {![file exists $f]} { error "gravik: block flow made no $f" }
    }
    ::gravik::util::writefile [file join $dir flow.seconds] $secs
    ::gravik::util::writefile $keyfile $key
    return [dict create dir $dir results $res gds $gds odb $odb reused 0 seconds $secs variant $variant]
}

# ---------------------------------------------------------------- netlists
# The flow's final netlist with power pins: openroad write_verilog
# -include_pwr_gnd of 6_final.odb.
proc ::gravik::block::final_netlist {odb out} {
    if {![file isfile $odb]} { error "gravik: no routed database $odb" }
    ::gravik::util::need_tool openroad
    set dir [file dirname $out]
    file mkdir $dir
    set tcl [::gravik::util::writefile [file join $dir write_pwr_netlist.tcl] [join [list \
        "read_db [list [file normalize $odb]]" \
        "write_verilog -include_pwr_gnd [list [file normalize $out]]" \
        "exit" ""] \n]]
    file delete $out
    set log [file join $dir write_pwr_netlist.log]
    if {[catch {exec openroad -no_init -no_splash -exit $tcl < /dev/null > $log 2>@1} msg]} {
        error "gravik: openroad could not write $out: $msg (log $log)"
    }
    if {![file exists $out] || [file size $out] == 0} { error "gravik: openroad wrote no $out (log $log)" }
    return $out
}

# Cell masters instantiated in a flat Verilog netlist (module name first).
proc ::gravik::block::netlist_masters {v top} {
    set text [::gravik::util::readfile $v]
    if {![regexp "module\\s+$top\\s*\\(" $text]} { error "gravik: no module $top in $v" }
    set masters {}
    foreach {- m} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+[A-Za-z_\\][^\s(]*\s*\(} $text] {
        if {$m in {module input output inout wire assign}} continue
        lappend masters $m
    }
    return [lsort -unique $masters]
}

# SPICE of hs cells extracted by Magic from the hs GDS (not from a CDL).
proc ::gravik::block::hs_cells_spice {cells dir} {
    set hs [::gravik::util::hs_gds]
    if {![file isfile $hs]} { error "gravik: no hs GDS $hs" }
    file mkdir $dir
    set dir [file normalize $dir]
    set script "gds read [list $hs]\n"
    foreach c $cells {
        append script [string map [list @C@ $c] {
            if {[cellname list exists @C@] eq "0"} {
                puts "GRAVIK_NOCELL @C@"
            } else {
                load @C@
                select top cell
                extract all
                ext2spice lvs
                ext2spice -o @C@.spice
                puts "GRAVIK_DONE @C@"
            }
        }]
    }
    set log [::gravik::drc::magic_run $dir $script magic_hs_cells.out]
    set out ""
    foreach c $cells {
        if {[string first "GRAVIK_NOCELL $c" $log] >= 0} { error "gravik: no cell $c in $hs" }
        if {[string first "GRAVIK_DONE $c" $log] < 0} { error "gravik: Magic did not extract $c (log $dir/magic_hs_cells.out)" }
        set f [file join $dir $c.spice]
        if {![file exists $f]} { error "gravik: Magic wrote no $f" }
        set t [::gravik::util::readfile $f]
        if {![regexp -line "^\\.subckt $c\\M" $t]} { error "gravik: $f has no .subckt $c" }
        append out "* $c: extracted by Magic from $hs\n" $t \n
    }
    return $out
}

# Magic extraction of a GDS (hierarchical, ext2spice lvs). Returns the path
# of the SPICE netlist.
proc ::gravik::block::extract_gds {gds top dir} {
    set gds [::gravik::drc::need_gds $gds]
    file mkdir $dir
    set dir [file normalize $dir]
    set out [file join $dir $top.spice]
    file delete $out
    set script [string map [list @GDS@ [list $gds] @TOP@ $top] {
        gds read @GDS@
        if {[cellname list exists @TOP@] eq "0"} {
            puts "GRAVIK_NOTOP"
        } else {
            load @TOP@
            select top cell
            extract all
            ext2spice lvs
            ext2spice -o @TOP@.spice
            puts "GRAVIK_EXTRACTED"
        }
    }]
    set log [::gravik::drc::magic_run $dir $script magic_extract.out]
    if {[string first GRAVIK_NOTOP $log] >= 0} { error "gravik: no cell $top in $gds" }
    if {[string first GRAVIK_EXTRACTED $log] < 0 || ![file exists $out]} {
        error "gravik: Magic extraction of $gds did not finish (log $dir/magic_extract.out)"
    }
    return $out
}
