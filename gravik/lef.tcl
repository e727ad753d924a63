# LEF view step: Magic's 'lef write' of a cell, a strict reader for the LEF
# that Magic and the kit write, the comparison of a committed LEF with a
# freshly written one, and the pin access check a router depends on.
#
# What 'write' asks of Magic (Magic 8.3 'lef write', no option): the cell's
# FIXED_BBOX gives SIZE and ORIGIN; each port is written with all geometry
# connected to it (li1 pad, and for the aggressor pins their met1/met2 buses
# and fingers), everything else as OBS. The LEF step sets, for the write
# only (nothing is saved), LEFclass CORE, LEFsite <site from config> and
# LEFsymmetry "X Y" as the hs cells have them. VPB/VNB are written on the
# nwell/pwell layers as Magic draws them.
#
# Access check: every signal pin needs a point of the fixed li1 track grid
# (::gravik::template::li1_tracks) where its li1 covers an mcon square
# centred on the point and no other net's met1 or met2 comes inside a
# keep-out square around the point (touching its edge is allowed), nor
# another net's li1 inside the mcon square. A LEF
# has no net on OBS: every OBS shape counts as another net's metal, as do
# the PORT shapes of the other pins.
namespace eval ::gravik::lef {
    namespace export write parse read_file macro access compare gate

    # Sizes in um of the access check, as docs/specification.md states it
    # (section Template, the paragraph on access points): an mcon of 0.17,
    # its met1 enclosure 0.06 and the met1 spacing 0.14 give a keep-out
    # square of half-width 0.17/2 + 0.06 + 0.14 = 0.285 um around the point
    # for other nets' met1 and met2. The specification sets no li1 spacing
    # here: another net's li1 may not overlap the mcon square itself (that
    # would be a short). The square is a box, not a circle: shapes count
    # when they overlap its inside; a shape touching its edge does not.
    # The values belong in gravik/config.tcl as a 'lef' section with rows
    # in the specification; until then they live here, read only through
    # 'rule', which takes the configuration's value when it has one.
    variable rules [dict create \
        mcon 0.17 \
        met1_enclosure 0.06 \
        met1_spacing 0.14 \
        class CORE \
        symmetry {X Y} \
    ]
    proc rule {key} {
        variable rules
        if {[dict exists $::gravik::cfg lef $key]} { return [::gravik::cfg lef $key] }
        if {![dict exists $rules $key]} { error "gravik: no LEF rule '$key'" }
        return [dict get $rules $key]
    }
    # keep-out half-width in um of layer $layer around an access point
    proc keepout {layer} {
        set m2 [expr {[rule mcon] / 2.0}]
        switch -- $layer {
            li1  { return $m2 }
            met1 - met2 { return [expr {$m2 + [rule met1_enclosure] + [rule met1_spacing]}] }
        }
        error "gravik: no keep-out for layer '$layer'"
    }
    proc nm {v} { return [expr {int(round(double($v) * 1000.0))}] }
    proc um {v} { return [expr {$v / 1000.0}] }

    # ------------------------------------------------------------ write
    # Write the LEF of $cell from its layout ($cell.mag or a GDS holding
    # $cell) into $rundir/$cell.lef and return the path. From a GDS the
    # ports lose their class and use (GDS has no place for them), so the
    # view the project commits is written from the .mag.
    proc write {layout cell rundir} {
        if {![file exists $layout]} { error "gravik: no layout $layout" }
        set layout [file normalize $layout]
        switch -- [string tolower [file extension $layout]] {
            .mag {
                if {[file rootname [file tail $layout]] ne $cell} {
                    error "gravik: $layout does not hold cell $cell"
                }
                set read [list load [file rootname $layout]]
            }
            .gds { set read "gds read [list $layout]\nload $cell" }
            default { error "gravik: cannot write LEF from '$layout' (need .mag or .gds)" }
        }
        set rundir [file normalize $rundir]
        file mkdir $rundir
        set out [file join $rundir $cell.lef]
        file delete -force $out
        set site [::gravik::cfg template site]
        set log [::gravik::util::magic $rundir [string map [list @READ@ $read @CELL@ $cell \
                @SITE@ $site @CLASS@ [rule class] @SYM@ [rule symmetry]] {
            drc off
            @READ@
            if {[lsearch [cellname list allcells] @CELL@] < 0} { puts "GRAVIK-NOCELL"; quit -noprompt }
            load @CELL@
            if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} { puts "GRAVIK-NOFIXEDBBOX"; quit -noprompt }
            property LEFclass @CLASS@
            property LEFsite @SITE@
            property LEFsymmetry "@SYM@"
            lef write @CELL@
            puts "GRAVIK-LEF-WRITTEN"
        }] lef_write.log]
        if {[string match *GRAVIK-NOCELL* $log]} { error "gravik: cell $cell is not in $layout" }
        if {[string match *GRAVIK-NOFIXEDBBOX* $log]} { error "gravik: cell $cell has no FIXED_BBOX" }
        if {![string match *GRAVIK-LEF-WRITTEN* $log] || ![file exists $out]} {
            error "gravik: Magic wrote no LEF for $cell:\n[string range $log end-1500 end]"
        }
        return $out
    }

    # ------------------------------------------------------------ read
    # Strict reader for the subset of LEF that Magic writes for a cell and
    # the kit's cell LEF uses. Any other line is an error (a line the reader
    # does not understand is never skipped). Returns a dict of macros:
    #   name -> {class C site S size {w h} origin {x y} symmetry L foreign F
    #            pins {pin {direction D use U ports {{layer x1 y1 x2 y2} ...}}}
    #            obs {{layer x1 y1 x2 y2} ...}}
    # with coordinates in integer nm.
    proc parse {text {what LEF}} {
        set num {-?[0-9]+(?:\.[0-9]+)?}
        set macros [dict create]
        set ctx top
        set n 0
        foreach raw [split $text \n] {
            incr n
            set line [string trim $raw]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set bad 0
            switch -- $ctx {
                top {
                    if {[regexp {^VERSION [0-9.]+ ;$} $line]} {
                    } elseif {[regexp {^NOWIREEXTENSIONATPIN (ON|OFF) ;$} $line]} {
                    } elseif {[regexp {^DIVIDERCHAR "."\s*;$} $line]} {
                    } elseif {[regexp {^BUSBITCHARS "[^"]{2}"\s*;$} $line]} {
                    } elseif {[regexp {^MACRO (\S+)$} $line -> mname]} {
                        if {[dict exists $macros $mname]} { error "gravik: $what line $n: macro $mname twice" }
                        set m [dict create class "" site "" size "" origin "" symmetry "" foreign "" pins [dict create] obs {}]
                        set ctx macro
                    } elseif {$line eq "END LIBRARY"} {
                        set ctx done
                    } else { set bad 1 }
                }
                macro {
                    if {[regexp {^CLASS ([A-Z ]+) ;$} $line -> v]} {
                        dict set m class [string trim $v]
                    } elseif {[regexp "^FOREIGN (\\S+)(?: $num $num)? ;\$" $line -> v]} {
                        dict set m foreign $v
                    } elseif {[regexp "^ORIGIN +($num) +($num) ;\$" $line -> x y]} {
                        dict set m origin [list [nm $x] [nm $y]]
                    } elseif {[regexp "^SIZE +($num) +BY +($num) ;\$" $line -> w h]} {
                        dict set m size [list [nm $w] [nm $h]]
                    } elseif {[regexp {^SYMMETRY ((?:[XY]|R90)(?: (?:[XY]|R90))*) ;$} $line -> v]} {
                        dict set m symmetry $v
                    } elseif {[regexp {^SITE (\S+) ;$} $line -> v]} {
                        dict set m site $v
                    } elseif {[regexp {^PIN (\S+)$} $line -> pname]} {
                        if {[dict exists $m pins $pname]} { error "gravik: $what line $n: pin $pname twice" }
                        set p [dict create direction "" use "" ports {}]
                        set ctx pin
                    } elseif {$line eq "OBS"} {
                        set ctx obs; set layer ""
                    } elseif {$line eq "END $mname"} {
                        dict set macros $mname $m
                        set ctx top
                    } else { set bad 1 }
                }
                pin {
                    if {[regexp {^DIRECTION (INPUT|OUTPUT|INOUT|OUTPUT TRISTATE|FEEDTHRU) ;$} $line -> v]} {
                        dict set p direction $v
                    } elseif {[regexp {^USE (SIGNAL|POWER|GROUND|CLOCK|ANALOG|SCAN|RESET|TIEOFF) ;$} $line -> v]} {
                        dict set p use $v
                    } elseif {[regexp {^SHAPE (ABUTMENT|RING|FEEDTHRU) ;$} $line]} {
                    } elseif {[regexp "^ANTENNA\[A-Z\]+ +${num}(?: +LAYER \\S+)? ;\$" $line]} {
                    } elseif {$line eq "PORT"} {
                        set ctx port; set layer ""
                    } elseif {$line eq "END $pname"} {
                        dict set m pins $pname $p
                        set ctx macro
                    } else { set bad 1 }
                }
                port - obs {
                    if {[regexp {^LAYER (\S+) ;$} $line -> layer]} {
                    } elseif {[regexp "^RECT +($num) +($num) +($num) +($num) ;\$" $line -> x1 y1 x2 y2]} {
                        if {$layer eq ""} { error "gravik: $what line $n: RECT before LAYER" }
                        set r [list $layer [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] \
                                           [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]]
                        if {$ctx eq "port"} { dict lappend p ports $r } else { dict lappend m obs $r }
                    } elseif {$line eq "END"} {
                        set ctx [expr {$ctx eq "port" ? "pin" : "macro"}]
                    } else { set bad 1 }
                }
                done { set bad 1 }
            }
            if {$bad} { error "gravik: $what line $n: unparsed line '$line'" }
        }
        if {$ctx ni {top done}} { error "gravik: $what ends inside a $ctx block" }
        return $macros
    }
    proc read_file {lef} {
        if {![file exists $lef]} { error "gravik: no LEF $lef" }
        return [parse [::gravik::util::readfile $lef] $lef]
    }
    # One macro of a LEF file; only that macro's lines are read, so that
    # the kit's merged LEF (with header statements this reader does not
    # take) can be read cell by cell.
    variable macro_cache [dict create]
    proc macro {lef cell} {
        variable macro_cache
        if {![file exists $lef]} { error "gravik: no LEF $lef" }
        # read once per file version (path, size, time)
        set key [list [file normalize $lef] [file size $lef] [file mtime $lef] $cell]
        if {[dict exists $macro_cache $key]} { return [dict get $macro_cache $key] }
        set lines {}
        set in 0
        foreach line [split [::gravik::util::readfile $lef] \n] {
            set t [string trim $line]
            if {!$in && $t eq "MACRO $cell"} { set in 1 }
            if {$in} { lappend lines $line }
            if {$in && $t eq "END $cell"} { set in 2; break }
        }
        if {$in != 2} { error "gravik: no macro $cell in $lef" }
        set ms [parse [join $lines \n] "$lef ($cell)"]
        dict set macro_cache $key [dict get $ms $cell]
        return [dict get $ms $cell]
    }

    # ------------------------------------------------------------ geometry
    proc overlaps {a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        expr {$ax1 < $bx2 && $ax2 > $bx1 && $ay1 < $by2 && $ay2 > $by1}
    }
    # 1 if the union of rects (each {x1 y1 x2 y2}) covers box $b
    proc covers {rects b} {
        lassign $b bx1 by1 bx2 by2
        set xs [list $bx1 $bx2]; set ys [list $by1 $by2]
        set in {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {![overlaps $r $b]} continue
            lappend in $r
            foreach x [list $x1 $x2] { if {$x > $bx1 && $x < $bx2} { lappend xs $x } }
            foreach y [list $y1 $y2] { if {$y > $by1 && $y < $by2} { lappend ys $y } }
        }
        set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            for {set j 0} {$j < [llength $ys] - 1} {incr j} {
                set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
                set hit 0
                foreach r $in {
                    lassign $r x1 y1 x2 y2
                    if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} { set hit 1; break }
                }
                if {!$hit} { return 0 }
            }
        }
        return 1
    }
    proc fmt_rect {r} {
        join [lmap v $r {format %.3f [um $v]}] " "
    }

    # ------------------------------------------------------------ access
    # Access check of $cell in a LEF file, or in a layout (.mag/.gds) whose
    # LEF is then written to $rundir first. Returns a dict:
    #   verdict pass|fail, failures {text ...}, size {w h} (um),
    #   points {pin {{x y} ...}} (access points found, um),
    #   blocked {pin {{x y layer owner {rect}} ...}} (covered track points
    #   whose keep-out another net's metal enters).
    proc access {lef_or_layout cell {rundir ""}} {
        set src $lef_or_layout
        if {[string tolower [file extension $src]] ne ".lef"} {
            if {$rundir eq ""} { set rundir [::gravik::build_dir lef access $cell] }
            set src [write $src $cell $rundir]
        }
        set ms [read_file $src]
        if {![dict exists $ms $cell]} { error "gravik: no macro $cell in $src" }
        return [check_macro [dict get $ms $cell] $cell]
    }

    proc check_macro {m cell} {
        set fails {}
        # --- class, site, size
        if {[dict get $m class] ne [rule class]} { lappend fails "CLASS is '[dict get $m class]', not [rule class]" }
        set site [::gravik::cfg template site]
        if {[dict get $m site] ne $site} { lappend fails "SITE is '[dict get $m site]', not $site" }
        if {[dict get $m origin] ne {0 0}} { lappend fails "ORIGIN is not 0 0" }
        if {[llength [dict get $m size]] != 2} { error "gravik: macro $cell has no SIZE" }
        lassign [dict get $m size] w h
        set sw [nm [::gravik::cfg template site_width]]
        set rh [nm [::gravik::cfg template row_height]]
        if {$w <= 0 || $w % $sw != 0} { lappend fails "SIZE width [um $w] is not a multiple of the site width [um $sw]" }
        if {$h != $rh} { lappend fails "SIZE height [um $h] is not the row height [um $rh] of site $site" }
        # --- pins: the configured ports, no more, no fewer
        set pins [dict get $m pins]
        set want [::gravik::cells::ports $cell]
        if {[lsort [dict keys $pins]] ne [lsort $want]} {
            lappend fails "pins [lsort [dict keys $pins]] are not the ports [lsort $want]"
        }
        set signal {}
        dict for {pn p} $pins {
            if {[dict get $p use] eq ""} { lappend fails "pin $pn has no USE" }
            if {[dict get $p direction] eq ""} { lappend fails "pin $pn has no DIRECTION" }
            if {[dict get $p use] eq "SIGNAL"} { lappend signal $pn }
            if {![llength [dict get $p ports]]} { lappend fails "pin $pn has no PORT geometry" }
        }
        # --- pins inside the cell (the rails: the description's power and
        # ground supply pins)
        set rails [list [::gravik::cells::supply_pin $cell power] [::gravik::cells::supply_pin $cell ground]]
        set ov [nm [::gravik::cfg template nwell_x_overhang]]
        lassign [::gravik::cfg template nwell_y] ny1 ny2
        lassign [::gravik::cfg template vgnd_li1] gl1 -
        lassign [::gravik::cfg template vpwr_li1] - pl2
        dict for {pn p} $pins {
            foreach r [dict get $p ports] {
                lassign $r layer x1 y1 x2 y2
                if {[dict get $p use] eq "SIGNAL"} {
                    set box [list 0 0 $w $h]
                } elseif {$layer in {nwell pwell}} {
                    set box [list [expr {-$ov}] [expr {min(0, [nm $ny1])}] [expr {$w + $ov}] [expr {max($h, [nm $ny2])}]]
                } elseif {$layer eq "met1" && $pn in $rails} {
                    continue   ;# the rails, checked against the kit below
                } else {
                    set box [list 0 [nm $gl1] $w [nm $pl2]]
                }
                lassign $box bx1 by1 bx2 by2
                if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
                    lappend fails "pin $pn $layer [fmt_rect [lrange $r 1 end]] is outside the cell"
                }
            }
        }
        # --- rails as the kit's tap cell has them, stretched to the width
        set tap [macro [::gravik::util::hs_lef] [::gravik::cfg template tap_cell]]
        lassign [dict get $tap size] tw
        foreach rail [lsort $rails] {
            set kit {}
            foreach r [dict get $tap pins $rail ports] {
                lassign $r layer x1 y1 x2 y2
                if {$layer ne "met1"} continue
                if {$x1 != 0 || $x2 != $tw} { error "gravik: kit rail $rail is not 0..[um $tw]" }
                lappend kit [list met1 0 $y1 $w $y2]
            }
            if {![llength $kit]} { error "gravik: kit cell has no met1 $rail rail" }
            set ours {}
            if {[dict exists $pins $rail]} {
                foreach r [dict get $pins $rail ports] { if {[lindex $r 0] eq "met1"} { lappend ours $r } }
            }
            if {[lsort $ours] ne [lsort $kit]} {
                lappend fails "$rail met1 [join [lmap r $ours {fmt_rect [lrange $r 1 end]}] {, }] is not the kit's rail [join [lmap r $kit {fmt_rect [lrange $r 1 end]}] {, }]"
            }
        }
        # --- access points
        set half [expr {[nm [rule mcon]] / 2}]
        set layers {li1 met1 met2}
        foreach l $layers { set ko($l) [nm [keepout $l]] }
        set points [dict create]
        set blocked [dict create]
        foreach pn [lsort $signal] {
            dict set points $pn {}
            dict set blocked $pn {}
            set own {}
            foreach r [dict get $pins $pn ports] { if {[lindex $r 0] eq "li1"} { lappend own [lrange $r 1 end] } }
            # other nets' metal: other pins' PORT shapes and all OBS shapes
            set other {}
            dict for {qn q} $pins {
                if {$qn eq $pn} continue
                foreach r [dict get $q ports] {
                    if {[lindex $r 0] in $layers} { lappend other [list {*}$r "pin $qn"] }
                }
            }
            foreach r [dict get $m obs] {
                if {[lindex $r 0] in $layers} { lappend other [list {*}$r OBS] }
            }
            # track points inside the cell and under the pin's li1
            set tracks {}
            if {[llength $own]} {
                set bx1 [tcl::mathfunc::min {*}[lmap r $own {lindex $r 0}]]
                set by1 [tcl::mathfunc::min {*}[lmap r $own {lindex $r 1}]]
                set bx2 [tcl::mathfunc::max {*}[lmap r $own {lindex $r 2}]]
                set by2 [tcl::mathfunc::max {*}[lmap r $own {lindex $r 3}]]
                set tracks [::gravik::template::li1_tracks [um [expr {max(0, $bx1)}]] [um [expr {max(0, $by1)}]] \
                                [um [expr {min($w, $bx2)}]] [um [expr {min($h, $by2)}]]]
            }
            foreach pt $tracks {
                lassign $pt px py
                set cx [nm $px]; set cy [nm $py]
                set sq [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]]
                if {![covers $own $sq]} continue
                set hits {}
                foreach o $other {
                    lassign $o layer x1 y1 x2 y2 owner
                    set k $ko($layer)
                    if {[overlaps [list $x1 $y1 $x2 $y2] [list [expr {$cx - $k}] [expr {$cy - $k}] [expr {$cx + $k}] [expr {$cy + $k}]]]} {
                        lappend hits [list $px $py $layer $owner [fmt_rect [list $x1 $y1 $x2 $y2]]]
                    }
                }
                if {[llength $hits]} {
                    dict lappend blocked $pn {*}$hits
                } else {
                    dict lappend points $pn [list $px $py]
                }
            }
            if {![llength [dict get $points $pn]]} {
                set why [lmap b [lrange [dict get $blocked $pn] 0 3] {
                    lassign $b px py layer owner rect
                    format "(%s %s): %s %s %s" $px $py $owner $layer $rect
                }]
                if {![llength $why]} { set why [list "its li1 covers no mcon square on a track point"] }
                lappend fails "pin $pn has no access point: [join $why {; }]"
            }
        }
        return [dict create verdict [expr {[llength $fails] ? "fail" : "pass"}] \
            failures $fails size [list [um $w] [um $h]] points $points blocked $blocked]
    }

    # ------------------------------------------------------------ compare
    # Compare a committed LEF with one freshly written from the layout.
    # Nothing is normalised: Magic writes no date or path into a cell's LEF,
    # so the two texts must be equal. Returns a dict:
    #   equal 0|1, lines {{n committed fresh} ...} (first differing lines),
    #   offshape {text ...}: pin shapes of the committed LEF that do not lie
    #   on the same pin's shapes (same layer) in the fresh LEF.
    proc compare {committed fresh cell} {
        set a [::gravik::util::readfile $committed]
        set b [::gravik::util::readfile $fresh]
        set la [split $a \n]; set lb [split $b \n]
        set lines {}
        for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
            if {[lindex $la $i] ne [lindex $lb $i]} {
                lappend lines [list [expr {$i + 1}] [lindex $la $i] [lindex $lb $i]]
                if {[llength $lines] >= 20} break
            }
        }
        set ma [read_file $committed]
        set mb [read_file $fresh]
        foreach {f x} [list $committed $ma $fresh $mb] {
            if {![dict exists $x $cell]} { error "gravik: no macro $cell in $f" }
        }
        set pa [dict get $ma $cell pins]; set pb [dict get $mb $cell pins]
        set off {}
        dict for {pn p} $pa {
            if {![dict exists $pb $pn]} { lappend off "pin $pn is not in the layout"; continue }
            foreach r [dict get $p ports] {
                set layer [lindex $r 0]
                set on {}
                foreach q [dict get $pb $pn ports] { if {[lindex $q 0] eq $layer} { lappend on [lrange $q 1 end] } }
                if {![covers $on [lrange $r 1 end]]} {
                    lappend off "pin $pn $layer [fmt_rect [lrange $r 1 end]] does not lie on the layout's $layer of $pn"
                }
            }
        }
        dict for {pn p} $pb {
            if {![dict exists $pa $pn]} { lappend off "layout pin $pn is not in the committed LEF" }
        }
        return [dict create equal [expr {$a eq $b}] lines $lines offshape $off]
    }

    # ------------------------------------------------------------ gate
    # The LEF gate: write the LEF from $layout into $rundir, compare it with
    # the committed $lef, and run the access check on the committed LEF.
    # Writes $rundir/lef_gate.rpt. Returns a dict with verdict pass|fail,
    # failures, compare (see compare), access (see access).
    proc gate {lef layout cell rundir} {
        if {![file exists $lef]} { error "gravik: no LEF $lef" }
        set rundir [file normalize $rundir]
        set fresh [write $layout $cell [file join $rundir fresh]]
        set cmp [compare $lef $fresh $cell]
        set acc [access $lef $cell]
        set fails {}
        if {![dict get $cmp equal]} {
            foreach d [dict get $cmp lines] {
                lassign $d n x y
                lappend fails "line $n differs: committed '[string trim $x]', layout '[string trim $y]'"
            }
        }
        lappend fails {*}[dict get $cmp offshape]
        lappend fails {*}[dict get $acc failures]
        set verdict [expr {[llength $fails] ? "fail" : "pass"}]
        set rpt [list "LEF gate of $cell" "committed: [file normalize $lef]" "written:   $fresh" \
            "compared: exact text, nothing normalised" "SIZE: [dict get $acc size]"]
        dict for {pn pts} [dict get $acc points] {
            lappend rpt "access $pn: [llength $pts] point(s) [join [lmap p $pts {format (%s) [join $p { }]}] { }]"
        }
        foreach f $fails { lappend rpt "FAIL: $f" }
        lappend rpt "verdict: $verdict"
        ::gravik::util::writefile [file join $rundir lef_gate.rpt] "[join $rpt \n]\n"
        return [dict create verdict $verdict failures $fails compare $cmp access $acc]
    }
}
