# Template and rebuild step: runs a cell's Magic Tcl script on an empty cell
# and writes .mag and .gds to a run folder. Nothing is read from a committed
# layout: the script is the only source of the cell's shapes.
namespace eval ::gravik::template {
    namespace export build

    # Magic-side preamble shared by the reference build and the lab checker.
    proc preamble {cell} {
        return [string map [list @CELL@ $cell] {
            drc off
            load @CELL@ -silent
            units microns
            snap internal
        }]
    }
    proc postamble {cell outdir} {
        return [string map [list @CELL@ $cell @OUT@ $outdir] {
            select top cell
            puts "GRAVIK-BBOX [box values]"
            # the run folder is Magic's working folder: a path in 'save'
            # would become part of the cell's name
            save @CELL@
            gds write @CELL@.gds
            puts "GRAVIK-SAVED"
        }]
    }

    # Build cell $cell from the Magic Tcl script $script into $outdir
    # (default build/cells/$cell). Returns $outdir.
    proc build {script cell {outdir ""}} {
        if {![file exists $script]} { error "gravik: no script $script" }
        if {$outdir eq ""} { set outdir [::gravik::build_dir cells $cell] }
        file mkdir $outdir
        foreach f [glob -nocomplain -directory $outdir $cell.mag $cell.gds] { file delete $f }
        set body "[preamble $cell]\nsource [list [file normalize $script]]\n[postamble $cell [file normalize $outdir]]"
        set log [::gravik::util::magic $outdir $body build.log]
        if {![string match *GRAVIK-SAVED* $log] || ![file exists [file join $outdir $cell.gds]]} {
            error "gravik: building $cell from $script wrote no GDS:\n[string range $log end-1500 end]"
        }
        return $outdir
    }

    # Track points (x, y) of the project's fixed li1 pin grid inside a box.
    proc li1_tracks {x1 y1 x2 y2} {
        set ox [::gravik::cfg template li1_track_x_offset]
        set px [::gravik::cfg template li1_track_x_pitch]
        set oy [::gravik::cfg template li1_track_y_offset]
        set py [::gravik::cfg template li1_track_y_pitch]
        set pts {}
        for {set i [expr {int(ceil(($x1 - $ox) / $px - 1e-9))}]} {$ox + $i * $px <= $x2 + 1e-9} {incr i} {
            for {set j [expr {int(ceil(($y1 - $oy) / $py - 1e-9))}]} {$oy + $j * $py <= $y2 + 1e-9} {incr j} {
                lappend pts [list [expr {round(($ox + $i * $px) * 1000) / 1000.0}] \
                                 [expr {round(($oy + $j * $py) * 1000) / 1000.0}]]
            }
        }
        return $pts
    }
}
