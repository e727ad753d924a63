# Coupling step: Magic's extracted coupling between facing fingers checked
# against a two-dimensional field solve of the finger cross-section
# (docs/specification.md, "Coupling against the field solve").
#
# The stack of the field solve: the metal levels' heights and thicknesses
# from the height lines of the kit's Magic technology file, the
# dielectrics' permittivities and the conformal films from the
# specification (field.*). scripts/field2d.py solves it.
#
# The fixtures (tests/cases/coupling/fixtures.tcl) are finger arrays of the
# kinds the cells draw. Each is drawn in Magic at two finger lengths and
# extracted at every RC style through ::gravik::extract::rc_netlist (the
# cells' own extraction); the coupling per um of facing edge is the
# difference of the pair's coupling between the two lengths divided by the
# difference of the lengths, so that the finger ends drop out. Each RC
# style's value must lie within coupling.tolerance_pct of the field solve.
namespace eval ::gravik::coupling {
    namespace export *
    # Magic's layer names, and the contact between a layer and the next up
    variable magic_layer {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 met5 metal5}
    variable magic_via {li1 viali met1 m2contact met2 m3contact met3 via3 met4 via4}
}

# The kit's Magic technology file.
proc ::gravik::coupling::tech_file {} {
    set f [file join [::gravik::util::techdir] magic [::gravik::util::pdk].tech]
    if {![file exists $f]} { error "gravik: no Magic technology file $f" }
    return $f
}

# Height lines of a Magic technology file: dict type -> {z thickness}.
# A type named twice with other values is an error.
proc ::gravik::coupling::heights {{tech ""}} {
    if {$tech eq ""} { set tech [tech_file] }
    if {![file exists $tech]} { error "gravik: no Magic technology file $tech" }
    set out [dict create]
    foreach line [split [::gravik::util::readfile $tech] \n] {
        if {![regexp {^\s*height\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> types z t]} continue
        if {![string is double -strict $z] || ![string is double -strict $t]} {
            error "gravik: unreadable height line in $tech: $line"
        }
        foreach ty [split $types ,] {
            if {[dict exists $out $ty] && [dict get $out $ty] ne [list $z $t]} {
                error "gravik: $tech gives two heights for $ty"
            }
            dict set out $ty [list $z $t]
        }
    }
    return $out
}

# The z of a stack plane: "ground" (the substrate), "top" (the domain's
# top) or a metal level's bottom.
proc ::gravik::coupling::plane {name metals} {
    switch -- $name {
        ground { return [::gravik::cfg field ground_z] }
        top { return [lindex [::gravik::cfg field domain_um] 1] }
    }
    if {![dict exists $metals $name]} { error "gravik: stack plane '$name' is not a metal level" }
    return [lindex [dict get $metals $name] 0]
}

# The text of the solver's stack file. field: the specification's field
# section (default the configuration's); tech: the Magic technology file.
proc ::gravik::coupling::stack_text {{tech ""} {field ""}} {
    if {$field eq ""} { set field [::gravik::cfg field] }
    set h [heights $tech]
    set metals [dict create]
    dict for {m ty} [dict get $field metals] {
        if {![dict exists $h $ty]} { error "gravik: the Magic technology file has no height line for $ty (metal $m)" }
        dict set metals $m [dict get $h $ty]
    }
    lassign [dict get $field domain_um] half height
    set t "# gravik field stack: metals from the Magic technology file's height lines,\n"
    append t "# dielectrics from docs/specification.md (field.planar, field.conformal)\n"
    append t "domain [expr {-$half}] $half [dict get $field ground_z] $height\n"
    append t "ground [dict get $field ground_z]\n"
    dict for {m zt} $metals { append t "metal $m [lindex $zt 0] [lindex $zt 1]\n" }
    dict for {name v} [dict get $field planar] {
        if {[llength $v] != 3 || ![string is double -strict [lindex $v 0]]} {
            error "gravik: dielectric $name: '$v' is not {permittivity from to}"
        }
        lassign $v k from to
        set z1 [expr {$from eq "ground" ? [dict get $field ground_z] : [plane $from $metals]}]
        set z2 [expr {$to eq "top" ? $height : [plane $to $metals]}]
        append t "planar $name $k $z1 $z2\n"
    }
    dict for {name v} [dict get $field conformal] {
        if {[llength $v] != 5 || ![string is double -strict [lindex $v 0]]} {
            error "gravik: film $name: '$v' is not {permittivity on over side no_metal}"
        }
        append t "conformal $name $v\n"
    }
    return $t
}

# The fixtures: dict name -> description (tests/cases/coupling/fixtures.tcl,
# read in a safe interpreter and checked).
proc ::gravik::coupling::fixtures {{file ""}} {
    variable magic_layer
    if {$file eq ""} { set file [file join $::gravik::root tests cases coupling fixtures.tcl] }
    if {![file exists $file]} { error "gravik: no coupling fixtures $file" }
    set i [interp create -safe]
    try {
        if {[catch {$i eval [::gravik::util::readfile $file]} msg]} { error "gravik: $file: $msg" }
        if {![$i eval {info exists fixtures}]} { error "gravik: $file sets no variable 'fixtures'" }
        set d [$i eval {set fixtures}]
    } finally { interp delete $i }
    if {[catch {dict size $d} n] || $n == 0} { error "gravik: $file: 'fixtures' is not a dict of fixtures" }
    dict for {name fx} $d {
        foreach k {title layers width spacing fingers pair} {
            if {![dict exists $fx $k]} { error "gravik: fixture $name has no $k" }
        }
        foreach l [dict get $fx layers] {
            if {![dict exists $magic_layer $l]} { error "gravik: fixture $name: layer $l is not one the check draws" }
        }
        foreach k {width spacing} {
            if {![string is double -strict [dict get $fx $k]] || [dict get $fx $k] <= 0} {
                error "gravik: fixture $name: $k '[dict get $fx $k]'"
            }
        }
        set n [dict get $fx fingers]
        if {![string is integer -strict $n] || $n < 2} { error "gravik: fixture $name: fingers '$n'" }
        set names {}
        for {set j 0} {$j < $n} {incr j} { lappend names f$j }
        if {[llength [dict get $fx pair]] != 2 || [lindex [dict get $fx pair] 0] ni $names
            || [lindex [dict get $fx pair] 1] ni $names} {
            error "gravik: fixture $name: pair {[dict get $fx pair]} is not two of its fingers $names"
        }
    }
    return $d
}

# x extent of finger j of a fixture, the array centred on x = 0.
proc ::gravik::coupling::finger_x {fx j} {
    set w [dict get $fx width]; set s [dict get $fx spacing]; set n [dict get $fx fingers]
    set x0 [expr {-($n * $w + ($n - 1) * $s) / 2.0}]
    set x1 [expr {$x0 + $j * ($w + $s)}]
    return [list $x1 [expr {$x1 + $w}]]
}

# The cross-section for the solver.
proc ::gravik::coupling::geometry_text {fx} {
    set t "# gravik coupling fixture: [dict get $fx title]\n"
    for {set j 0} {$j < [dict get $fx fingers]} {incr j} {
        lassign [finger_x $fx $j] x1 x2
        foreach l [dict get $fx layers] { append t [format "wire f%d %s %.4f %.4f\n" $j $l $x1 $x2] }
    }
    return $t
}

# The Python that runs the solver: Debian's, where scripts/setup.sh
# installs python3-numpy and python3-scipy.
proc ::gravik::coupling::python {} {
    set py /usr/bin/python3
    if {![file executable $py]} { error "gravik: no $py to run the field solver" }
    return $py
}

# Run the solver on a stack and a geometry file; returns the parsed
# result: dict coupling {a b} -> aF/um, ground a -> aF/um, grid {nx nz}.
# opts: h grade refine (defaults: the specification's). Any line of its
# output that is not read, or an exit other than 0, is an error.
proc ::gravik::coupling::run_solver {stack geometry {opts {}} {py ""}} {
    if {$py eq ""} { set py [python] }
    set o [dict merge [dict create h [::gravik::cfg field h_um] grade [::gravik::cfg field grade] \
                           refine [::gravik::cfg field refine]] $opts]
    set script [file join $::gravik::root scripts field2d.py]
    lassign [chan pipe] er ew
    set rc [catch {exec -ignorestderr $py $script $stack $geometry --h [dict get $o h] \
                       --grade [dict get $o grade] --refine [dict get $o refine] 2>@ $ew} out]
    close $ew
    set err [read $er]; close $er
    if {$rc} { error "gravik: the field solver failed: [string trim "$out\n$err"]" }
    return [parse_solver $out]
}
proc ::gravik::coupling::parse_solver {text} {
    set r [dict create coupling {} ground {} total {}]
    foreach line [split [string trim $text] \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -regexp -matchvar m -- $line {
            {^grid ([0-9]+) ([0-9]+)$} { dict set r grid [lrange $m 1 2] }
            {^coupling (\S+) (\S+) (\S+)$} {
                if {![string is double -strict [lindex $m 3]]} { error "gravik: field solver line not read: $line" }
                dict set r coupling [lsort [lrange $m 1 2]] [lindex $m 3]
            }
            {^(ground|total) (\S+) (\S+)$} {
                if {![string is double -strict [lindex $m 3]]} { error "gravik: field solver line not read: $line" }
                dict set r [lindex $m 1] [lindex $m 2] [lindex $m 3]
            }
            default { error "gravik: field solver line not read: '$line'" }
        }
    }
    if {![dict exists $r grid] || ![dict size [dict get $r coupling]]} {
        error "gravik: the field solver's output has no grid or no coupling line"
    }
    return $r
}
# The coupling of a solver result between a and b (aF/um); a pair the
# result does not hold is an error.
proc ::gravik::coupling::solved_pair {r a b} {
    set k [lsort [list $a $b]]
    if {![dict exists $r coupling $k]} { error "gravik: the field solve has no coupling between $a and $b" }
    return [dict get $r coupling $k]
}

# Field solve of a fixture: the pair's coupling per um (aF/um).
proc ::gravik::coupling::solve {name fx rundir {opts {}}} {
    set dir [file join [file normalize $rundir] field $name]
    set stack [::gravik::util::writefile [file join $dir stack.txt] [stack_text]]
    set geo [::gravik::util::writefile [file join $dir geometry.txt] [geometry_text $fx]]
    set r [run_solver $stack $geo $opts]
    ::gravik::util::writefile [file join $dir result.txt] $r
    return [solved_pair $r {*}[dict get $fx pair]]
}

# Magic cell name of a fixture at a length.
proc ::gravik::coupling::cell_name {name len} { return [format "gravik_cc_%s_L%s" $name [string map {. p} $len]] }

# Magic script that draws a fixture at one length and writes its GDS.
# Fingers run from y = 0 to the length. A stacked finger's layers are
# joined by a via on a pad past one end (even fingers below, odd ones
# above, so that neighbouring pads keep apart); the ends are the same at
# both lengths, so they drop out of the difference.
proc ::gravik::coupling::draw_script {name fx len gds} {
    variable magic_layer; variable magic_via
    set layers [dict get $fx layers]
    set s "load [cell_name $name $len]\n"
    for {set j 0} {$j < [dict get $fx fingers]} {incr j} {
        lassign [finger_x $fx $j] x1 x2
        set y1 0; set y2 $len
        if {[llength $layers] > 1} {
            set xc [expr {($x1 + $x2) / 2.0}]
            if {$j % 2 == 0} {
                set y1 -0.6; set py1 -0.6; set py2 -0.28
            } else {
                set y2 [expr {$len + 0.6}]; set py1 [expr {$len + 0.28}]; set py2 $y2
            }
            foreach l $layers {
                append s [format "box values %.4fum %.4fum %.4fum %.4fum\npaint %s\n" \
                              [expr {$xc - 0.16}] $py1 [expr {$xc + 0.16}] $py2 [dict get $magic_layer $l]]
            }
            foreach l [lrange $layers 0 end-1] {
                append s [format "box values %.4fum %.4fum %.4fum %.4fum\npaint %s\n" \
                              [expr {$xc - 0.16}] $py1 [expr {$xc + 0.16}] $py2 [dict get $magic_via $l]]
            }
        }
        foreach l $layers {
            append s [format "box values %.4fum %.4fum %.4fum %.4fum\npaint %s\n" $x1 $y1 $x2 $y2 [dict get $magic_layer $l]]
        }
        append s [format "box values %.4fum 1um %.4fum 1.1um\nlabel f%d c %s\n" $x1 $x2 $j [dict get $magic_layer [lindex $layers 0]]]
    }
    append s "gds write [list $gds]\n"
    return $s
}

# Magic's extraction of a fixture: dict length -> rc -> netlist, drawn at
# both lengths and extracted at every RC style by the cells' own
# extraction (::gravik::extract::rc_netlist).
proc ::gravik::coupling::magic_netlists {name fx rundir} {
    set dir [file join [file normalize $rundir] magic $name]
    set lens [::gravik::cfg coupling lengths_um]
    if {[llength $lens] != 2 || [lindex $lens 1] <= [lindex $lens 0]} { error "gravik: coupling.lengths_um must be two rising lengths" }
    set out [dict create]
    foreach len $lens {
        set cell [cell_name $name $len]
        set gds [file join $dir $cell.gds]
        file delete -force $gds
        set log [::gravik::util::magic [file join $dir draw_$len] [draw_script $name $fx $len $gds] draw.log]
        if {![file exists $gds]} { error "gravik: Magic wrote no GDS of fixture $name at $len um:\n$log" }
        foreach rc [::gravik::cfg margin rc_styles] {
            dict set out $len $rc [::gravik::extract::rc_netlist $gds $cell $rc [file join $dir extract_$len]]
        }
    }
    return $out
}

# Magic's coupling per um of facing edge for a fixture, per RC style
# (dict rc -> aF/um), from its netlists (::magic_netlists): the pair's
# coupling at the longer length less that at the shorter, over the
# difference of the lengths.
proc ::gravik::coupling::per_um {name fx netlists} {
    lassign [::gravik::cfg coupling lengths_um] l1 l2
    set out [dict create]
    foreach rc [::gravik::cfg margin rc_styles] {
        foreach len [list $l1 $l2] {
            if {![dict exists $netlists $len $rc]} { error "gravik: no netlist of fixture $name, length $len at $rc" }
            set c($len) [pair_coupling [dict get $netlists $len $rc] {*}[dict get $fx pair]]
        }
        # farads per um of length, in aF/um
        dict set out $rc [expr {($c($l2) - $c($l1)) / ($l2 - $l1) * 1e18}]
    }
    return $out
}
# The coupling between nets a and b of an extracted netlist, in farads:
# none is an error (a fixture whose fingers do not couple is not read as 0).
proc ::gravik::coupling::pair_coupling {netlist a b} {
    set c [::gravik::extract::coupling [::gravik::extract::read_caps $netlist] $a $b]
    if {$c <= 0} { error "gravik: no coupling between $a and $b in $netlist" }
    return $c
}

# Grid convergence: the solves at h (a) and at h/2 (b) agree within
# field.convergence_pct of b.
proc ::gravik::coupling::converged {a b} {
    if {$b <= 0} { error "gravik: a solve of $b at h/2" }
    return [expr {100.0 * abs($a - $b) / $b <= [::gravik::cfg field convergence_pct] + 1e-12}]
}

# Verdict of one ratio (Magic / field solve) against the tolerance.
proc ::gravik::coupling::within {ratio} {
    set tol [expr {[::gravik::cfg coupling tolerance_pct] / 100.0}]
    return [expr {abs($ratio - 1.0) <= $tol + 1e-12}]
}

# The check over every fixture: {pass rows fails}, a row per fixture
# {fixture title field aF/um magic {rc aF/um ..} ratio {rc r ..}}.
# given: optional dict fixture -> {field aF/um netlists {..}}, the field
# solve and Magic's netlists of an earlier run (neither is rerun).
proc ::gravik::coupling::check {rundir {given {}}} {
    set rows {}
    set fails {}
    dict for {name fx} [fixtures] {
        if {[dict exists $given $name field]} { set f [dict get $given $name field] } else { set f [solve $name $fx $rundir] }
        if {![string is double -strict $f] || $f <= 0} { error "gravik: field solve of $name gave '$f'" }
        if {[dict exists $given $name netlists]} {
            set nls [dict get $given $name netlists]
        } else {
            set nls [magic_netlists $name $fx $rundir]
        }
        set m [per_um $name $fx $nls]
        set row [dict create fixture $name title [dict get $fx title] field $f netlists $nls]
        foreach rc [::gravik::cfg margin rc_styles] {
            set r [expr {[dict get $m $rc] / $f}]
            dict set row magic $rc [dict get $m $rc]
            dict set row ratio $rc $r
            if {![within $r]} { lappend fails "$name $rc: Magic [format %.1f [dict get $m $rc]] aF/um is [format %.3f $r] x the field solve [format %.1f $f]" }
        }
        lappend rows $row
    }
    return [dict create pass [expr {![llength $fails]}] rows $rows fails $fails]
}

# Verdict over rows (as ::check writes them): {pass fails}.
proc ::gravik::coupling::judge {rows} {
    if {![llength $rows]} { error "gravik: no coupling rows to judge" }
    set fails {}
    foreach row $rows {
        foreach rc [::gravik::cfg margin rc_styles] {
            if {![dict exists $row ratio $rc]} { error "gravik: row [dict get $row fixture] has no ratio at $rc" }
            if {![within [dict get $row ratio $rc]]} { lappend fails "[dict get $row fixture] $rc" }
        }
    }
    return [list [expr {![llength $fails]}] $fails]
}

proc ::gravik::coupling::format_rows {rows} {
    set rcs [::gravik::cfg margin rc_styles]
    set out [format "%-16s %10s" fixture field]
    foreach rc $rcs { append out [format " %10s" "Magic $rc"] }
    foreach rc $rcs { append out [format " %9s" "ratio $rc"] }
    append out "\n"
    foreach row $rows {
        append out [format "%-16s %10.1f" [dict get $row fixture] [dict get $row field]]
        foreach rc $rcs { append out [format " %10.1f" [dict get $row magic $rc]] }
        foreach rc $rcs {
            set r [dict get $row ratio $rc]
            append out [format " %9s" [format "%.3f%s" $r [expr {[within $r] ? "" : "!"}]]]
        }
        append out "\n"
    }
    append out "(aF per um of facing edge between the middle finger and its neighbour; ratio = Magic / field solve, within [::gravik::cfg coupling tolerance_pct] % of 1 at every RC style; ! outside)\n"
    return $out
}

# Magic's version, as `magic --version` prints it.
proc ::gravik::coupling::magic_version {} {
    ::gravik::util::need_tool magic
    if {[catch {exec magic --version < /dev/null 2>@1} v]} { error "gravik: magic --version failed: $v" }
    return [string trim $v]
}

# The check's rows, kept in build/coupling/ under a key made of the
# fixtures, the stack, Magic's version and the code of the solver and of
# the coupling and extraction steps: recomputed when one changes. Used
# for the margin table's row at the field-solved coupling.
proc ::gravik::coupling::results {} {
    set key [list [::gravik::util::readfile [file join $::gravik::root tests cases coupling fixtures.tcl]] \
                 [stack_text] [magic_version] [::gravik::cfg coupling] [::gravik::cfg rc_styles]]
    foreach f {gravik/coupling.tcl gravik/extract.tcl scripts/field2d.py} {
        lappend key [::gravik::util::readfile [file join $::gravik::root $f]]
    }
    set sum [lindex [exec sha256sum << $key] 0]
    set dir [::gravik::build_dir coupling cache]
    set cache [file join $dir rows.$sum]
    if {[file exists $cache]} {
        set r [::gravik::util::readfile $cache]
        if {![catch {dict get $r rows}]} { return $r }
    }
    set r [check [file join $dir run]]
    foreach f [glob -nocomplain -directory $dir rows.*] { file delete $f }
    ::gravik::util::writefile $cache $r
    return $r
}

# Field solve / Magic's nominal coupling for a fixture (the factor the
# margin's field row scales the cell's coupling by).
proc ::gravik::coupling::field_factor {fixture {r ""}} {
    if {$r eq ""} { set r [results] }
    foreach row [dict get $r rows] {
        if {[dict get $row fixture] eq $fixture} {
            return [expr {[dict get $row field] / [dict get $row magic nom]}]
        }
    }
    error "gravik: no coupling fixture '$fixture'"
}
