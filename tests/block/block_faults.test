# Gate 8, the other side: the block sign-off fails on a planted fault in a
# copy of the routed GDS (tests/cases/block/plant_fault.py), on a missing
# or garbled input, and on a netgen report that does not say a clean match;
# the steps that read the block's gravik cells (their list from
# block/block.v, their views, routing abstracts and schematics, their
# presence in the routed netlist and GDS) fail on a removed or garbled one.
# Reuses the flow run of block.test (build/block/gravik, keyed by inputs).
source [file join [file dirname [info script]] .. testutil.tcl]
if {![namespace exists ::gravik::block]} { source [file join $::repo gravik block.tcl] }

set variant gravik
set top $::gravik::block::top
set fdir [file join [::gravik::build_dir block] faults]
set plant [file join $::repo tests cases block plant_fault.py]
set setup_err ""
if {[catch {
    file delete -force $fdir
    file mkdir $fdir
    set flow [::gravik::block::flow $variant]
    set gds [dict get $flow gds]
    set netlist [::gravik::block::final_netlist [dict get $flow odb] [file join $fdir ${top}_pwr.v]]
} msg]} { set setup_err $msg }
proc need_setup {} { if {$::setup_err ne ""} { error "block flow did not run: $::setup_err" } }

# a copy of the routed GDS with one planted fault
proc planted {mode} {
    need_setup
    set out [file join $::fdir $mode.gds]
    set said [::gravik::block::py $::plant $mode $::gds $out $::top]
    if {![string match "planted *" $said] || ![file exists $out]} { error "no fault planted: $said" }
    return $out
}

# ---- planted faults
test fault-lvs-via "a removed via in a copy of 6_final.gds: LVS fails" -body {
    set r [::gravik::block::lvs [planted via] $netlist $top [file join $fdir lvs_via]]
    list [dict get $r match] [expr {[llength [dict get $r why]] > 0}]
} -result {0 1}

test fault-drc-met1 "two met1 squares 0.07 um apart in a copy: both DRC tools report met1 spacing" -body {
    set r [::gravik::block::drc [planted met1space] $top [file join $fdir drc_met1]]
    set mwhy [join [dict keys [dict get $r magic why]]]
    list [expr {[dict get $r magic count] > 0}] [string match {*met1.2*} $mwhy] \
        [expr {[dict get $r klayout count] > 0}] [dict exists [dict get $r klayout rules] m1.2]
} -result {1 1 1 1}

test fault-gds-routing0 "routing moved to datatype 0 (the stock sky130hs .lyt): the GDS audit fails, with no routing on /20 and shapes of the top on a layer it refuses" -body {
    set r [::gravik::block::check_gds [planted routing0] $top]
    set refused {}
    foreach w [dict get $r why] {
        if {[regexp "^\\d+ shapes on (\\d+/\\d+) in $top\$" $w -> ld]} { lappend refused $ld }
    }
    list [dict get $r ok] [llength [lsearch -all -glob [dict get $r why] {no routing on *}]] [lsort $refused]
} -result {0 5 {68/0 69/0 70/0 71/0 72/0}}

test fault-lvs-routing0 "routing moved to datatype 0: LVS fails too" -body {
    set r [::gravik::block::lvs [file join $fdir routing0.gds] $netlist $top [file join $fdir lvs_routing0]]
    dict get $r match
} -result 0

# ---- the placement hooks of block/ on the flow's own databases: a copy of
# block/place_gates.tcl with one edit must stop with its error
proc hook_run {name hook odb edit} {
    need_setup
    set src [file join [::gravik::block::src_dir] $hook]
    set text [::gravik::util::readfile $src]
    set new [apply [list {t} $edit] $text]
    if {$edit ne {set t} && $new eq $text} { error "the edit of $hook changed nothing" }
    set d [file join $::fdir hooks $name]
    set copy [::gravik::util::writefile [file join $d $hook] $new]
    set db [file join [dict get $::flow results] $odb]
    if {![file exists $db]} { error "no database $db of the flow run" }
    set drv [::gravik::util::writefile [file join $d run.tcl] [join [list \
        "read_db [list $db]" \
        "if {\[catch {source [list $copy]} m\]} { puts \"GRAVIK_HOOK_ERROR \$m\" } else { puts GRAVIK_HOOK_DONE }" \
        "exit" ""] \n]]
    ::gravik::util::need_tool openroad
    set rc [catch {exec openroad -no_init -no_splash -exit $drv < /dev/null 2>@1} out]
    if {[string first GRAVIK_HOOK_DONE $out] >= 0} {
        return [lsearch -all -inline [split $out \n] {gravik: *}]
    }
    if {[regexp -line {GRAVIK_HOOK_ERROR (.*)$} $out -> m]} { error $m }
    error "openroad did not run $hook: $out"
}
proc place_edit {args} {
    # set one cell's site in gravik_places: name {x y} ...
    set e {}
    foreach {n xy} $args {
        append e [string map [list @N@ $n @XY@ $xy] {
            set t [regsub {(\m@N@ )\{[0-9. ]+\}} $t {\1{@XY@}}]
        }]
    }
    return "$e\nset t"
}

test hooks-place-good "place_gates.tcl on the floorplan: seven gravik cells placed" -body {
    set said [hook_run good place_gates.tcl 2_floorplan.odb {set t}]
    list [llength [lsearch -all $said {gravik: placed *}]] [llength $said]
} -result {7 7}

test hooks-place-strap "a threshold inverter placed on the met4 strap: place_gates.tcl stops" -body {
    hook_run strap place_gates.tcl 2_floorplan.odb [place_edit t0 {18.24 13.32}]
} -returnCodes error -match glob -result {gravik: t0 at 18.24 would be within 0.3 um of the strap at *}

test hooks-place-tap "with the strap check cut out, a threshold inverter on a tap: place_gates.tcl stops" -body {
    hook_run tap place_gates.tcl 2_floorplan.odb "set t \[string map {{foreach s \$straps} {foreach s {}}} \$t\]\n[place_edit t0 {19.20 13.32}]"
} -returnCodes error -match glob -result {gravik: t0 at 19.20 13.32 would overlap TAP_*}

test hooks-place-missing "a cell to place that block.v does not have: place_gates.tcl stops" -body {
    hook_run missing place_gates.tcl 2_floorplan.odb {string map {{t0 {12.48 13.32}} {nokit_t9 {12.48 13.32}}} $t}
} -returnCodes error -match glob -result {gravik: no instance nokit_t9 to place}

test hooks-place-nostraps "no met4 strap found (looked for on met9): place_gates.tcl stops" -body {
    hook_run nostraps place_gates.tcl 2_floorplan.odb {string map {{ne "met4"} {ne "met9"}} $t}
} -returnCodes error -match glob -result {gravik: no met4 straps found *}

# ---- missing inputs
test missing-gds-drc "DRC of a missing GDS is an error" -body {
    ::gravik::block::drc [file join $fdir nothing.gds] $top [file join $fdir drc_missing]
} -returnCodes error -match glob -result {gravik: no GDS file *}

test missing-gds-lvs "LVS of a missing GDS is an error" -body {
    ::gravik::block::lvs [file join $fdir nothing.gds] $netlist $top [file join $fdir lvs_missing]
} -returnCodes error -match glob -result {gravik: no GDS file *}

test missing-gds-audit "the audit of a missing GDS is an error" -body {
    ::gravik::block::check_gds [file join $fdir nothing.gds] $top
} -returnCodes error -match glob -result {gravik: no GDS file *}

test missing-netlist "LVS without the netlist is an error" -body {
    need_setup
    ::gravik::block::lvs $gds [file join $fdir nothing.v] $top [file join $fdir lvs_nonet]
} -returnCodes error -match glob -result {gravik: no LVS netlist *}

test missing-odb "no power netlist from a missing database" -body {
    ::gravik::block::final_netlist [file join $fdir nothing.odb] [file join $fdir nothing_pwr.v]
} -returnCodes error -match glob -result {gravik: no routed database *}

test missing-top "DRC of a GDS without the top cell is an error" -body {
    need_setup
    ::gravik::block::drc $gds not_there [file join $fdir drc_notop]
} -returnCodes error -match glob -result {gravik: no cell not_there *}

# ---- garbled inputs
test garbled-gds-drc "a GDS of junk bytes: DRC is an error" -body {
    set junk [::gravik::util::writefile [file join $fdir junk.gds] [string repeat "not a gds stream " 64]]
    ::gravik::block::drc $junk $top [file join $fdir drc_junk]
} -returnCodes error -match glob -result {gravik: *}

test garbled-gds-lvs "a GDS of junk bytes: LVS is an error" -body {
    need_setup
    ::gravik::block::lvs [file join $fdir junk.gds] $netlist $top [file join $fdir lvs_junk]
} -returnCodes error -match glob -result {gravik: *}

test garbled-netlist-cell "a netlist naming a cell with no reference: LVS is an error" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    set n [regsub {sky130_fd_sc_hs__buf_2 ob_3} $text {nokit_buf ob_3} text]
    if {$n != 1} { error "ob_3 not found in $netlist" }
    set bad [::gravik::util::writefile [file join $fdir badcell.v] $text]
    ::gravik::block::lvs $gds $bad $top [file join $fdir lvs_badcell]
} -returnCodes error -match glob -result {gravik: the block netlist * uses cell nokit_buf, which has no reference}

test garbled-netlist-module "a netlist whose module is not the top: LVS is an error" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    regsub "module $top" $text {module other_block} text
    set bad [::gravik::util::writefile [file join $fdir badmodule.v] $text]
    ::gravik::block::lvs $gds $bad $top [file join $fdir lvs_badmodule]
} -returnCodes error -match glob -result {gravik: no module gravik_block in *}

test garbled-netlist-swap "a netlist with two gate inputs swapped: LVS fails" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    # g3 takes f0 on A; the faulty netlist gives it dis_i there, and f0 on Dis
    set i [string first " g3 (" $text]
    set e [string first ";" $text $i]
    set inst [string range $text $i $e]
    set new [string map {.A(f0) .A(dis_i) .Dis(dis_i) .Dis(f0)} $inst]
    if {$new eq $inst} { error "g3's pins not found in $netlist" }
    set bad [::gravik::util::writefile [file join $fdir swap.v] [string replace $text $i $e $new]]
    dict get [::gravik::block::lvs $gds $bad $top [file join $fdir lvs_swap]] match
} -result 0

test garbled-netlist-swap-thinv "a netlist with a threshold inverter's input and output swapped: LVS fails" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    # t0 takes f0 on A and drives n0; the faulty netlist swaps the two
    set i [string first " t0 (" $text]
    set e [string first ";" $text $i]
    set inst [string range $text $i $e]
    set new [string map {.A(f0) .A(n0) .Y(n0) .Y(f0)} $inst]
    if {$new eq $inst || [string first gravik__thinv_1 [string range $text [expr {$i - 40}] $i]] < 0} {
        error "t0, a gravik__thinv_1 with A f0 and Y n0, not found in $netlist"
    }
    set bad [::gravik::util::writefile [file join $fdir swap_thinv.v] [string replace $text $i $e $new]]
    dict get [::gravik::block::lvs $gds $bad $top [file join $fdir lvs_swap_thinv]] match
} -result 0

test garbled-netlist-instance "a netlist without the instance t2: the report's instance list says it is missing" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    set i [string first " t2 (" $text]
    if {$i < 0} { error "t2 not found in $netlist" }
    set s [string last \n $text $i]
    set e [string first ";" $text $i]
    set bad [::gravik::util::writefile [file join $fdir no_t2.v] [string replace $text $s $e ""]]
    lsearch -all -inline -index 1 [::gravik::block::instance_masters $bad $top] missing
} -result {{t2 missing}}

test garbled-netlist-truncated "a netlist cut in half: LVS is an error or fails" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    set bad [::gravik::util::writefile [file join $fdir half.v] [string range $text 0 [expr {[string length $text] / 2}]]]
    set rc [catch {::gravik::block::lvs $gds $bad $top [file join $fdir lvs_half]} r]
    expr {$rc == 1 || ![dict get $r match]}
} -result 1

# ---- netgen's report: anything short of a clean unique match fails
set good_dir [file join [::gravik::build_dir block] $variant signoff lvs netgen]
proc verdict_of {edit} {
    set rep [file join $::good_dir lvs.report]
    set log [file join $::good_dir netgen.log]
    if {![file exists $rep] || ![file exists $log]} { error "no netgen report of block.test in $::good_dir" }
    set text [::gravik::util::readfile $rep]
    set new [apply [list {t} $edit] $text]
    if {$new eq $text} { error "the edit changed nothing" }
    set f [::gravik::util::writefile [file join $::fdir edited.report] $new]
    dict get [::gravik::block::netgen_verdict $f $log $::gravik::block::top] match
}

test netgen-good "the report of block.test reads as a match" -body {
    set rep [file join $good_dir lvs.report]
    dict get [::gravik::block::netgen_verdict $rep [file join $good_dir netgen.log] $top] match
} -result 1

test netgen-no-final "a report without its 'Final result' line fails" -body {
    verdict_of {regsub -line {^Final result:.*$} $t {}}
} -result 0

test netgen-property "a report with property errors fails, though its final line says a match" -body {
    verdict_of {
        set i [string first "Netlists match uniquely." $t]
        string replace $t $i [expr {$i + 23}] "Netlists match uniquely with property errors."
    }
} -result 0

test netgen-mismatch "a report whose last comparison does not match fails" -body {
    verdict_of {
        set i [string last "Netlists match uniquely." $t]
        string replace $t $i [expr {$i + 23}] "Netlists do not match."
    }
} -result 0

foreach c {gravik__and3or3_1 gravik__thinv_1} {
    test netgen-placeholder-$c "a report with $c as a placeholder fails" -body {
        verdict_of [string map [list @C@ $c] {
            return "Warning: Equate pins:  cell @C@ is a placeholder, treated as a black box.\n$t"
        }]
    } -result 0
}

test netgen-no-report "a missing netgen report is an error" -body {
    ::gravik::block::netgen_verdict [file join $fdir nothing.report] [file join $good_dir netgen.log] $top
} -returnCodes error -match glob -result {gravik: netgen wrote no report *}

test netgen-cut-log "a netgen log that stops before its end is an error" -body {
    set log [::gravik::util::readfile [file join $good_dir netgen.log]]
    set cut [::gravik::util::writefile [file join $fdir cut.log] [string map {GRAVIK_NETGEN_END {}} $log]]
    ::gravik::block::netgen_verdict [file join $good_dir lvs.report] $cut $top
} -returnCodes error -match glob -result {gravik: netgen did not run to its end *}

# ---- the gravik cells of the block: read from block/block.v
proc blockv_copy {name edit} {
    set src [file join [::gravik::block::src_dir] block.v]
    set text [::gravik::util::readfile $src]
    set new [apply [list {t} $edit] $text]
    if {$new eq $text} { error "the edit of block.v changed nothing" }
    return [::gravik::util::writefile [file join $::fdir cells $name.v] $new]
}

test cells-list "the gravik cells of block.v are the gates and the threshold inverter" -body {
    ::gravik::block::gravik_cells
} -result {gravik__and3or3_1 gravik__thinv_1}

test cells-one-dropped "a block.v whose threshold inverters became hs inverters lists only the gates" -body {
    ::gravik::block::gravik_cells [blockv_copy no_thinv {
        regsub -all {gravik__thinv_1 n} $t {sky130_fd_sc_hs__inv_1 n}
    }]
} -result {gravik__and3or3_1}

test cells-none "a block.v with no described cell instantiated (names left only in comments) is an error" -body {
    ::gravik::block::gravik_cells [blockv_copy none {
        regsub -all {(gravik__\w+) n \(} $t {nokit_\1 n (}
    }]
} -returnCodes error -match glob -result {gravik: * instantiates no cell that has a cell description}

test cells-missing-file "a missing block.v is an error" -body {
    ::gravik::block::gravik_cells [file join $fdir cells nothing.v]
} -returnCodes error -match glob -result {gravik: no block netlist *}

# ---- the views of the gravik cells: a copy of the project's block/ and
# views in a scratch root, one view removed
proc scratch_root {name drop_cell drop_kind} {
    ::gravik::cells::names
    set r [file join $::fdir roots $name]
    file delete -force $r
    file mkdir $r
    file copy [::gravik::block::src_dir] [file join $r block]
    foreach c [::gravik::block::gravik_cells] {
        dict for {k f} [::gravik::block::cell_views $c] {
            if {$k eq "schematic"} continue
            set rel [string range $f [string length $::gravik::root/] end]
            set to [file join $r $rel]
            file mkdir [file dirname $to]
            if {[file exists $f]} { file copy $f $to } else { ::gravik::util::writefile $to "placeholder of a view for $name\n" }
        }
    }
    set gone [file join $r [string range [dict get [::gravik::block::cell_views $drop_cell] $drop_kind] [string length $::gravik::root/] end]]
    if {![file exists $gone]} { error "no $gone to remove" }
    file delete $gone
    return $r
}
proc in_root {r script} {
    set saved $::gravik::root
    set ::gravik::root $r
    try { uplevel 1 $script } finally { set ::gravik::root $saved }
}

test views-missing-lef "no LEF of the threshold inverter: the gravik variant's flow environment is an error" -body {
    set r [scratch_root no_lef gravik__thinv_1 lef]
    in_root $r {
        set missing [::gravik::block::missing_views]
        set rc [catch {::gravik::block::flow_env gravik [file join $r platform] [file join $r x.sdc]} msg]
    }
    list [lsearch -inline -index 1 [lmap m $missing { lrange $m 0 1 }] lef] $rc [string match {*not there:*gravik__thinv_1 lef *views/lef/gravik__thinv_1.lef*} $msg]
} -result {{gravik__thinv_1 lef} 1 1}

test views-missing-gds "no GDS of the gate: the gravik variant's flow is an error before ORFS runs, and auto picks hs" -body {
    set r [scratch_root no_gds gravik__and3or3_1 gds]
    in_root $r {
        set rc [catch {::gravik::block::flow gravik} msg]
        set auto [::gravik::block::variant auto]
        set ran [file exists [file join $r build block gravik flow.log]]
    }
    list $rc [string match {*not there:*gravik__and3or3_1 gds *build/cells/gravik__and3or3_1/gravik__and3or3_1.gds*} $msg] $auto $ran
} -result {1 1 hs 0}

test env-hs "the hs variant's flow environment: the define, and no view of a gravik cell" -body {
    set fenv [::gravik::block::flow_env hs [file join $fdir env_hs platform] [file join $fdir env_hs x.sdc]]
    lmap k {GRAVIK_BLOCK_DEFINES GRAVIK_BLOCK_LEFS GRAVIK_BLOCK_LIBS GRAVIK_BLOCK_GDS} { dict get $fenv $k }
} -result {-DGRAVIK_HS_ONLY {} {} {}}

test env-gravik "the gravik variant's flow environment: a routing LEF, the tt Liberty and the GDS of each gravik cell" -body {
    set fenv [::gravik::block::flow_env gravik [file join $fdir env_gravik platform] [file join $fdir env_gravik x.sdc]]
    list [dict get $fenv GRAVIK_BLOCK_DEFINES] \
        [lmap f [dict get $fenv GRAVIK_BLOCK_LEFS] { file tail $f }] \
        [lmap f [dict get $fenv GRAVIK_BLOCK_LIBS] { file tail $f }] \
        [lmap f [dict get $fenv GRAVIK_BLOCK_GDS] { file tail $f }]
} -result {{} {gravik__and3or3_1.routing.lef gravik__thinv_1.routing.lef} {gravik__and3or3_1__tt_027C_1v80.lib gravik__thinv_1__tt_027C_1v80.lib} {gravik__and3or3_1.gds gravik__thinv_1.gds}}

# ---- the routing abstract
set xlef [dict get [::gravik::block::cell_views gravik__and3or3_1] lef]
test routing-pins "the coupling pins come from the descriptions' weights: the gate's, none for the inverter" -body {
    list [::gravik::block::coupling_pins gravik__and3or3_1] [::gravik::block::coupling_pins gravik__thinv_1]
} -result {{A B C Ct} {}}

test routing-lef-good "the gate's LEF: its coupling pins keep their landings, their other met1/met2 become OBS" -body {
    set r [::gravik::block::routing_lef $xlef [file join $fdir lef good.lef] [::gravik::block::coupling_pins gravik__and3or3_1]]
    list [lsort [dict get $r pins]] [expr {[dict get $r moved] > 0}]
} -result {{A B C Ct} 1}

test routing-lef-none "a cell without coupling pins: the routing abstract is its LEF as written" -body {
    set r [::gravik::block::routing_lef $xlef [file join $fdir lef asis.lef] {}]
    list [dict get $r moved] [string equal [::gravik::util::readfile [dict get $r lef]] [::gravik::util::readfile $xlef]]
} -result {0 1}

test routing-lef-no-landing "a coupling pin without a met2 landing is an error" -body {
    # pin A's met2 rectangles of 0.28 um or more both ways removed
    set out {}; set pin ""; set layer ""; set n 0
    foreach line [split [::gravik::util::readfile $xlef] \n] {
        regexp {^\s*PIN\s+(\S+)} $line -> pin
        regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer
        if {$pin eq "A" && $layer eq "met2" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]
                && $x2 - $x1 >= 0.28 && $y2 - $y1 >= 0.28} { incr n; continue }
        lappend out $line
    }
    if {!$n} { error "no landing of pin A found in $xlef" }
    set bad [::gravik::util::writefile [file join $fdir lef no_landing.lef] [join $out \n]]
    ::gravik::block::routing_lef $bad [file join $fdir lef no_landing.routing.lef] {A B C Ct}
} -returnCodes error -match glob -result {gravik: coupling pin A of * has no met2 landing of 0.28 um}

test routing-lef-nothing "coupling pins that are their landings alone: nothing to change, an error" -body {
    set lef [::gravik::util::writefile [file join $fdir lef landing_only.lef] [join {
        "MACRO nokit_cell"
        "  PIN P"
        "    PORT"
        "      LAYER met2 ;"
        "        RECT 0.000 0.000 0.300 0.300 ;"
        "    END"
        "  END P"
        "  OBS"
        "  END"
        "END nokit_cell" ""} \n]]
    ::gravik::block::routing_lef $lef [file join $fdir lef landing_only.routing.lef] {P}
} -returnCodes error -match glob -result {gravik: no coupling pin of * has a met1 or met2 shape off its landing: nothing to change}

test routing-lef-no-pin "a coupling pin that the LEF does not have is an error" -body {
    ::gravik::block::routing_lef $xlef [file join $fdir lef no_pin.lef] {A nokit_pin}
} -returnCodes error -match glob -result {gravik: coupling pin nokit_pin has no port shapes in *}

test routing-lef-no-obs "a LEF without OBS is an error" -body {
    set text [::gravik::util::readfile $xlef]
    set n [regsub -line {^\s*OBS\s*$} $text {} text]
    if {$n != 1} { error "no OBS line in $xlef" }
    set bad [::gravik::util::writefile [file join $fdir lef no_obs.lef] $text]
    ::gravik::block::routing_lef $bad [file join $fdir lef no_obs.routing.lef] {A B C Ct}
} -returnCodes error -match glob -result {gravik: * has no OBS section}

test routing-lef-junk "a LEF of junk, or a missing one, is an error (with coupling pins or without)" -body {
    set junk [::gravik::util::writefile [file join $fdir lef junk.lef] [string repeat "not a lef " 40]]
    list [catch {::gravik::block::routing_lef $junk [file join $fdir lef j1.lef] {}} m1] [string match {gravik: * holds no MACRO} $m1] \
         [catch {::gravik::block::routing_lef $junk [file join $fdir lef j2.lef] {A}} m2] [string match {gravik: * holds no MACRO} $m2] \
         [catch {::gravik::block::routing_lef [file join $fdir lef nothing.lef] [file join $fdir lef j3.lef] {}} m3] [string match {gravik: no LEF *} $m3]
} -result {1 1 1 1 1 1}

# ---- the schematics the LVS reference takes
proc schematic_copy {cell name edit} {
    set sch [::gravik::cells::path $cell schematic]
    set text [::gravik::util::readfile $sch]
    set new [apply [list {t} $edit] $text]
    if {$new eq $text} { error "the edit of $sch changed nothing" }
    return [::gravik::util::writefile [file join $::fdir sch $name.spice] $new]
}
foreach c {gravik__and3or3_1 gravik__thinv_1} {
    test schematic-good-$c "the schematic of $c has the ports of its description" -body {
        file tail [::gravik::block::reference_schematic $c]
    } -result [file tail [::gravik::cells::path $c schematic]]

    test schematic-ports-swapped-$c "a schematic of $c with its first two ports swapped is an error" -body {
        set p [::gravik::cells::ports $c]
        set bad [schematic_copy $c swapped_$c [string map [list @C@ $c @A@ [lindex $p 0] @B@ [lindex $p 1]] {
            regsub -line {^(\.subckt @C@) @A@ @B@ } $t {\1 @B@ @A@ }
        }]]
        ::gravik::block::reference_schematic $c $bad
    } -returnCodes error -match glob -result "gravik: the schematic * has .subckt $c with ports *, its description *"

    test schematic-no-subckt-$c "a schematic without the .subckt of $c is an error" -body {
        set bad [schematic_copy $c renamed_$c [string map [list @C@ $c] {
            string map {".subckt @C@ " ".subckt nokit_cell "} $t
        }]]
        ::gravik::block::reference_schematic $c $bad
    } -returnCodes error -match glob -result "gravik: netlist * has no .subckt $c"

    test schematic-missing-$c "a missing schematic of $c is an error" -body {
        ::gravik::block::reference_schematic $c [file join $fdir sch nothing.spice]
    } -returnCodes error -match glob -result "gravik: no schematic * of $c"
}

# ---- the gravik cells in the routed netlist and GDS
proc gds_cells_of {} {
    need_setup
    if {![info exists ::gds_cells]} { set ::gds_cells [dict get [::gravik::block::check_gds $::gds $::top] cells] }
    return $::gds_cells
}
test coverage-good "the routed netlist and GDS hold every gravik cell of the block" -body {
    need_setup
    set r [::gravik::block::coverage $netlist gravik [gds_cells_of]]
    list [dict get $r ok] [lsort [dict get $r cells]]
} -result {1 {gravik__and3or3_1 gravik__thinv_1}}

test coverage-netlist-dropped "a netlist whose threshold inverters became hs inverters: the gravik variant fails" -body {
    need_setup
    set text [::gravik::util::readfile $netlist]
    set n [regsub -all {gravik__thinv_1 (t[0-9])} $text {sky130_fd_sc_hs__inv_1 \1} text]
    if {!$n} { error "no threshold inverter in $netlist" }
    set bad [::gravik::util::writefile [file join $fdir no_thinv.v] $text]
    set r [::gravik::block::coverage $bad gravik [gds_cells_of]]
    list [dict get $r ok] [dict get $r why]
} -result {0 {{no instance of gravik__thinv_1 in no_thinv.v}}}

test coverage-gds-dropped "a GDS cell list without the gate, or with it empty: the gravik variant fails" -body {
    need_setup
    set c [gds_cells_of]
    set r1 [::gravik::block::coverage $netlist gravik [dict remove $c gravik__and3or3_1]]
    set r2 [::gravik::block::coverage $netlist gravik [dict replace $c gravik__and3or3_1 empty]]
    list [dict get $r1 ok] [dict get $r1 why] [dict get $r2 ok] [dict get $r2 why]
} -result {0 {{no cell gravik__and3or3_1 in the merged GDS}} 0 {{cell gravik__and3or3_1 of the merged GDS is empty}}}

test coverage-hs-holds-ours "the gravik netlist and GDS read as the hs variant: it fails" -body {
    need_setup
    set r [::gravik::block::coverage $netlist hs [gds_cells_of]]
    list [dict get $r ok] [llength [dict get $r why]]
} -result {0 4}

gravik_test_done
cleanupTests
