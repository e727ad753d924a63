# LEF view step (gate 6): for each cell, Magic's LEF of the cell built from
# its lab's reference script against the committed views/lef/<cell>.lef
# (must equal the freshly written one, text for text) and the pin access
# check on the li1 track grid; then, on gravik__and3or3_1, the writer's and
# reader's details and planted faults. The cell is built into
# build/lef/tests/<process id>/cell; if the build fails, every test that
# needs it fails: nothing is skipped.
#
# To rewrite the committed view after the layout changed:
#   tclsh scripts/lef_generate.tcl CELL
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases lef synth.tcl]

namespace eval left {
    variable cell gravik__and3or3_1
    variable cases [file join $::repo tests cases lef]
    variable committed [file join $::repo views lef gravik__and3or3_1.lef]
    variable reference [file join $::repo labs and3or3 reference.tcl]
    variable mag ""
    variable setup_error ""
    variable times {}
}
# A fresh run folder build/lef/tests/<process id>/<name>.
proc left::rundir {args} {
    set d [::gravik::build_dir lef tests [pid] {*}$args]
    file delete -force $d
    file mkdir $d
    return $d
}
proc left::timed {what script} {
    variable times
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "    \[$what: $dt s\]"
    lappend times $what $dt
    return $r
}
# the built cell's .mag; the build's error again if it failed
proc left::mag {} {
    variable setup_error; variable mag
    if {$setup_error ne ""} { error "cell build failed: $setup_error" }
    return $mag
}
# a patched copy of $file (patch from tests/cases/lef) in folder $d
proc left::patched {file patch d {name ""}} {
    variable cases
    if {$name eq ""} { set name [file tail $file] }
    set out [file join $d $name]
    file copy -force $file $out
    exec patch -s -N $out [file join $cases $patch]
    return $out
}
# access check of a synthetic LEF: {verdict failures}
proc left::synth_check {name opts} {
    variable cell
    set f [::gravik::util::writefile [file join [::gravik::build_dir lef tests [pid] synth] $name.lef] [synth $opts]]
    set a [::gravik::lef::access $f $cell]
    return [list [dict get $a verdict] [dict get $a failures]]
}
# verdict of a synthetic case, and whether a failure matches $glob
proc left::sv {name opts {glob ""}} {
    lassign [synth_check $name $opts] v fails
    if {$v eq "pass"} { return pass }
    if {$glob ne "" && [lsearch -glob $fails $glob] < 0} { return "fail-other: $fails" }
    return fail
}

# ------------------------------------------------------------ every cell
foreach cell [cells] {
    test lef-1.3-$cell "$cell: LEF gate on the committed LEF: equal to the one written from the layout, access points on every signal pin" -body {
        set d [left::rundir cell_$cell]
        ::gravik::template::build [::gravik::cells::path $cell script] $cell $d
        set g [left::timed "$cell lef gate (write, compare, access)" {
            ::gravik::lef::gate [file join $::repo views lef $cell.lef] [file join $d $cell.mag] $cell [left::rundir gate_$cell]
        }]
        dict for {p pts} [dict get $g access points] { puts "    access $p: $pts" }
        gate_record $cell "6 LEF (equal, pin access)" [expr {[dict get $g verdict] eq "pass"}] [join [dict get $g failures] "; "]
        list [dict get $g verdict] [dict get $g failures]
    } -result {pass {}}
}
if {![project_tests]} { gravik_test_done; cleanupTests; return }

# ------------------------------------------------------------ setup
if {[catch {
    left::timed "build cell (Magic)" {
        ::gravik::template::build $left::reference $left::cell [left::rundir cell]
    }
    set left::mag [file join $::repo build lef tests [pid] cell $left::cell.mag]
} msg]} { set left::setup_error $msg }

# ------------------------------------------------------------ the real cell
test lef-1.1 "Magic writes the LEF: CLASS CORE, SITE unit, SIZE from FIXED_BBOX" -body {
    set f [left::timed "lef write (Magic)" {
        ::gravik::lef::write [left::mag] $left::cell [left::rundir write]
    }]
    set m [dict get [::gravik::lef::read_file $f] $left::cell]
    # FIXED_BBOX in the .mag: internal units of 0.005 um (sky130A, magscale 1 2)
    set t [::gravik::util::readfile [left::mag]]
    if {![regexp {magscale 1 2} $t] || ![regexp {string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)} $t -> bw bh]} {
        error "no magscale 1 2 / FIXED_BBOX in [left::mag]"
    }
    list [dict get $m class] [dict get $m site] [dict get $m origin] \
        [expr {[dict get $m size] eq [list [expr {$bw * 5}] [expr {$bh * 5}]]}]
} -result {CORE unit {0 0} 1}

test lef-1.2 "the committed LEF equals the freshly written one (nothing normalised)" -body {
    set f [::gravik::lef::write [left::mag] $left::cell [left::rundir fresh]]
    set c [::gravik::lef::compare $left::committed $f $left::cell]
    list [dict get $c equal] [dict get $c lines] [dict get $c offshape]
} -result {1 {} {}}

test lef-1.4 "every signal pin keeps li1 PORT geometry; aggressor pins keep met1/met2 as PORT" -body {
    set m [dict get [::gravik::lef::read_file $left::committed] $left::cell]
    set out {}
    foreach p {A B C Ct Dis F} {
        lappend out $p [lsort -unique [lmap r [dict get $m pins $p ports] {lindex $r 0}]]
    }
    set out
} -result {A {li1 met1 met2} B {li1 met1 met2} C {li1 met1 met2} Ct {li1 met1 met2} Dis li1 F li1}

test lef-1.5 "the LEF written from the GDS has the .mag's pin geometry" -body {
    set gds [file rootname [left::mag]].gds
    set f [::gravik::lef::write $gds $left::cell [left::rundir from_gds]]
    set c [::gravik::lef::compare $left::committed $f $left::cell]
    # VNB: Magic reads the GDS's pwell as drawn shapes, not the .mag's pwell box
    lsearch -all -inline -not -glob [dict get $c offshape] "pin VNB *"
} -result {}

test lef-1.6 "the kit tap cell's rails, as read by the LEF reader, are the configured rails" -body {
    set tap [::gravik::lef::macro [::gravik::util::hs_lef] [::gravik::cfg template tap_cell]]
    set out {}
    foreach rail {VGND VPWR} key {vgnd_met1 vpwr_met1} {
        set r [lindex [lsearch -all -inline -index 0 [dict get $tap pins $rail ports] met1] 0]
        lappend out [expr {[lrange $r 2 end] eq [list [::gravik::lef::nm [lindex [::gravik::cfg template $key] 0]] \
                                    480 [::gravik::lef::nm [lindex [::gravik::cfg template $key] 1]]]}]
    }
    set out
} -result {1 1}

# ------------------------------------------------------------ faults
test lef-2.1 "fault: pin Dis moved one track off its shape (pin_off_shape.patch) fails the gate" -body {
    set d [left::rundir off_shape]
    set lef [left::patched $left::committed pin_off_shape.patch $d]
    set g [::gravik::lef::gate $lef [left::mag] $left::cell [file join $d gate]]
    ::gravik::signoff::record faults "pin_off_shape\tLEF\t[expr {[dict get $g verdict] eq "fail" ? "caught" : "MISSED"}]\t[lindex [dict get $g failures] 0]"
    list [dict get $g verdict] \
        [expr {[lsearch -glob [dict get $g failures] "pin Dis li1 8.795 1.870 9.230 2.200 does not lie on the layout's li1 of Dis"] >= 0}] \
        [expr {[lsearch -glob [dict get $g failures] "line * differs: *"] >= 0}]
} -result {fail 1 1}

test lef-2.2 "fault: a garbled LEF is an error" -body {
    set t [::gravik::util::readfile $left::committed]
    set t [string map {"LAYER met1 ;" "LAYER met1 ; garbage"} $t]
    set f [::gravik::util::writefile [file join [left::rundir garbled] $left::cell.lef] $t]
    ::gravik::lef::gate $f [left::mag] $left::cell [left::rundir garbled gate]
} -returnCodes error -match glob -result {*unparsed line*}

test lef-2.3 "fault: a truncated LEF is an error" -body {
    set t [::gravik::util::readfile $left::committed]
    set lines [split $t \n]
    set f [::gravik::util::writefile [file join [left::rundir truncated] $left::cell.lef] \
               [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]]
    ::gravik::lef::access $f $left::cell
} -returnCodes error -match glob -result {*ends inside*}

test lef-2.4 "fault: a missing LEF is an error" -body {
    ::gravik::lef::gate [file join $::repo build lef no_such.lef] [left::mag] $left::cell [left::rundir missing]
} -returnCodes error -match glob -result {*no LEF*}

test lef-2.5 "fault: an empty LEF has no macro: error" -body {
    set f [::gravik::util::writefile [file join [left::rundir empty] $left::cell.lef] ""]
    ::gravik::lef::access $f $left::cell
} -returnCodes error -match glob -result {*no macro gravik__and3or3_1*}

test lef-2.6 "fault: a missing layout is an error" -body {
    ::gravik::lef::write [file join $::repo build lef no_such.mag] $left::cell [left::rundir nolayout]
} -returnCodes error -match glob -result {*no layout*}

test lef-2.7 "fault: a layout without FIXED_BBOX is an error" -body {
    set d [left::rundir nobbox]
    set t [::gravik::util::readfile [left::mag]]
    regsub -line {^string FIXED_BBOX .*$\n} $t "" t
    ::gravik::util::writefile [file join $d $left::cell.mag] $t
    ::gravik::lef::write [file join $d $left::cell.mag] $left::cell [file join $d out]
} -returnCodes error -match glob -result {*has no FIXED_BBOX*}

test lef-2.8 "fault: met1 over the Dis access point (dis_met1_cover.patch) fails the access check" -body {
    set d [left::rundir dis_cover]
    set script [left::patched $left::reference dis_met1_cover.patch $d]
    ::gravik::template::build $script $left::cell [file join $d cell]
    set a [::gravik::lef::access [file join $d cell $left::cell.mag] $left::cell [file join $d lef]]
    list [dict get $a verdict] [dict get $a points Dis] \
        [expr {[lsearch -glob [dict get $a failures] "pin Dis has no access point: *OBS met1*"] >= 0}]
} -result {fail {} 1}

test lef-2.9 "fault: without the kit's LEF the rail check cannot run: error" -body {
    set keep $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [file join $::repo build lef nokit]
    try {
        ::gravik::lef::access $left::committed $left::cell
    } finally { set ::env(FLOW_HOME) $keep }
} -returnCodes error -match glob -result {*no LEF*}

# ------------------------------------------------------------ limits (synthetic LEF)
set ::ko1 [::gravik::lef::keepout met1]
set ::ko2 [::gravik::lef::keepout met2]
set ::mc [expr {[::gravik::lef::rule mcon] / 2.0}]
set ::px [dict get $left::synth_x Dis]
set ::py $left::synth_y
# an obstacle 0.14 x 0.5 um on $layer whose near edge is $d um from the
# point on side $side
proc obstacle {layer side d} {
    set px $::px; set py $::py
    switch $side {
        left  { list $layer [expr {$px - $d - 0.14}] [expr {$py - 0.25}] [expr {$px - $d}] [expr {$py + 0.25}] }
        right { list $layer [expr {$px + $d}] [expr {$py - 0.25}] [expr {$px + $d + 0.14}] [expr {$py + 0.25}] }
        below { list $layer [expr {$px - 0.25}] [expr {$py - $d - 0.14}] [expr {$px + 0.25}] [expr {$py - $d}] }
        above { list $layer [expr {$px - 0.25}] [expr {$py + $d}] [expr {$px + 0.25}] [expr {$py + $d + 0.14}] }
    }
}

test lef-3.1 "synthetic LEF: passes, one access point per signal pin" -body {
    set f [::gravik::util::writefile [file join [left::rundir synth] base.lef] [left::synth]]
    set a [::gravik::lef::access $f $left::cell]
    list [dict get $a verdict] [dict get $a points]
} -result {pass {A {{0.72 2.035}} B {{1.68 2.035}} C {{2.64 2.035}} Ct {{3.6 2.035}} Dis {{5.52 2.035}} F {{9.84 2.035}}}}

foreach layer {met1 met2} {
    test lef-3.2-$layer "OBS $layer at the keep-out edge passes, 0.005 um inside fails, each side" -body {
        set k [::gravik::lef::keepout $layer]
        set out {}
        foreach side {left right below above} {
            lappend out $side \
                [left::sv $layer-$side-edge [dict create obs [list [obstacle $layer $side $k]]]] \
                [left::sv $layer-$side-in [dict create obs [list [obstacle $layer $side [expr {$k - 0.005}]]]] \
                     "pin Dis has no access point: *OBS $layer*"]
        }
        set out
    } -result {left pass fail right pass fail below pass fail above pass fail}
}

test lef-3.3 "another pin's PORT met1 counts as another net's metal; the pin's own does not" -body {
    list \
        [left::sv port-edge [dict create add [list A [list [obstacle met1 left $::ko1]]]]] \
        [left::sv port-in [dict create add [list A [list [obstacle met1 left [expr {$::ko1 - 0.005}]]]]] \
             "pin Dis has no access point: *pin A met1*"] \
        [left::sv own-met1 [dict create add [list Dis [list [obstacle met1 left 0.0]]]]]
} -result {pass fail pass}

test lef-3.4 "the pin's li1 must cover the whole mcon square: exact passes, 0.005 um short fails" -body {
    set x1 [expr {$::px - $::mc}]; set x2 [expr {$::px + $::mc}]
    set y1 [expr {$::py - $::mc}]; set y2 [expr {$::py + $::mc}]
    set out [left::sv mcon-exact [dict create pins [list Dis [list [list li1 $x1 $y1 $x2 $y2]]]]]
    foreach side {left right below above} box [list \
            [list [expr {$x1 + 0.005}] $y1 $x2 $y2] [list $x1 $y1 [expr {$x2 - 0.005}] $y2] \
            [list $x1 [expr {$y1 + 0.005}] $x2 $y2] [list $x1 $y1 $x2 [expr {$y2 - 0.005}]]] {
        lappend out $side [left::sv mcon-$side [dict create pins [list Dis [list [list li1 {*}$box]]]] \
                               "pin Dis has no access point: *covers no mcon square*"]
    }
    # two li1 rectangles that together cover the square
    lappend out [left::sv mcon-two [dict create pins [list Dis [list [list li1 $x1 $y1 $::px $y2] [list li1 $::px $y1 $x2 $y2]]]]]
} -result {pass left fail right fail below fail above fail pass}

test lef-3.5 "another net's li1 touching the mcon square passes, 0.005 um into it fails" -body {
    set sq [list Dis [list [list li1 [expr {$::px - $::mc}] [expr {$::py - $::mc}] [expr {$::px + $::mc}] [expr {$::py + $::mc}]]]]
    list \
        [left::sv li1-edge [dict create pins $sq obs [list [obstacle li1 right $::mc]]]] \
        [left::sv li1-in [dict create pins $sq obs [list [obstacle li1 right [expr {$::mc - 0.005}]]]] \
             "pin Dis has no access point: *OBS li1*"]
} -result {pass fail}

test lef-3.6 "SIZE: whole sites and one row high; 0.005 um off either way fails" -body {
    list \
        [left::sv w-sites [dict create width 11.52]] \
        [left::sv w-over [dict create width 11.045] "SIZE width * is not a multiple*"] \
        [left::sv w-under [dict create width 11.035] "SIZE width * is not a multiple*"] \
        [left::sv h-over [dict create height 3.335] "SIZE height * is not the row height*"] \
        [left::sv h-under [dict create height 3.325] "SIZE height * is not the row height*"] \
        [left::sv h-double [dict create height 6.66] "SIZE height * is not the row height*"]
} -result {pass fail fail fail fail fail}

test lef-3.7 "rails: the kit's met1 rails over the full width; 0.005 um off fails" -body {
    set w 11.04
    list \
        [left::sv vgnd-low [dict create pins [list VGND [list {li1 0 -0.085 11.04 0.085} {met1 0 -0.25 11.04 0.245}]]] "VGND met1 *"] \
        [left::sv vgnd-high [dict create pins [list VGND [list {li1 0 -0.085 11.04 0.085} {met1 0 -0.245 11.04 0.25}]]] "VGND met1 *"] \
        [left::sv vpwr-low [dict create pins [list VPWR [list {li1 0 3.245 11.04 3.415} {met1 0 3.08 11.04 3.575}]]] "VPWR met1 *"] \
        [left::sv vpwr-short [dict create pins [list VPWR [list {li1 0 3.245 11.04 3.415} {met1 0 3.085 11.035 3.575}]]] "VPWR met1 *"] \
        [left::sv vpwr-none [dict create pins [list VPWR [list {li1 0 3.245 11.04 3.415}]]] "VPWR met1 *"]
} -result {fail fail fail fail fail}

test lef-3.8 "pins inside the cell: a shape at the cell edge passes, 0.005 um past it fails" -body {
    list \
        [left::sv f-edge [dict create add [list F [list {li1 9.755 1.0 11.04 1.17}]]]] \
        [left::sv f-right [dict create add [list F [list {li1 9.755 1.0 11.045 1.17}]]] "pin F li1 * is outside the cell"] \
        [left::sv f-top [dict create add [list F [list {li1 9.755 1.0 9.925 3.335}]]] "pin F li1 * is outside the cell"] \
        [left::sv f-bottom [dict create add [list F [list {li1 9.755 -0.005 9.925 1.0}]]] "pin F li1 * is outside the cell"] \
        [left::sv a-left [dict create add [list A [list {li1 -0.005 1.87 0.72 2.2}]]] "pin A li1 * is outside the cell"]
} -result {pass fail fail fail fail}

test lef-3.9 "class, site and pin set: CLASS BLOCK, no SITE, a missing pin each fail" -body {
    list \
        [left::sv class [dict create class BLOCK] "CLASS is 'BLOCK'*"] \
        [left::sv site [dict create site ""] "SITE is ''*"] \
        [left::sv nopin [dict create drop Dis] "pins * are not the ports *"]
} -result {fail fail fail}

puts "lef.test run times (s): $left::times"
gravik_test_done
cleanupTests
