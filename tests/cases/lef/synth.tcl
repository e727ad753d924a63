# Synthetic LEF of gravik__and3or3_1 for the limit cases of the LEF access
# check (sourced by tests/cells/lef.test). Every pin but the rails is a li1
# pad 0.17 um wide on its own vertical li1 track at y 2.035 (a track row),
# far (>= 0.96 um) from the others; the rails are the kit tap cell's rails
# stretched to the width. Options (a dict) change one thing at a time:
#   width, height, class, site : the macro's
#   pins  : dict pin -> {{layer x1 y1 x2 y2} ...}, replaces that pin's shapes
#   add   : dict pin -> {{layer x1 y1 x2 y2} ...}, added to that pin's shapes
#   obs   : {{layer x1 y1 x2 y2} ...}
#   drop  : pins left out
namespace eval ::left {
    variable synth_x [dict create A 0.72 B 1.68 C 2.64 Ct 3.60 Dis 5.52 F 9.84]
    variable synth_y 2.035

    proc synth_default_pins {w} {
        variable synth_x; variable synth_y
        set pins [dict create]
        dict for {p x} $synth_x {
            dict set pins $p [list [list li1 [expr {$x - 0.085}] [expr {$synth_y - 0.165}] \
                                              [expr {$x + 0.085}] [expr {$synth_y + 0.165}]]]
        }
        dict set pins VGND [list [list li1 0 -0.085 $w 0.085] [list met1 0 -0.245 $w 0.245]]
        dict set pins VPWR [list [list li1 0 3.245 $w 3.415] [list met1 0 3.085 $w 3.575]]
        dict set pins VPB [list [list nwell -0.19 1.66 [expr {$w + 0.19}] 3.52]]
        dict set pins VNB [list [list pwell 0 0 $w 1.66]]
        return $pins
    }
    proc synth_rects {indent shapes} {
        set out {}
        set last ""
        foreach s $shapes {
            lassign $s layer x1 y1 x2 y2
            if {$layer ne $last} { lappend out "$indent  LAYER $layer ;"; set last $layer }
            lappend out [format "%s    RECT %.3f %.3f %.3f %.3f ;" $indent $x1 $y1 $x2 $y2]
        }
        return $out
    }
    proc synth {{opts {}}} {
        set o [dict merge [dict create width 11.04 height 3.33 class CORE site unit \
                               pins {} add {} obs {} drop {}] $opts]
        set w [dict get $o width]
        set pins [dict merge [synth_default_pins $w] [dict get $o pins]]
        dict for {p s} [dict get $o add] { dict lappend pins $p {*}$s }
        set use [dict create A {INPUT SIGNAL} B {INPUT SIGNAL} C {INPUT SIGNAL} Ct {INPUT SIGNAL} \
                     Dis {INPUT SIGNAL} F {OUTPUT SIGNAL} VGND {INOUT GROUND} VNB {INOUT GROUND} \
                     VPB {INOUT POWER} VPWR {INOUT POWER}]
        set l [list "VERSION 5.7 ;" "  NOWIREEXTENSIONATPIN ON ;" "  DIVIDERCHAR \"/\" ;" \
                   "  BUSBITCHARS \"\[\]\" ;" "MACRO gravik__and3or3_1"]
        if {[dict get $o class] ne ""} { lappend l "  CLASS [dict get $o class] ;" }
        lappend l "  FOREIGN gravik__and3or3_1 ;" "  ORIGIN 0.000 0.000 ;" \
            [format "  SIZE %.3f BY %.3f ;" $w [dict get $o height]] "  SYMMETRY X Y ;"
        if {[dict get $o site] ne ""} { lappend l "  SITE [dict get $o site] ;" }
        foreach p {A B C Ct Dis VGND VNB VPB VPWR F} {
            if {$p in [dict get $o drop]} continue
            lassign [dict get $use $p] dir u
            lappend l "  PIN $p" "    DIRECTION $dir ;" "    USE $u ;" "    PORT"
            lappend l {*}[synth_rects "    " [dict get $pins $p]]
            lappend l "    END" "  END $p"
        }
        if {[llength [dict get $o obs]]} {
            lappend l "  OBS" {*}[synth_rects "  " [dict get $o obs]] "  END"
        }
        lappend l "END gravik__and3or3_1" "END LIBRARY"
        return "[join $l \n]\n"
    }
}
