# The coupling check (gravik/coupling.tcl, docs/specification.md,
# "Coupling against the field solve"): this machine's Magic against the
# field solve of the finger fixtures at every RC style; copies whose
# coupling read is halved or doubled, and copies with one fixture at one
# RC style just past the tolerance on each side (and just inside), which
# must fail (pass); inputs that are missing or garbled, which must be
# errors; and setup, which must fail on a copy whose extraction fails.
source [file join [file dirname [info script]] .. testutil.tcl]
if {![project_tests]} { gravik_test_done; cleanupTests; return }
proc rundir {n} { file join $::repo build tests coupling $n }
set tol [expr {[::gravik::cfg coupling tolerance_pct] / 100.0}]
set rcs [::gravik::cfg margin rc_styles]

test coupling-1.1 "this machine's Magic: every fixture's coupling per um at every RC style within the tolerance of the field solve" -body {
    # the check as setup ran it (kept in build/coupling under a key of
    # Magic's version, the stack, the fixtures and the code: run anew
    # when one of them changed)
    set ::R [::gravik::coupling::results]
    set t "Magic [::gravik::coupling::magic_version] against the field solve (field: scripts/field2d.py on the stack of docs/specification.md)\n"
    append t [::gravik::coupling::format_rows [dict get $::R rows]]
    puts $t
    ::gravik::signoff::record coupling $t
    list [dict get $::R pass] [llength [dict get $::R rows]] [dict get $::R fails]
} -result {1 3 {}}

# the field solve and Magic's netlists of coupling-1.1, handed to the
# copies so that neither is rerun
proc given {} {
    set g [dict create]
    foreach row [dict get $::R rows] {
        dict set g [dict get $row fixture] [dict create field [dict get $row field] netlists [dict get $row netlists]]
    }
    return $g
}
# the check run by a copy of gravik/coupling.tcl with a patch applied
proc patched_check {patch tag} {
    set dir [rundir patched_$tag]
    ::gravik::signoff::patched_copy $patch $dir
    set c [interp create]
    try {
        $c eval [list lappend auto_path $::repo]
        $c eval {package require gravik}
        $c eval [list source [file join $dir gravik coupling.tcl]]
        return [$c eval [list ::gravik::coupling::check [rundir patched_${tag}_run] [given]]]
    } finally { interp delete $c }
}
proc nfails {r} { llength [dict get $r fails] }

test coupling-2.halve {a copy whose coupling read is halved fails at every fixture and RC style} -body {
    set r [patched_check [file join $::repo tests cases coupling halve_read.patch] halve]
    list [dict get $r pass] [nfails $r]
} -result {0 9}
test coupling-2.double {a copy whose coupling read is doubled fails at every fixture and RC style} -body {
    set r [patched_check [file join $::repo tests cases coupling double_read.patch] double]
    list [dict get $r pass] [nfails $r]
} -result {0 9}

# one fixture at one RC style moved to a ratio just past (or just inside)
# the tolerance, the rest as measured: the template patch gets the factor
# from this run's ratio
proc one_scaled {tag fixture rc target} {
    foreach row [dict get $::R rows] {
        if {[dict get $row fixture] eq $fixture} { set ratio [dict get $row ratio $rc] }
    }
    set factor [expr {$target / $ratio}]
    set t [::gravik::util::readfile [file join $::repo tests cases coupling scale_one.patch.in]]
    set t [string map [list @FIXTURE@ $fixture @RC@ $rc @FACTOR@ [format %.9f $factor]] $t]
    set p [::gravik::util::writefile [file join [rundir patches] $tag.patch] $t]
    set r [patched_check $p $tag]
    set got {}
    foreach row [dict get $r rows] {
        if {[dict get $row fixture] eq $fixture} { set got [dict get $row ratio $rc] }
    }
    puts [format "  %s %s: ratio %.4f (target %.4f), pass %d, failing: %s" $fixture $rc $got $target [dict get $r pass] [dict get $r fails]]
    return [list [dict get $r pass] [lmap f [dict get $r fails] { lrange $f 0 1 }]]
}
foreach {tag fixture rc target expect} [list \
    one_high_past met1met2_array nom  [expr {1 + $tol + 0.001}] {0 {{met1met2_array nom:}}} \
    one_low_past  met1met2_array nom  [expr {1 - $tol - 0.001}] {0 {{met1met2_array nom:}}} \
    one_high_in   met1met2_array nom  [expr {1 + $tol - 0.001}] {1 {}} \
    one_low_in    met1met2_array nom  [expr {1 - $tol + 0.001}] {1 {}} \
    li1_high_past li1_array      lrlc [expr {1 + $tol + 0.001}] {0 {{li1_array lrlc:}}} \
    li1_low_past  li1_array      hrhc [expr {1 - $tol - 0.001}] {0 {{li1_array hrhc:}}} \
] {
    test coupling-2.$tag "$fixture at $rc alone moved to a ratio of [format %.3f $target], the rest as measured: pass [lindex $expect 0]" -body {
        one_scaled $tag $fixture $rc $target
    } -result $expect
}

# the verdict on planted rows: one item just past the limit on each side
proc planted {fixture rc ratio} {
    set rows {}
    foreach fx {li1_array met1_array met1met2_array} {
        set row [dict create fixture $fx]
        foreach s $::rcs { dict set row ratio $s [expr {$fx eq $fixture && $s eq $rc ? $ratio : 1.0}] }
        lappend rows $row
    }
    return $rows
}
foreach {tag ratio expect} [list high_past [expr {1 + $tol + 1e-4}] 0 low_past [expr {1 - $tol - 1e-4}] 0 \
                                 high_in [expr {1 + $tol - 1e-4}] 1 low_in [expr {1 - $tol + 1e-4}] 1] {
    test coupling-3.$tag "planted rows, met1_array at hrhc at a ratio of [format %.4f $ratio]: pass $expect" -body {
        lassign [::gravik::coupling::judge [planted met1_array hrhc $ratio]] ok fails
        list $ok $fails
    } -result [list $expect [expr {$expect ? {} : {{met1_array hrhc}}}]]
}
test coupling-3.no_rows {no rows to judge is an error} -body {
    ::gravik::coupling::judge {}
} -returnCodes error -match glob -result {*no coupling rows*}
test coupling-3.no_style {a row without one RC style's ratio is an error} -body {
    ::gravik::coupling::judge [list [dict create fixture x ratio {nom 1.0 hrhc 1.0}]]
} -returnCodes error -match glob -result {*no ratio at lrlc*}

# ------------------------------------------------------------ garbled inputs
proc fixture_netlists {name} {
    foreach row [dict get $::R rows] { if {[dict get $row fixture] eq $name} { return [dict get $row netlists] } }
}
test coupling-4.no_pair {a netlist without the pair's coupling capacitor is an error, not a zero} -body {
    set nls [fixture_netlists met1_array]
    set l [lindex [::gravik::cfg coupling lengths_um] 1]
    set t [::gravik::util::readfile [dict get $nls $l nom]]
    set t [regsub -all -line {^C\S*\s+(f1\s+f2|f2\s+f1)\s.*$} $t {}]
    dict set nls $l nom [::gravik::util::writefile [file join [rundir garbled] nopair.spice] $t]
    ::gravik::coupling::per_um met1_array [dict get [::gravik::coupling::fixtures] met1_array] $nls
} -returnCodes error -match glob -result {*no coupling between f1 and f2*}
test coupling-4.garbled_cap {a netlist with an unreadable capacitor value is an error} -body {
    set nls [fixture_netlists met1_array]
    set l [lindex [::gravik::cfg coupling lengths_um] 0]
    set t [regsub -line {^(C\S*\s+\S+\s+\S+\s+)\S+} [::gravik::util::readfile [dict get $nls $l hrhc]] {\1x1.2ff}]
    dict set nls $l hrhc [::gravik::util::writefile [file join [rundir garbled] badcap.spice] $t]
    ::gravik::coupling::per_um met1_array [dict get [::gravik::coupling::fixtures] met1_array] $nls
} -returnCodes error -match glob -result {*cannot read number*}
test coupling-4.no_netlist {a missing netlist of one RC style is an error} -body {
    set nls [fixture_netlists met1_array]
    dict unset nls [lindex [::gravik::cfg coupling lengths_um] 0] lrlc
    ::gravik::coupling::per_um met1_array [dict get [::gravik::coupling::fixtures] met1_array] $nls
} -returnCodes error -match glob -result {*no netlist of fixture met1_array*lrlc*}
test coupling-4.no_fixtures {a missing fixture file is an error} -body {
    ::gravik::coupling::fixtures [file join [rundir garbled] none.tcl]
} -returnCodes error -match glob -result {*no coupling fixtures*}
test coupling-4.bad_fixture {a fixture on a layer the check does not draw, or with a pair that is not its fingers, is an error} -body {
    set f1 [::gravik::util::writefile [file join [rundir garbled] f1.tcl] {set fixtures {x {title x layers {poly} width 0.15 spacing 0.21 fingers 3 pair {f0 f1}}}}]
    set f2 [::gravik::util::writefile [file join [rundir garbled] f2.tcl] {set fixtures {x {title x layers {met1} width 0.14 spacing 0.14 fingers 3 pair {f1 f3}}}}]
    set f3 [::gravik::util::writefile [file join [rundir garbled] f3.tcl] {set fixtures {x {title x layers {met1} width 0.14 fingers 3 pair {f0 f1}}}}]
    lmap f [list $f1 $f2 $f3] { catch {::gravik::coupling::fixtures $f} m; set m }
} -match glob -result {{*layer poly is not one the check draws*} {*pair {f1 f3} is not two of its fingers*} {*fixture x has no spacing*}}
test coupling-4.no_magic {without Magic on PATH the check is an error, not a pass} -body {
    set s [::gravik::util::writefile [file join [rundir garbled] nomagic.tcl] [string map [list @REPO@ [list $::repo] @DIR@ [list [rundir nomagic]]] {
        lappend auto_path @REPO@
        package require gravik
        set fx [dict get [::gravik::coupling::fixtures] met1_array]
        if {[catch {::gravik::coupling::magic_netlists met1_array $fx @DIR@} m]} { puts "ERROR $m" } else { puts "RAN" }
    }]]
    set out [exec env PATH=/nonexistent [info nameofexecutable] $s]
    string range $out 0 60
} -match glob -result {ERROR gravik: tool 'magic' is not on PATH*}

# setup on a copy whose extraction fails: the copy's scripts/setup.sh must
# exit non-zero and name the Magic version it found
test coupling-5.setup {setup fails on a copy whose coupling read is halved, naming the Magic version} -body {
    set dir [rundir setup_copy]
    file delete -force $dir
    file mkdir $dir
    foreach f {gravik scripts labs} { file copy [file join $::repo $f] [file join $dir $f] }
    file mkdir [file join $dir tests cases]
    file copy [file join $::repo tests cases coupling] [file join $dir tests cases coupling]
    exec patch -p1 -d $dir -i [file join $::repo tests cases coupling halve_read.patch] --no-backup-if-mismatch
    set rc [catch {exec bash [file join $dir scripts setup.sh] 2>@1} out]
    puts $out
    list $rc [regexp "Magic [string map {. \\.} [::gravik::coupling::magic_version]]'s extraction fails the coupling fixtures" $out] \
        [regexp {setup: the coupling check failed} $out]
} -result {1 1 1}

gravik_test_done; cleanupTests; return }
proc rundir {n} { file join $::repo build tests coupling $n }
set tol [expr {[::gravik::cfg coupling tolerance_pct] / 100.0}]
set rcs [::gravik::cfg margin rc_styles]

test coupling-1.1 "this machine's Magic: every fixture's coupling per um at every RC style within the tolerance of the field solve" -body {
    # the check as setup ran it (kept in build/coupling under a key of
    # Magic's version, the stack, the fixtures and the code: run anew
    # when one of them changed)
    set ::R [::gravik::coupling::results]
    set t "Magic [::gravik::coupling::magic_version] against the field solve (field: scripts/field2d.py on the stack of docs/specification.md)\n"
    append t [::gravik::coupling::format_rows [dict get $::R rows]]
    puts $t
    ::gravik::signoff::record coupling $t
    list [dict get $::R pass] [llength [dict get $::R rows]] [dict get $::R fails]
} -result {1 3 {}}

# the field solve and Magic's netlists of coupling-1.1, handed to the
# copies so that neither is rerun
proc given {} {
    set g [dict create]
    foreach row [dict get $::R rows] {
        dict set g [dict get $row fixture] [dict create field [dict get $row field] netlists [dict get $row netlists]]
    }
    return $g
}
# the check run by a copy of gravik/coupling.tcl with a patch applied
proc patched_check {patch tag} {
    set dir [rundir patched_$tag]
    ::gravik::signoff::patched_copy $patch $dir
    set c [interp create]
    try {
        $c eval [list lappend auto_path $::repo]
        $c eval {package require gravik}
        $c eval [list source [file join $dir gravik coupling.tcl]]
        return [$c eval [list ::gravik::coupling::check [rundir patched_${tag}_run] [given]]]
    } finally { interp delete $c }
}
proc nfails {r} { llength [dict get $r fails] }

test coupling-2.halve {a copy whose coupling read is halved fails at every fixture and RC style} -body {
    set r [patched_check [file join $::repo tests cases coupling halve_read.patch] halve]
    list [dict get $r pass] [nfails $r]
} -result {0 9}
test coupling-2.double {a copy whose coupling read is doubled fails at every fixture and RC style} -body {
    set r [patched_check [file join $::repo tests cases coupling double_read.patch] double]
    list [dict get $r pass] [nfails $r]
} -result {0 9}

# one fixture at one RC style moved to a ratio just past (or just inside)
# the tolerance, the rest as measured: the template patch gets the factor
# from this run's ratio
proc one_scaled {tag fixture rc target} {
    foreach row [dict get $::R rows] {
        if {[dict get $row fixture] eq $fixture} { set ratio [dict get $row ratio $rc] }
    }
    set factor [expr {$target / $ratio}]
    set t [::gravik::util::readfile [file join $::repo tests cases coupling scale_one.patch.in]]
    set t [string map [list @FIXTURE@ $fixture @RC@ $rc @FACTOR@ [format %.9f $factor]] $t]
    set p [::gravik::util::writefile [file join [rundir patches] $tag.patch] $t]
    set r [patched_check $p $tag]
    set got {}
    foreach row [dict get $r rows] {
        if {[dict get $row fixture] eq $fixture} { set got [dict get $row ratio $rc] }
    }
    puts [format "  %s %s: ratio %.4f (target %.4f), pass %d, failing: %s" $fixture $rc $got $target [dict get $r pass] [dict get $r fails]]
    return [list [dict get $r pass] [lmap f [dict get $r fails] { lrange $f 0 1 }]]
}
foreach {tag fixture rc target expect} [list \
    one_high_past met1met2_array nom  [expr {1 + $tol + 0.001}] {0 {{met1met2_array nom:}}} \
    one_low_past  met1met2_array nom  [expr {1 - $tol - 0.001}] {0 {{met1met2_array nom:}}} \
    one_high_in   met1met2_array nom  [expr {1 + $tol - 0.001}] {1 {}} \
    one_low_in    met1met2_array nom  [expr {1 - $tol + 0.001}] {1 {}} \
    li1_high_past li1_array      lrlc [expr {1 + $tol + 0.001}] {0 {{li1_array lrlc:}}} \
    li1_low_past  li1_array      hrhc [expr {1 - $tol - 0.001}] {0 {{li1_array hrhc:}}} \
] {
    test coupling-2.$tag "$fixture at $rc alone moved to a ratio of [format %.3f $target], the rest as measured: pass [lindex $expect 0]" -body {
        one_scaled $tag $fixture $rc $target
    } -result $expect
}

# the verdict on planted rows: one item just past the limit on each side
proc planted {fixture rc ratio} {
    set rows {}
    foreach fx {li1_array met1_array met1met2_array} {
        set row [dict create fixture $fx]
        foreach s $::rcs { dict set row ratio $s [expr {$fx eq $fixture && $s eq $rc ? $ratio : 1.0}] }
        lappend rows $row
    }
    return $rows
}
foreach {tag ratio expect} [list high_past [expr {1 + $tol + 1e-4}] 0 low_past [expr {1 - $tol - 1e-4}] 0 \
                                 high_in [expr {1 + $tol - 1e-4}] 1 low_in [expr {1 - $tol + 1e-4}] 1] {
    test coupling-3.$tag "planted rows, met1_array at hrhc at a ratio of [format %.4f $ratio]: pass $expect" -body {
        lassign [::gravik::coupling::judge [planted met1_array hrhc $ratio]] ok fails
        list $ok $fails
    } -result [list $expect [expr {$expect ? {} : {{met1_array hrhc}}}]]
}
test coupling-3.no_rows {no rows to judge is an error} -body {
    ::gravik::coupling::judge {}
} -returnCodes error -match glob -result {*no coupling rows*}
test coupling-3.no_style {a row without one RC style's ratio is an error} -body {
    ::gravik::coupling::judge [list [dict create fixture x ratio {nom 1.0 hrhc 1.0}]]
} -returnCodes error -match glob -result {*no ratio at lrlc*}

# ------------------------------------------------------------ garbled inputs
proc fixture_netlists {name} {
    foreach row [dict get $::R rows] { if {[dict get $row fixture] eq $name} { return [dict get $row netlists] } }
}
test coupling-4.no_pair {a netlist without the pair's coupling capacitor is an error, not a zero} -body {
    set nls [fixture_netlists met1_array]
    set l [lindex [::gravik::cfg coupling lengths_um] 1]
    set t [::gravik::util::readfile [dict get $nls $l nom]]
    set t [regsub -all -line {^C\S*\s+(f1\s+f2|f2\s+f1)\s.*$} $t {}]
    dict set nls $l nom [::gravik::util::writefile [file join [rundir garbled] nopair.spice] $t]
    ::gravik::coupling::per_um met1_array [dict get [::gravik::coupling::fixtures] met1_array] $nls
} -returnCodes error -match glob -result {*no coupling between f1 and f2*}
test coupling-4.garbled_cap {a netlist with an unreadable capacitor value is an error} -body {
    set nls [fixture_netlists met1_array]
    set l [lindex [::gravik::cfg coupling lengths_um] 0]
    set t [regsub -line {^(C\S*\s+\S+\s+\S+\s+)\S+} [::gravik::util::readfile [dict get $nls $l hrhc]] {\1x1.2ff}]
    dict set nls $l hrhc [::gravik::util::writefile [file join [rundir garbled] badcap.spice] $t]
    ::gravik::coupling::per_um met1_array [dict get [::gravik::coupling::fixtures] met1_array] $nls
} -returnCodes error -match glob -result {*cannot read number*}
test coupling-4.no_netlist {a missing netlist of one RC style is an error} -body {
    set nls [fixture_netlists met1_array]
    dict unset nls [lindex [::gravik::cfg coupling lengths_um] 0] lrlc
    ::gravik::coupling::per_um met1_array [dict get [::gravik::coupling::fixtures] met1_array] $nls
} -returnCodes error -match glob -result {*no netlist of fixture met1_array*lrlc*}
test coupling-4.no_fixtures {a missing fixture file is an error} -body {
    ::gravik::coupling::fixtures [file join [rundir garbled] none.tcl]
} -returnCodes error -match glob -result {*no coupling fixtures*}
test coupling-4.bad_fixture {a fixture on a layer the check does not draw, or with a pair that is not its fingers, is an error} -body {
    set f1 [::gravik::util::writefile [file join [rundir garbled] f1.tcl] {set fixtures {x {title x layers {poly} width 0.15 spacing 0.21 fingers 3 pair {f0 f1}}}}]
    set f2 [::gravik::util::writefile [file join [rundir garbled] f2.tcl] {set fixtures {x {title x layers {met1} width 0.14 spacing 0.14 fingers 3 pair {f1 f3}}}}]
    set f3 [::gravik::util::writefile [file join [rundir garbled] f3.tcl] {set fixtures {x {title x layers {met1} width 0.14 fingers 3 pair {f0 f1}}}}]
    lmap f [list $f1 $f2 $f3] { catch {::gravik::coupling::fixtures $f} m; set m }
} -match glob -result {{*layer poly is not one the check draws*} {*pair {f1 f3} is not two of its fingers*} {*fixture x has no spacing*}}
test coupling-4.no_magic {without Magic on PATH the check is an error, not a pass} -body {
    set s [::gravik::util::writefile [file join [rundir garbled] nomagic.tcl] [string map [list @REPO@ [list $::repo] @DIR@ [list [rundir nomagic]]] {
        lappend auto_path @REPO@
        package require gravik
        set fx [dict get [::gravik::coupling::fixtures] met1_array]
        if {[catch {::gravik::coupling::magic_netlists met1_array $fx @DIR@} m]} { puts "ERROR $m" } else { puts "RAN" }
    }]]
    set out [exec env PATH=/nonexistent [info nameofexecutable] $s]
    string range $out 0 60
} -match glob -result {ERROR gravik: tool 'magic' is not on PATH*}

# setup on a copy whose extraction fails: the copy's scripts/setup.sh step
# (scripts/coupling_check.tcl) must exit 1 and name the Magic version
test coupling-5.setup {setup's coupling check fails on a copy whose coupling read is halved, naming the Magic version} -body {
    set dir [rundir setup_copy]
    file delete -force $dir
    file mkdir $dir
    foreach f {gravik scripts labs} { file copy [file join $::repo $f] [file join $dir $f] }
    file mkdir [file join $dir tests cases]
    file copy [file join $::repo tests cases coupling] [file join $dir tests cases coupling]
    exec patch -p1 -d $dir -i [file join $::repo tests cases coupling halve_read.patch] --no-backup-if-mismatch
    set rc [catch {exec [info nameofexecutable] [file join $dir scripts coupling_check.tcl] 2>@1} out]
    puts $out
    list $rc [regexp "Magic [string map {. \\.} [::gravik::coupling::magic_version]]'s extraction fails the coupling fixtures" $out]
} -result {1 1}
test coupling-5.setup_sh {scripts/setup.sh runs the coupling check and exits non-zero when it fails} -body {
    set t [::gravik::util::readfile [file join $::repo scripts setup.sh]]
    list [regexp {coupling_check\.tcl} $t] [regexp {if ! tclsh [^\n]*coupling_check\.tcl[^\n]*; then\n[^\n]*\n\s*exit 1} $t]
} -result {1 1}

gravik_test_done
cleanupTests
