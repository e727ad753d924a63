# Gate 8, the other side: the block sign-off fails on a planted fault in a
# copy of the routed GDS (tests/cases/block/plant_fault.py), on a missing
# or garbled input, and on a netgen report that does not say a clean match.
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

test fault-gds-routing0 "routing moved to datatype 0 (the stock sky130hs .lyt): the GDS audit fails" -body {
    set r [::gravik::block::check_gds [planted routing0] $top]
    list [dict get $r ok] [llength [lsearch -all -glob [dict get $r why] {no routing on *}]]
} -result {0 5}

test fault-lvs-routing0 "routing moved to datatype 0: LVS fails too" -body {
    set r [::gravik::block::lvs [file join $fdir routing0.gds] $netlist $top [file join $fdir lvs_routing0]]
    dict get $r match
} -result 0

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

test netgen-placeholder "a report with a cell of ours as a placeholder fails" -body {
    verdict_of {
        return "Warning: Equate pins:  cell gravik__and3or3_1 is a placeholder, treated as a black box.\n$t"
    }
} -result 0

test netgen-no-report "a missing netgen report is an error" -body {
    ::gravik::block::netgen_verdict [file join $fdir nothing.report] [file join $good_dir netgen.log] $top
} -returnCodes error -match glob -result {gravik: netgen wrote no report *}

test netgen-cut-log "a netgen log that stops before its end is an error" -body {
    set log [::gravik::util::readfile [file join $good_dir netgen.log]]
    set cut [::gravik::util::writefile [file join $fdir cut.log] [string map {GRAVIK_NETGEN_END {}} $log]]
    ::gravik::block::netgen_verdict [file join $good_dir lvs.report] $cut $top
} -returnCodes error -match glob -result {gravik: netgen did not run to its end *}

gravik_test_done
cleanupTests
