#!/usr/bin/env tclsh
# Checker of the AND3-OR3 lab: grades a submitted Magic Tcl script on the
# criteria below, with the frame every lab shares (gravik/checker.tcl says
# how a submission is run, graded and reported).
#
#   tclsh labs/and3or3/check.tcl SUBMISSION.tcl ?-out DIR? ?-report FILE? ?-only {NAME ...}?
#
# Exit code: 0 when the checker ran, misses or not; 2 when the checker
# itself could not run (bad arguments, no gravik package, no Magic).

set here [file dirname [file normalize [info script]]]
if {[catch {source [file join [file dirname [file dirname $here]] gravik checker.tcl]} msg]} {
    puts stderr "check.tcl: cannot load the gravik package and the checker: $msg"
    exit 2
}
set ::check::lab and3or3

# name -> {points command-prefix description}; the points add up to 100
set ::check::criteria {
    sandbox     {5  ::check::c_sandbox     "the script runs in the sandbox, within the count, refused nothing"}
    rebuild     {5  ::check::c_rebuild     "the cell is built: its layers and the ports A B C Ct Dis F VPWR VGND VPB VNB"}
    drc_magic   {10 {::check::gate drc_magic}   "Magic drc(full): no error beside taps, hs cells and the library's cells"}
    drc_klayout {10 {::check::gate drc_klayout} "KLayout sky130A_mr.drc (feol, beol, offgrid): no error"}
    lvs         {10 {::check::gate lvs}         "netgen LVS against the schematic"}
    weights     {10 {::check::gate weights}     "coupling weights A:B:C:Ct = 1:1:1:2 at every RC style"}
    margin      {20 {::check::gate margin}      "victim margin >= the limit at every corner and RC style"}
    function    {10 ::check::c_function    "the 16 cases at both corners equal the Verilog model"}
    lef_access  {10 ::check::c_lef_access  "every signal pin has an access point on the li1 tracks"}
    uniqueness  {10 {::check::gate xor}         "identical to no kit cell (XOR)"}
}

# run as a program; sourced (by the tests), it only defines ::check
::check::run_if_main [info script]
