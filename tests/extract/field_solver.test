# The field solver (scripts/field2d.py, run through gravik/coupling.tcl):
# three cases against their analytic capacitance within
# field.analytic_tolerance_pct, a grid-convergence check on the met1
# fixture's cross-section within field.convergence_pct, and inputs that
# are missing or garbled, each of which must be an error.
source [file join [file dirname [info script]] .. testutil.tcl]
if {![project_tests]} { gravik_test_done; cleanupTests; return }
proc rundir {n} { file join $::repo build tests field_solver $n }
set cases [file join $::repo tests cases field]
set eps0 8.8541878128
set tol [::gravik::cfg field analytic_tolerance_pct]

# complete elliptic integral of the first kind, K(k) = pi / (2 AGM(1, k')),
# written here apart from the solver's own code
proc ellipk {k} {
    set a 1.0; set b [expr {sqrt(1.0 - $k * $k)}]
    for {set i 0} {$i < 40} {incr i} {
        set an [expr {($a + $b) / 2.0}]; set b [expr {sqrt($a * $b)}]; set a $an
    }
    return [expr {acos(-1) / (2.0 * $a)}]
}
proc case_c {name a b} {
    set r [::gravik::coupling::run_solver [file join $::cases $name.stack] [file join $::cases $name.geo]]
    return [::gravik::coupling::solved_pair $r $a $b]
}
proc near {got want} {
    set d [expr {100.0 * ($got - $want) / $want}]
    puts [format "  solved %.4f aF/um, analytic %.4f aF/um: %+.3f %% (tolerance %.2f %%)" $got $want $d $::tol]
    return [expr {abs($d) <= $::tol}]
}

test field-1.plates {parallel plates, two dielectrics in series, against eps0 W / (d1/k1 + d2/k2)} -body {
    near [case_c plates top bot] [expr {$eps0 * 2.0 / (0.4 / 3.9 + 0.6 / 7.5)}]
} -result 1
test field-1.coax {coaxial line, b/a = e, k = 2, against 2 pi eps0 k / ln(b/a)} -body {
    near [case_c coax inner outer] [expr {2.0 * acos(-1) * $eps0 * 2.0}]
} -result 1
test field-1.cps {coplanar strips w = s = 1 um, against eps0 K(k')/K(k), k = s/(s + 2w)} -body {
    set k [expr {1.0 / 3.0}]
    near [case_c cps a b] [expr {$eps0 * [ellipk [expr {sqrt(1 - $k * $k)}]] / [ellipk $k]}]
} -result 1
test field-1.analytic_half {the analytic check sees a solve of half or double the value} -body {
    set c [case_c coax inner outer]
    set w [expr {2.0 * acos(-1) * $eps0 * 2.0}]
    list [near [expr {$c * 0.5}] $w] [near [expr {$c * 2.0}] $w] \
        [near [expr {$w * (1 + ($tol + 0.01) / 100.0)}] $w] [near [expr {$w * (1 - ($tol + 0.01) / 100.0)}] $w]
} -result {0 0 0 0}

test field-2.convergence {the met1 fixture's coupling at the grid h and at h/2 agrees within field.convergence_pct} -body {
    set fx [dict get [::gravik::coupling::fixtures] met1_array]
    set h [::gravik::cfg field h_um]
    set a [::gravik::coupling::solve met1_array $fx [rundir conv_h]]
    set b [::gravik::coupling::solve met1_array $fx [rundir conv_h2] [dict create h [expr {$h / 2.0}]]]
    set d [expr {100.0 * abs($a - $b) / $b}]
    puts [format "  met1_array: %.3f aF/um at h %.4f um, %.3f at h %.4f um: %.3f %% apart (at most %.2f %%)" $a $h $b [expr {$h / 2}] $d [::gravik::cfg field convergence_pct]]
    ::gravik::coupling::converged $a $b
} -result 1
test field-2.convergence_edge {the convergence check fails just past its limit on each side and passes just inside} -body {
    set c [expr {[::gravik::cfg field convergence_pct] / 100.0}]
    lmap f [list [expr {1 + $c + 1e-5}] [expr {1 - $c - 1e-5}] [expr {1 + $c - 1e-5}] [expr {1 - $c + 1e-5}]] {
        ::gravik::coupling::converged [expr {100.0 * $f}] 100.0
    }
} -result {0 0 1 1}

# ------------------------------------------------------------ garbled inputs
proc solver_error {stack_text {geo_text ""}} {
    set d [rundir garbled]
    set s [::gravik::util::writefile [file join $d stack.txt] $stack_text]
    if {$geo_text eq ""} { set geo_text "wire a met1 -0.21 -0.07\nwire b met1 0.07 0.21\n" }
    set g [::gravik::util::writefile [file join $d geometry.txt] $geo_text]
    ::gravik::coupling::run_solver $s $g
}
set real [::gravik::coupling::stack_text]
test field-3.garbled_number {a stack file with a garbled number is an error} -body {
    solver_error [regsub {planar nild3 4.5} $real {planar nild3 4.5x}]
} -returnCodes error -match glob -result {*the field solver failed*nild3*is not a number*}
test field-3.no_permittivity {a stack file with a dielectric's permittivity missing is an error} -body {
    solver_error [regsub {planar nild3 4.5 } $real {planar nild3 }]
} -returnCodes error -match glob -result {*the field solver failed*missing permittivity*}
test field-3.no_film_permittivity {a stack file with a film's permittivity missing is an error} -body {
    solver_error [regsub {conformal nild3c 3.5 } $real {conformal nild3c }]
} -returnCodes error -match glob -result {*the field solver failed*missing permittivity*}
test field-3.cut {a stack file cut off after its metals (no dielectric) is an error} -body {
    solver_error [join [lsearch -all -inline -not -regexp [split $real \n] {^(planar|conformal)}] \n]
} -returnCodes error -match glob -result {*the field solver failed*no planar dielectric*}
test field-3.gap {a stack with a gap between two dielectrics is an error} -body {
    solver_error [regsub -line {^planar nild3 .*$} $real {}]
} -returnCodes error -match glob -result {*the field solver failed*no dielectric at*}
test field-3.overlap {a stack whose dielectrics overlap is an error} -body {
    solver_error [regsub {planar nild3 4.5 1.3761} $real {planar nild3 4.5 1.2}]
} -returnCodes error -match glob -result {*the field solver failed*overlap*}
test field-3.unknown_line {a stack line the solver does not know is an error} -body {
    solver_error "$real\nplanarr x 4 0 1\n"
} -returnCodes error -match glob -result {*the field solver failed*unknown line*}
test field-3.empty {an empty stack file is an error} -body {
    solver_error "# nothing\n"
} -returnCodes error -match glob -result {*the field solver failed*holds no line*}
test field-3.missing_file {a missing stack file is an error} -body {
    ::gravik::coupling::run_solver [file join [rundir garbled] none.txt] [file join $cases coax.geo]
} -returnCodes error -match glob -result {*the field solver failed*cannot read*}
test field-3.metal {a geometry on a metal the stack does not list is an error} -body {
    solver_error $real "wire a met9 0 0.14\nwire b met1 0.28 0.42\n"
} -returnCodes error -match glob -result {*metal met9 is not in the stack*}
test field-3.touch {two conductors that touch are an error} -body {
    solver_error $real "wire a met1 0 0.14\nwire b met1 0.14 0.28\n"
} -returnCodes error -match glob -result {*conductors a and b touch*}
test field-3.python {a solver that cannot run (an interpreter that fails) is an error, not a value} -body {
    ::gravik::coupling::run_solver [file join $cases coax.stack] [file join $cases coax.geo] {} /bin/false
} -returnCodes error -match glob -result {*the field solver failed*}
test field-3.output {solver output with a line that is not read, or with no coupling line, is an error} -body {
    list [catch {::gravik::coupling::parse_solver "grid 3 3\ncoupling a b 1.0\nwarning: x\n"} m1] $m1 \
         [catch {::gravik::coupling::parse_solver "grid 3 3\nground a 1.0\n"} m2] $m2 \
         [catch {::gravik::coupling::parse_solver "grid 3 3\ncoupling a b nan1\n"} m3] $m3
} -match glob -result {1 {*not read*warning*} 1 {*no grid or no coupling*} 1 {*not read*}}
test field-3.pair {a pair the solve does not hold is an error} -body {
    ::gravik::coupling::solved_pair [::gravik::coupling::parse_solver "grid 3 3\ncoupling a b 1.0\n"] a c
} -returnCodes error -match glob -result {*no coupling between a and c*}

# the stack written from the kit's Magic file and the specification
test field-4.heights {the stack's metals are the Magic technology file's height lines} -body {
    set h [::gravik::coupling::heights]
    lmap m {allli allm1 allm2} { dict get $h $m }
} -result {{0.9361 0.10} {1.3761 0.36} {2.0061 0.36}}
test field-4.no_height {a Magic technology file without met1's height line is an error} -body {
    set t [::gravik::util::readfile [::gravik::coupling::tech_file]]
    set f [::gravik::util::writefile [file join [rundir tech] cut.tech] [regsub -all -line {^\s*height\s+allm1\s.*$} $t {}]]
    ::gravik::coupling::stack_text $f
} -returnCodes error -match glob -result {*no height line for allm1*}
test field-4.no_tech {a missing Magic technology file is an error} -body {
    ::gravik::coupling::stack_text [file join [rundir tech] none.tech]
} -returnCodes error -match glob -result {*no Magic technology file*}
test field-4.spec_permittivity {a specification dielectric without its permittivity is an error} -body {
    set f [::gravik::cfg field]
    dict set f planar nild3 {met1 met2}
    ::gravik::coupling::stack_text "" $f
} -returnCodes error -match glob -result {*dielectric nild3*not {permittivity from to}*}
test field-4.spec_film {a specification film without its permittivity is an error} -body {
    set f [::gravik::cfg field]
    dict set f conformal lint {li1 0.075 0.075 0.075}
    ::gravik::coupling::stack_text "" $f
} -returnCodes error -match glob -result {*film lint*}
test field-4.plane {a dielectric bounded by a plane that is no metal level is an error} -body {
    set f [::gravik::cfg field]
    dict set f planar nild3 {4.5 met1 met9}
    ::gravik::coupling::stack_text "" $f
} -returnCodes error -match glob -result {*plane 'met9' is not a metal level*}

gravik_test_done
cleanupTests
