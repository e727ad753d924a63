# Known-good controls: cells of the kit whose sign-off is known, run
# through the project's gates from the kit's own GDS against the kit's own
# CDL. A gate that fails one of them is a defect of the gate. Sourced by
# tests/drc/known_good_drc.test, tests/lvs/known_good_lvs.test and
# tests/extract/known_good_extract.test (after tests/testutil.tcl); each
# writes its rows to the known-good table (build/reports/known_good.txt),
# which .ci/run prints.
namespace eval ::kg {
    # the kit library of the controls, and its cells with what each is
    variable library sky130_fd_sc_hd
    variable cells {
        sky130_fd_sc_hd__inv_1   inverter
        sky130_fd_sc_hd__nand2_1 NAND
        sky130_fd_sc_hd__dlxtp_1 latch
        sky130_fd_sc_hd__mux2_1  mux
    }
    # the row the controls abut in the DRC arrangements: the library's tap,
    # an inverter, a buffer and its smallest fill cell; the site is read
    # from the library's technology LEF
    variable site unithd
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable beside {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__fill_1}

    # A view of the library under $PDK_ROOT/$PDK/libs.ref: kind gds, cdl.
    proc view {kind} {
        variable library
        set f [file join [::gravik::util::pdk_root] [::gravik::util::pdk] libs.ref $library $kind $library.$kind]
        if {![file isfile $f]} { error "the kit has no $kind view $f" }
        return $f
    }
    # The site's width and height from the library's nominal technology LEF.
    proc site_size {} {
        variable library; variable site
        set f [file join [::gravik::util::pdk_root] [::gravik::util::pdk] libs.ref $library techlef ${library}__nom.tlef]
        set t [::gravik::util::readfile $f]
        if {![regexp "\nSITE $site\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $t -> w h]} {
            error "no SITE $site with a SIZE in $f"
        }
        return [list $w $h]
    }
    proc row {} {
        variable tap; variable beside
        lassign [site_size] w h
        return [dict create gds [view gds] site_width $w row_height $h tap $tap beside $beside]
    }
    # A fresh run folder build/known_good/<process id>/<name>.
    proc rundir {args} {
        set d [::gravik::build_dir known_good [pid] {*}$args]
        file delete -force $d
        file mkdir $d
        return $d
    }
    # The cell alone, copied from the kit's GDS into $dir.
    proc cell_gds {cell dir} {
        ::gravik::drc::cell_gds [view gds] $cell [file join $dir $cell.gds]
    }
    # The kit's CDL of the cell as a SPICE schematic in $dir.
    proc schematic {cell dir} {
        ::gravik::lvs::kit_schematic [view cdl] $cell [file join $dir $cell.cdl.spice]
    }
    # A copy of a file cut to the first $frac of its bytes.
    proc truncated {src out {frac 0.6}} {
        set fh [open $src rb]; set d [read $fh]; close $fh
        set fh [open $out wb]; puts -nonewline $fh [string range $d 0 [expr {int([string length $d] * $frac)}]]; close $fh
        return $out
    }
    # One row of the known-good table.
    proc record {cell gate pass detail} {
        variable cells
        ::gravik::signoff::record known_good [join [list "$cell ([dict get $cells $cell])" $gate \
            [expr {$pass ? "PASS" : "FAIL"}] [string map {\t " " \n " | "} $detail]] \t]
        return $pass
    }
}
