# Gate 8: the routed sky130hs block (block/block.v) and its sign-off on the
# merged GDS: Magic DRC, the KLayout deck sky130A_mr.drc, and LVS with Magic
# extraction and netgen. Build output goes to build/block/.
#
#   ::gravik::block::flow ?variant?        run ORFS once (cached by inputs)
#   ::gravik::block::signoff ?variant?     flow + DRC (both tools) + LVS
#   ::gravik::block::drc gds top dir
#   ::gravik::block::lvs gds netlist top dir
#
# The gravik cells of the block are the module names of block/block.v that
# have a cell description (gravik/cells.tcl); this file names none of them:
# their views, ports and schematics come from the descriptions and the view
# paths (cell_views).
#
# variant: "gravik" (the gravik cells) or "hs" (block/block.v under the
# define GRAVIK_HS_ONLY puts an hs cell in place of each gravik cell, for
# developing the flow before the cells' views exist); "auto" picks gravik
# when every view of every gravik cell of the block is there.
namespace eval ::gravik::block {
    variable top gravik_block
    # instances written in block/block.v (the flow may add none and drop none)
    variable instances {ib_a ib_b ib_c ib_e ib_ct ib_dis g0 g1 g2 g3 t0 t1 t2 ob_0 ob_1 ob_2 ob_3}
    variable num_cores 3
    variable or_seed 42
}

# Run a Python script with $PYTHON_EXE (KLayout's module); returns stdout.
# A non-zero exit is an error carrying stderr.
proc ::gravik::block::py {script args} {
    return [::gravik::util::python $script {*}$args]
}

proc ::gravik::block::need_gds {gds} { return [::gravik::drc::need_gds $gds] }

proc ::gravik::block::src_dir {} { return [file join $::gravik::root block] }

# The gravik cells of the block: the module names instantiated in a Verilog
# file (default block/block.v; both branches of its defines) that have a
# cell description, in the order of their first use. A file that uses none
# is an error: the block is there to check them.
proc ::gravik::block::gravik_cells {{v ""}} {
    if {$v eq ""} { set v [file join [src_dir] block.v] }
    if {![file isfile $v]} { error "gravik: no block netlist $v" }
    set text [::gravik::util::readfile $v]
    # comments and attributes are not instances
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    set described [::gravik::cells::names]
    set out {}
    foreach {- m} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_$]*)\s+\\?[A-Za-z_][A-Za-z0-9_$]*\s*\(} $text] {
        if {$m in $described && $m ni $out} { lappend out $m }
    }
    if {![llength $out]} { error "gravik: $v instantiates no cell that has a cell description" }
    return $out
}

# The views of one gravik cell, made by other steps: its LEF, its GDS from
# scripts/build.tcl, its typical-corner Liberty and its schematic.
proc ::gravik::block::cell_views {cell} {
    set r $::gravik::root
    return [dict create \
        lef  [file join $r views lef $cell.lef] \
        gds  [file join $r build cells $cell $cell.gds] \
        lib  [file join $r views lib ${cell}__tt_027C_1v80.lib] \
        schematic [::gravik::cells::path $cell schematic]]
}
# The views of the block's gravik cells that are not there: a list of
# {cell kind path}; empty when the gravik variant can run.
proc ::gravik::block::missing_views {{cells ""}} {
    if {$cells eq ""} { set cells [gravik_cells] }
    set out {}
    foreach c $cells {
        dict for {k f} [cell_views $c] { if {![file exists $f]} { lappend out [list $c $k $f] } }
    }
    return $out
}
proc ::gravik::block::cell_ready {} {
    return [expr {![llength [missing_views]]}]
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

# The routing abstract of a gravik cell that the flow reads, written from
# its LEF into the run folder. The coupling pins of a crosstalk cell (the
# aggressor pins of its description's weights) are combs of 0.14 um
# met1/met2 fingers between fingers of the victim; the router reached them
# off its met2 tracks and left met2 spacing violations at a coupling pin of
# every gate (run of this step with the crosstalk cell's LEF as views/lef
# holds it). So for each coupling pin, only its met2 rectangles wide
# enough for a via2 landing (0.2 um cut plus 0.04 um met2 enclosure each
# side: 0.28 um both ways) and its li1 stay pin shapes; its other met1 and
# met2 rectangles become obstructions. A coupling pin that is not in the LEF
# or has no such landing is an error. A cell without coupling pins (pins
# empty) keeps its LEF as written. The GDS, DRC and LVS are unchanged: the
# merged GDS holds the cell's own layout and the sign-off checks it.
proc ::gravik::block::coupling_pins {cell} {
    if {![::gravik::cells::has $cell weights]} { return {} }
    return [dict keys [::gravik::cells::get $cell weights]]
}
proc ::gravik::block::routing_lef {in out pins {landing 0.28}} {
    if {![file isfile $in]} { error "gravik: no LEF $in" }
    set text [::gravik::util::readfile $in]
    if {![regexp -line {^\s*MACRO\s+\S+} $text]} { error "gravik: $in holds no MACRO" }
    if {![llength $pins]} {
        ::gravik::util::writefile $out $text
        return [dict create lef $out moved 0 pins {}]
    }
    set lines [split $text \n]
    # first pass: pins and their rectangles by layer
    set pin ""; set layer ""; set inport 0
    set rects [dict create]
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} { set inport 0; continue }
        if {[regexp {^\s*PORT\s*$} $line]} { set inport 1; continue }
        if {$inport && [regexp {^\s*END\s*$} $line]} { set inport 0; continue }
        if {$inport && [regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} continue
        if {$inport && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x1 y1 x2 y2]} {
            dict lappend rects $pin [list $layer $x1 $y1 $x2 $y2]
        }
    }
    set keep [dict create]; set moved {}
    foreach p $pins {
        if {![dict exists $rects $p]} { error "gravik: coupling pin $p has no port shapes in $in" }
        set rs [dict get $rects $p]
        set land {}
        foreach r $rs {
            lassign $r l x1 y1 x2 y2
            if {$l eq "met2" && $x2 - $x1 >= $landing - 1e-9 && $y2 - $y1 >= $landing - 1e-9} { lappend land $r }
        }
        if {![llength $land]} { error "gravik: coupling pin $p of $in has no met2 landing of $landing um" }
        foreach r $rs {
            lassign $r l
            if {$l in {met1 met2} && $r ni $land} { lappend moved $r } else { dict lappend keep $p $r }
        }
    }
    if {![llength $moved]} { error "gravik: no coupling pin of $in has a met1 or met2 shape off its landing: nothing to change" }
    # second pass: write the pins that changed from 'keep', add 'moved' to OBS
    set out_lines {}; set pin ""; set inport 0; set skip 0; set obs_done 0
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} { set inport 0 }
        if {[regexp {^\s*PORT\s*$} $line] && [dict exists $keep $pin]} {
            lappend out_lines $line
            set last ""
            foreach r [dict get $keep $pin] {
                lassign $r l x1 y1 x2 y2
                if {$l ne $last} { lappend out_lines "      LAYER $l ;"; set last $l }
                lappend out_lines "        RECT $x1 $y1 $x2 $y2 ;"
            }
            set skip 1
            continue
        }
        if {$skip} {
            if {[regexp {^\s*END\s*$} $line]} { set skip 0; lappend out_lines $line }
            continue
        }
        if {[regexp {^\s*OBS\s*$} $line]} {
            lappend out_lines $line
            foreach l {met1 met2} {
                lappend out_lines "      LAYER $l ;"
                foreach r $moved {
                    lassign $r rl x1 y1 x2 y2
                    if {$rl eq $l} { lappend out_lines "        RECT $x1 $y1 $x2 $y2 ;" }
                }
            }
            set obs_done 1
            continue
        }
        lappend out_lines $line
    }
    if {!$obs_done} { error "gravik: $in has no OBS section" }
    ::gravik::util::writefile $out [join $out_lines \n]
    return [dict create lef $out moved [llength $moved] pins [dict keys $keep]]
}

# The detailed router's own final report: a run that left violations fails.
proc ::gravik::block::route_violations {dir} {
    variable top
    set rpt [file join $dir reports sky130hs $top base 5_route_drc.rpt]
    if {![file exists $rpt]} { error "gravik: the block flow wrote no router report $rpt" }
    set n [regexp -all -line {^violation type:} [::gravik::util::readfile $rpt]]
    if {$n > 0} { error "gravik: the detailed router left $n violations in the block (see $rpt)" }
    return 0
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
        set miss [missing_views]
        if {[llength $miss]} {
            error "gravik: the block needs views of its gravik cells that are not there: [join [lmap m $miss { lassign $m c k f; set s "$c $k $f" }] {; }]"
        }
        set lefs {}; set libs {}; set gdss {}
        foreach c [gravik_cells] {
            set v [cell_views $c]
            lappend lefs [dict get [routing_lef [dict get $v lef] \
                [file join [file dirname $platform] $c.routing.lef] [coupling_pins $c]] lef]
            lappend libs [dict get $v lib]
            lappend gdss [dict get $v gds]
        }
        dict set env GRAVIK_BLOCK_LEFS [join $lefs " "]
        dict set env GRAVIK_BLOCK_LIBS [join $libs " "]
        dict set env GRAVIK_BLOCK_GDS [join $gdss " "]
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
        set miss [missing_views]
        if {[llength $miss]} {
            error "gravik: the block needs views of its gravik cells that are not there: [join [lmap m $miss { lassign $m c k f; set s "$c $k $f" }] {; }]"
        }
        foreach c [gravik_cells] {
            foreach k {lef gds lib} { lappend inputs [dict get [cell_views $c] $k] }
        }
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
        set secs [::gravik::util::readfile [file join $dir flow.seconds]]
        return [dict create dir $dir results $res gds $gds odb $odb reused 1 seconds $secs variant $variant]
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
    route_violations $dir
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

# The instances of block/block.v (variable instances) in a flat Verilog
# netlist: a list of {instance master}, master "missing" for one that the
# netlist does not have.
proc ::gravik::block::instance_masters {v top} {
    variable instances
    set text [::gravik::util::readfile $v]
    if {![regexp "module\\s+$top\\s*\\(" $text]} { error "gravik: no module $top in $v" }
    set found [dict create]
    foreach {- m i} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+\\?([A-Za-z_][^\s(]*)\s*\(} $text] {
        if {$m in {module input output inout wire assign}} continue
        dict set found $i $m
    }
    return [lmap i $instances { list $i [expr {[dict exists $found $i] ? [dict get $found $i] : "missing"}] }]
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
    set log [::gravik::util::magic $dir $script magic_hs_cells.out]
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
    set gds [need_gds $gds]
    file mkdir $dir
    set dir [file normalize $dir]
    set out [file join $dir $top.spice]
    file delete $out
    # The merged GDS keeps a cell's labels but not which of them are ports:
    # read back, every label of a gravik cell on a port layer is a port, so
    # its labelled internal nets would become subcircuit pins. The ports of
    # each gravik cell of the block are those of its description.
    set fix ""
    foreach c [gravik_cells] {
        append fix [string map [list @C@ $c @P@ [list [::gravik::cells::ports $c]]] {
            if {[cellname list exists @C@] ne "0"} {
                load @C@
                select top cell
                set gravik_names {}
                set i [port first]
                while {$i >= 0} { lappend gravik_names [port $i name]; set i [port $i next] }
                foreach n $gravik_names {
                    if {$n ni @P@} {
                        select clear
                        findlabel $n
                        select area label
                        port remove
                        puts "GRAVIK_UNPORT @C@ $n"
                    }
                }
                select clear
            }
        }]
    }
    set script [string map [list @GDS@ [list $gds] @TOP@ $top @FIX@ $fix] {
        gds read @GDS@
        @FIX@
        if {[cellname list exists @TOP@] eq "0"} {
            puts "GRAVIK_NOTOP"
        } else {
            load @TOP@
            select top cell
            # connectivity only: with coupling capacitance on, Magic exports
            # every node near an overlapping neighbour as a subcell port
            # (the labelled internal nets of a gravik cell)
            extract no all
            extract all
            ext2spice lvs
            ext2spice -o @TOP@.spice
            puts "GRAVIK_EXTRACTED"
        }
    }]
    set log [::gravik::util::magic $dir $script magic_extract.out]
    if {[string first GRAVIK_NOTOP $log] >= 0} { error "gravik: no cell $top in $gds" }
    if {[string first GRAVIK_EXTRACTED $log] < 0 || ![file exists $out]} {
        error "gravik: Magic extraction of $gds did not finish (log $dir/magic_extract.out)"
    }
    return $out
}

# netgen on a layout SPICE against the reference: the flow's Verilog with
# power pins plus SPICE files of its cells. netgen exits 0 whatever the
# result, so its report is parsed: a pass is the line "Circuits match
# uniquely." in the comparison of $top, with no property errors, and no
# cell of either side left as a black box (placeholder).
proc ::gravik::block::netgen {layout_spice ref_v ref_spices top dir} {
    ::gravik::util::need_tool netgen
    set setup [file join [::gravik::util::techdir] netgen [::gravik::util::pdk]_setup.tcl]
    foreach f [list $layout_spice $ref_v $setup {*}$ref_spices] {
        if {![file isfile $f]} { error "gravik: LVS input $f is missing" }
        if {[file size $f] == 0} { error "gravik: LVS input $f is empty" }
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set report [file join $dir lvs.report]
    file delete $report
    set script "set l \[readnet spice [list [file normalize $layout_spice]]\]\n"
    set first 1
    foreach s $ref_spices {
        if {$first} {
            append script "set r \[readnet spice [list [file normalize $s]]\]\n"
            set first 0
        } else {
            append script "readnet spice [list [file normalize $s]] \$r\n"
        }
    }
    append script "readnet verilog [list [file normalize $ref_v]] \$r\n"
    append script "lvs \"\$l $top\" \"\$r $top\" [list $setup] [list $report]\n"
    append script "puts GRAVIK_NETGEN_END\n"
    ::gravik::util::writefile [file join $dir netgen.tcl] $script
    set log [file join $dir netgen.log]
    set cwd [pwd]
    cd $dir
    try {
        set rc [catch {exec netgen -batch source [file join $dir netgen.tcl] < /dev/null > $log 2>@1} msg]
    } finally { cd $cwd }
    if {$rc} { error "gravik: netgen failed: $msg (log $log)" }
    return [netgen_verdict $report $log $top]
}

# Read netgen's report and log. Returns {match 0|1 why {...} report R}.
# A match needs: "Final result: Circuits match uniquely.", every comparison
# ending in "Netlists match uniquely." (not "... with property errors"), no
# line about property errors, no mismatch or failed pin matching, and no
# placeholder (black-box) cell except the kit devices of gravik/config.tcl
# (devices), which ext2spice writes as subcircuit calls.
proc ::gravik::block::netgen_verdict {report log top} {
    if {![file exists $log]} { error "gravik: no netgen log $log" }
    set logtext [::gravik::util::readfile $log]
    if {[string first GRAVIK_NETGEN_END $logtext] < 0} {
        error "gravik: netgen did not run to its end (log $log)"
    }
    if {![file exists $report]} { error "gravik: netgen wrote no report $report (log $log)" }
    set text [::gravik::util::readfile $report]
    set why {}
    set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $text]
    if {[llength $finals] != 2} {
        lappend why "[expr {[llength $finals] / 2}] 'Final result' lines in $report, not one"
    } elseif {[string trim [lindex $finals 1]] ne "Circuits match uniquely."} {
        lappend why "final result: [lindex $finals 1]"
    }
    set results [regexp -all -inline -line {^(?:Netlists|Circuits) (?:match|do not match).*$} $text]
    set nresults 0
    foreach r $results {
        if {[string match "Circuits match uniquely." $r]} continue
        incr nresults
        if {$r ne "Netlists match uniquely."} { lappend why "comparison result: $r" }
    }
    if {$nresults == 0} { lappend why "no comparison result in $report" }
    # the top cell is compared: its pin lists and its device classes
    if {![regexp -line "^Device classes $top and $top are equivalent\\.$" $text]} {
        lappend why "no equivalence of $top in $report"
    }
    foreach {f t} [list report $text log $logtext] {
        foreach line [split $t \n] {
            set low [string tolower $line]
            if {[string first "property error" $low] >= 0} { lappend why "$f: $line" }
            if {[string first "do not match" $low] >= 0} { lappend why "$f: $line" }
            if {[string first "failed pin matching" $low] >= 0} { lappend why "$f: $line" }
            if {[string first "mismatch" $low] >= 0} { lappend why "$f: $line" }
            if {[regexp {cell (\S+) is a placeholder} $line -> c] ||
                [regexp {[Cc]ell (\S+) and .* cell (\S+) are black boxes} $line -> c]} {
                if {![kit_device $c]} { lappend why "$f: placeholder cell $c" }
            }
        }
    }
    # netgen names the placeholder it makes in its log only as "Creating
    # placeholder cell definition." after the cell's first use: count them
    # against the kit devices the report lists as black boxes
    set made [regexp -all {Creating placeholder cell definition} $logtext]
    set boxes [lsort -unique [regexp -all -inline {cell \S+ is a placeholder} $text]]
    set kit 0
    foreach b $boxes { if {[kit_device [lindex $b 1]]} { incr kit } }
    if {$made > 2 * $kit} {
        lappend why "netgen made $made placeholder cells for $kit kit devices"
    }
    return [dict create match [expr {![llength $why]}] why [lsort -unique $why] report $report]
}

proc ::gravik::block::kit_device {name} {
    foreach d [::gravik::cfg devices] {
        if {$name eq "sky130_fd_pr__$d"} { return 1 }
    }
    return 0
}

# ---------------------------------------------------------------- GDS audit
# Layers the flow may draw in the top cell: li1..met5 (67..72) drawing 20,
# pin 16, label 5; the prBoundary 235/4. Routing on any other datatype (the
# stock sky130hs .lyt writes it on /0) is seen by neither DRC deck.
proc ::gravik::block::allowed_top_layer {ld} {
    lassign [split $ld /] l d
    if {$l >= 67 && $l <= 72 && $d in {20 16 5}} { return 1 }
    return [expr {$ld eq "235/4"}]
}

# Returns {ok 0|1 why {...} layers {L/D N ...} cells {name state ...}}.
proc ::gravik::block::check_gds {gds top} {
    set gds [need_gds $gds]
    set out [py [file join [src_dir] gds_layers.py] $gds $top]
    set layers [dict create]; set cells [dict create]; set tops ""
    foreach line [split $out \n] {
        if {[regexp {^top (\d+/\d+) (\d+)$} $line -> ld n]} {
            dict set layers $ld $n
        } elseif {[regexp {^cell (\S+) (shapes|empty)$} $line -> c st]} {
            dict set cells $c $st
        } elseif {[regexp {^tops (\d+)$} $line -> tops]} {
        } elseif {[string trim $line] ne ""} {
            error "gravik: unread line from gds_layers.py: '$line'"
        }
    }
    if {$tops eq ""} { error "gravik: gds_layers.py gave no top count for $gds" }
    set why {}
    if {$tops != 1} { lappend why "$tops top cells" }
    foreach l {68 69 70 71 72} {
        if {![dict exists $layers $l/20]} { lappend why "no routing on $l/20 in $top" }
    }
    dict for {ld n} $layers {
        if {![allowed_top_layer $ld]} { lappend why "$n shapes on $ld in $top" }
    }
    if {![dict size $cells]} { lappend why "no cells below $top" }
    dict for {c st} $cells {
        if {$st ne "shapes"} { lappend why "placeholder cell $c (empty)" }
    }
    return [dict create ok [expr {![llength $why]}] why $why layers $layers cells $cells]
}

# ---------------------------------------------------------------- sign-off
# DRC of a routed GDS with both tools: Magic full DRC on the GDS itself, the
# KLayout deck on a copy whose pins (datatype 16) are also on drawing 20.
proc ::gravik::block::drc {gds top dir} {
    set gds [need_gds $gds]
    file mkdir $dir
    set magic [::gravik::drc::magic_full $gds $top [file join $dir magic]]
    set pinned [::gravik::drc::pins_to_drawing $gds [file join $dir klayout [file rootname [file tail $gds]]_pins.gds]]
    set kl [::gravik::drc::klayout $pinned $top [file join $dir klayout]]
    return [dict create magic $magic klayout $kl]
}

# The schematic of a gravik cell (default the one its description names),
# checked: the file is there and its .subckt of the cell has the ports of
# the description in their order. Returns the path.
proc ::gravik::block::reference_schematic {cell {sch ""}} {
    if {$sch eq ""} { set sch [dict get [cell_views $cell] schematic] }
    if {![file isfile $sch]} { error "gravik: no schematic $sch of $cell" }
    set want [::gravik::cells::ports $cell]
    set have [::gravik::sim::subckt_ports $sch $cell]
    if {$have ne $want} {
        error "gravik: the schematic $sch has .subckt $cell with ports {$have}, its description {$want}"
    }
    return $sch
}

# The reference SPICE of the cells in a netlist: hs cells extracted by Magic
# from the hs GDS, each cell that has a description from its schematic,
# whose .subckt must have the ports of the description in their order.
proc ::gravik::block::reference_cells {netlist dir} {
    variable top
    set masters [netlist_masters $netlist $top]
    set described [::gravik::cells::names]
    set hs {}; set files {}
    foreach m $masters {
        if {$m in $described} {
            lappend files [reference_schematic $m]
        } elseif {[string match sky130_fd_sc_hs__* $m]} {
            lappend hs $m
        } else {
            error "gravik: the block netlist $netlist uses cell $m, which has no reference"
        }
    }
    if {![llength $hs]} { error "gravik: no hs cell in $netlist" }
    set f [::gravik::util::writefile [file join $dir hs_cells.spice] [hs_cells_spice $hs [file join $dir hs_cells]]]
    return [linsert $files 0 $f]
}

# The gravik cells in a routed netlist and in the merged GDS against the
# block's: the gravik variant must instantiate every gravik cell of
# block/block.v and no other described cell, and the GDS (gds_cells: the
# cells dict of check_gds) must hold each with shapes; the hs variant has
# none in either. Returns {ok 0|1 why {...} cells {...}}.
proc ::gravik::block::coverage {netlist variant gds_cells} {
    variable top
    set masters [netlist_masters $netlist $top]
    set described [::gravik::cells::names]
    set ours [lmap m $masters { if {$m in $described} { set m } else continue }]
    set want [expr {$variant eq "gravik" ? [gravik_cells] : {}}]
    set why {}
    foreach c $want {
        if {$c ni $ours} { lappend why "no instance of $c in [file tail $netlist]" }
        if {![dict exists $gds_cells $c]} {
            lappend why "no cell $c in the merged GDS"
        } elseif {[dict get $gds_cells $c] ne "shapes"} {
            lappend why "cell $c of the merged GDS is [dict get $gds_cells $c]"
        }
    }
    foreach c $ours { if {$c ni $want} { lappend why "$c in the $variant variant's netlist" } }
    foreach c [dict keys $gds_cells] {
        if {$c in $described && $c ni $want} { lappend why "$c in the $variant variant's GDS" }
    }
    return [dict create ok [expr {![llength $why]}] why $why cells $ours]
}

# LVS of a routed GDS against a Verilog netlist with power pins.
proc ::gravik::block::lvs {gds netlist top dir} {
    set gds [need_gds $gds]
    if {![file isfile $netlist]} { error "gravik: no LVS netlist $netlist" }
    file mkdir $dir
    set dir [file normalize $dir]
    set refs [reference_cells $netlist $dir]
    set lay [extract_gds $gds $top [file join $dir extract]]
    return [netgen $lay $netlist $refs $top [file join $dir netgen]]
}

# Flow + audit + DRC + LVS. Returns a dict; passed is 1 only when the GDS
# audit is clean, both DRC counts are 0 and LVS matches.
proc ::gravik::block::signoff {{variant auto}} {
    variable top
    set t0 [clock milliseconds]
    set flow [flow $variant]
    set variant [dict get $flow variant]
    set dir [file join [dict get $flow dir] signoff]
    file delete -force $dir
    file mkdir $dir
    set gds [dict get $flow gds]
    set audit [check_gds $gds $top]
    set t1 [clock milliseconds]
    set drc [drc $gds $top [file join $dir drc]]
    set t2 [clock milliseconds]
    set netlist [final_netlist [dict get $flow odb] [file join $dir ${top}_pwr.v]]
    set cover [coverage $netlist $variant [dict get $audit cells]]
    set lvs [lvs $gds $netlist $top [file join $dir lvs]]
    set t3 [clock milliseconds]
    set passed [expr {[dict get $audit ok] && [dict get $cover ok] && [dict get $drc magic count] == 0
                      && [dict get $drc klayout count] == 0 && [dict get $lvs match]}]
    set r [dict create variant $variant passed $passed flow $flow audit $audit drc $drc lvs $lvs \
        netlist $netlist coverage $cover gravik_cells [gravik_cells] \
        instances [instance_masters $netlist $top] \
        seconds [dict create flow [dict get $flow seconds] drc [expr {($t2 - $t1) / 1000.0}] \
                     lvs [expr {($t3 - $t2) / 1000.0}] total [expr {($t3 - $t0) / 1000.0}]]]
    ::gravik::util::writefile [file join $dir signoff.txt] [report $r]
    return $r
}

proc ::gravik::block::report {r} {
    set out "gravik block sign-off, variant [dict get $r variant]\n"
    append out "flow: [dict get $r flow gds] (reused [dict get $r flow reused], [dict get $r flow seconds] s)\n"
    append out "instances of block/block.v ([llength [dict get $r instances]]): [join [lmap im [dict get $r instances] { join $im " " }] {, }]\n"
    append out "gravik cells of block/block.v: [join [dict get $r gravik_cells] {, }]\n"
    append out "gravik cells in the routed netlist: [expr {[llength [dict get $r coverage cells]] ? [join [dict get $r coverage cells] {, }] : "none"}]\n"
    append out "gravik cells: [expr {[dict get $r coverage ok] ? "as the variant needs" : [join [dict get $r coverage why] {; }]}]\n"
    append out "GDS audit: [expr {[dict get $r audit ok] ? "clean" : [join [dict get $r audit why] {; }]}]\n"
    append out "Magic DRC: [dict get $r drc magic count] errors\n"
    append out "KLayout DRC: [dict get $r drc klayout count] errors\n"
    append out "LVS: [expr {[dict get $r lvs match] ? "Circuits match uniquely." : [join [dict get $r lvs why] {; }]}]\n"
    append out "seconds: [dict get $r seconds]\n"
    append out "passed: [dict get $r passed]\n"
    return $out
}
