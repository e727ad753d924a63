# The lab sandbox (gravik/sandbox.tcl): in tclsh with recording stand-ins
# for Magic's drawing commands, and in Magic itself.
source [file join [file dirname [info script]] .. testutil.tcl]

set ::sbdir [file join $::repo build tests lab sandbox]
file delete -force $::sbdir
file mkdir $::sbdir
set ::sbn 0

# stand-ins for Magic's commands: each call is recorded in ::calls
set ::calls {}
foreach c {box paint erase label port property} {
    proc ::$c {args} "lappend ::calls \[linsert \$args 0 $c\]; return {}"
}

# write $src to a script file and run it in the sandbox
proc sb {src args} {
    set f [::gravik::util::writefile [file join $::sbdir s[incr ::sbn].tcl] $src]
    return [::gravik::sandbox::run $f {*}$args]
}
proc brief {r} { list [dict get $r ok] [dict get $r reason] }

# ------------------------------------------------------------ drawing
test sandbox-1.1 {a drawing script runs and its calls reach Magic's commands, in order} -setup {
    set ::calls {}
} -body {
    set r [sb {proc r {l x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }
        foreach {a b} {1 2 3 4} { r metal1 $a 0 $b 1 }
        label A c locali
        port make 1
        port A class input
        property FIXED_BBOX {0 0 6.72 3.33}
        erase metal1}]
    list [brief $r] [dict get $r iterations] $::calls [dict get $r calls]
} -result {{1 ok} 2 {{box values 1um 0um 2um 1um} {paint metal1} {box values 3um 0um 4um 1um} {paint metal1} {label A c locali} {port make 1} {port A class input} {property FIXED_BBOX {0 0 6.72 3.33}} {erase metal1}} {box 2 paint 2 label 1 port 2 property 1 erase 1}}

test sandbox-1.2 {the reference script runs in the sandbox, within the default limit} -setup {
    set ::calls {}
} -body {
    set r [::gravik::sandbox::run [file join $::repo labs and3or3 reference.tcl]]
    puts "reference.tcl in the sandbox: [dict get $r commands] commands, [dict get $r iterations] iterations, [llength $::calls] Magic calls (limit [dict get $r limit])"
    list [brief $r] [expr {[llength $::calls] > 100}] [expr {[dict get $r limit] == [::gravik::sandbox::limit]}]
} -result {{1 ok} 1 1}

test sandbox-1.3 {the plain Tcl the lab allows works: procs, return from loops, dict, string, format, lsearch} -body {
    set r [sb {
        proc q {} { foreach x {1 2 3} { if {$x == 2} { return got$x } }; return none }
        proc w {} { set i 0; while 1 { incr i; if {$i >= 5} break }; return $i }
        proc f {} { set s 0; for {set i 0} {$i < 10} {incr i} { if {$i % 2} continue; incr s $i }; return $s }
        proc d {} { set d [dict create a 1]; dict set d b 2; dict lappend d l x y; dict incr d a; return $d }
        global g
        set g 7
        proc gl {} { global g; return $g }
        puts "[q] [w] [f] [d] [gl]"
        puts [list [string toupper ab] [string length abc] [format %.3f 1.5] [lsearch {V A V} A] [lsearch -all {V A V} V] [lsearch -exact -start 1 {V A V} V] [string is double -strict 1.5] [string tou x]]
        lassign {1 2} a b
        puts [expr {min($a, $b) + max(1, 2) + round(2.6)}]
    }]
    list [brief $r] [dict get $r output]
} -result {{1 ok} {got2 5 20 a 2 b 2 l {x y} 7
AB 3 1.500 1 {0 2} 2 1 X
6
}}

test sandbox-1.4 {the script cannot see or change the caller's variables} -setup {
    set ::secret 42
} -body {
    set r [sb {set ::secret 0; set ::calls {}; puts [set ::secret]}]
    list [brief $r] $::secret [dict get $r output]
} -result {{1 ok} 42 {0
}}

test sandbox-1.5 {the slave is deleted after the run} -body {
    set before [llength [interp slaves]]
    sb {set a 1}
    sb {exec ls}
    expr {[llength [interp slaves]] - $before}
} -result 0

# ------------------------------------------------------------ the count
foreach {tag src} {
    while      {while 1 {}}
    for        {for {} 1 {} {}}
    foreach    {foreach x [lrepeat 100000000 a] {}}
    proc       {proc f {} { while 1 { } }; f}
    nested     {foreach a {1 2} { while {1} { for {} {1} {} { } } }}
    continue   {for {set i 0} {1} {} { continue }}
    repeat     {string repeat abc 100000000}
    lrepeat    {lrepeat 100000000 x}
    splitloop  {foreach c [split [string repeat a 400000] ""] {}; foreach c [split [string repeat a 400000] ""] {}; foreach c [split [string repeat a 400000] ""] {}}
} {
    test sandbox-2.$tag "stopped by the command count: $src" -body {
        set r [sb $src]
        list [brief $r] [string match "command limit: more than * commands*" [dict get $r message]] \
            [expr {[dict get $r commands] > [dict get $r limit]}]
    } -result {{0 limit} 1 1}
}

test sandbox-2.count {every loop iteration is counted: a loop of 1000 runs 1000 ticks} -body {
    set r [sb {for {set i 0} {$i < 1000} {incr i} {}; foreach x {a b c} {}; set i 0; while {$i < 7} {incr i}}]
    list [brief $r] [dict get $r iterations]
} -result {{1 ok} 1010}

# The limit, each side: a script of exactly N commands runs with -limit N
# and fails with -limit N-1; at the default limit, a loop sized to use it
# exactly runs, one command more is stopped.
test sandbox-2.edge {a script of N commands passes at -limit N, fails at N-1} -body {
    set src {set i 0; while {$i < 50} {incr i}}
    set n [dict get [sb $src] commands]
    list [brief [sb $src -limit $n]] [brief [sb $src -limit [expr {$n - 1}]]]
} -result {{1 ok} {0 limit}}

test sandbox-2.default {at the default limit: exactly the limit passes, one command more fails} -body {
    set lim [::gravik::sandbox::limit]
    # commands = a + b * K, measured on two small loops
    set c1 [dict get [sb {set i 0; while {$i < 10} {incr i}}] commands]
    set c2 [dict get [sb {set i 0; while {$i < 20} {incr i}}] commands]
    set b [expr {($c2 - $c1) / 10}]
    set a [expr {$c1 - 10 * $b}]
    set k [expr {($lim - $a) / $b}]
    set pad [expr {$lim - $a - $b * $k}]
    set src "set i 0; while {\$i < $k} {incr i}[string repeat {; set z 0} $pad]"
    set at [sb $src]
    set over [sb "$src; set z 1"]
    list [dict get $at commands] [brief $at] [dict get $over commands] [brief $over]
} -result [list [::gravik::sandbox::limit] {1 ok} [expr {[::gravik::sandbox::limit] + 1}] {0 limit}]

# ------------------------------------------------------------ refused
foreach {tag src} {
    exec       {exec ls}
    open       {open /etc/passwd}
    source     {source /etc/passwd}
    interp     {interp eval {} {exec ls}}
    rename     {rename while w; w 1 {}}
    renameexpr {rename expr e}
    load       {load x}
    gds        {gds write x}
    save       {save x}
    cif        {cif write x}
    quit       {quit}
    exit       {exit}
    file       {file delete -force /tmp/x}
    glob       {glob *}
    socket     {socket localhost 80}
    namespace  {namespace eval x {}}
    info       {info commands}
    uplevel    {uplevel #0 {}}
    eval       {eval {set a 1}}
    apply      {apply {{} {}}}
    coroutine  {coroutine c {}}
    lmap       {lmap x {1 2} {}}
    time       {time {} 100000000}
    after      {after 1000}
    vwait      {vwait x}
    trace      {trace add variable x write {}}
    regexp     {regexp {(a*)*b} aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa}
    unsupported {::tcl::unsupported::assemble {push 1}}
    tcldictfor {::tcl::dict::for {a b} {} {}}
    mathop     {::tcl::mathop::** 3 100000000}
    oo         {oo::class create x}
    rand       {expr {rand()}}
    dictfor    {dict for {k v} {a 1} {}}
    dictwith   {set d {a 1}; dict with d {}}
    redefine   {proc while {a b} {}}
    retick     {proc gravik_tick {} {}}
    qualified  {proc ::tcl::mathfunc::f {x} {return 1}}
    putsch     {puts stdout x}
    boxsize    {box size 1 1}
    boxmove    {box move n 1}
    boxtext    {box values 0 0 1 {[exec ls]}}
    paint2     {paint metal1 metal2}
    portremove {port A remove}
    labelbad   {label {a b} c locali}
    gdsfile    {property GDS_FILE /etc/passwd}
    gdsword    {property GDS_FILE evil}
    gdsstart   {property GDS_START 0}
    lefview    {property LEFview true}
    smatch     {string match ***a aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa}
    lsearchre  {lsearch -regexp {a b} a}
    lsearchgl  {lsearch {a b} ***a}
    fmtwidth   {format %1000s x}
    fmtstar    {format %*s 100000000 x}
    stringis   {string is integer -failindex v x}
    stringisf  {string is integer -f v x}
    lsearchre2 {lsearch -re {a b} a}
    lsearchre3 {lsearch -all -regexp {a b} a}
} {
    test sandbox-3.$tag "refused: $src" -body {
        set ::calls {}
        set r [sb $src]
        list [brief $r] [string match "script error: *" [dict get $r message]] $::calls
    } -result {{0 forbidden} 1 {}}
}

test sandbox-3.message {a refused command names itself and its line} -body {
    dict get [sb "set a 1\n\nexec ls"] message
} -result {script error: invalid command name "exec": not allowed in the lab sandbox (line 3)}

# the refusals' own limits, each side
test sandbox-3.stars {glob patterns: two '*' pass, three are refused} -body {
    list [brief [sb {string match **a aaa}]] [brief [sb {string match ***a aaa}]] \
         [brief [sb {lsearch {xa} **a}]] [brief [sb {lsearch {xa} ***a}]]
} -result {{1 ok} {0 forbidden} {1 ok} {0 forbidden}}
test sandbox-3.format {format widths: 999 passes, 1000 is refused} -body {
    list [brief [sb {format %999s x}]] [brief [sb {format %1000s x}]] \
         [brief [sb {format %.999f 1}]] [brief [sb {format %.1000f 1}]]
} -result {{1 ok} {0 forbidden} {1 ok} {0 forbidden}}
test sandbox-3.coord {box coordinates: the largest magnitude passes, beyond it is refused} -body {
    set m $::gravik::sandbox::max_coord
    list [brief [sb "box values -${m}um 0 ${m}um 1"]] [brief [sb "box values 0 0 [expr {$m + 0.01}]um 1"]]
} -result {{1 ok} {0 forbidden}}

# ------------------------------------------------------------ recursion
test sandbox-4.bomb {a recursion bomb is stopped} -body {
    set r [sb {proc f {} {f}; f}]
    list [brief $r] [string match "recursion: *" [dict get $r message]]
} -result {{0 recursion} 1}
test sandbox-4.loopbomb {recursion through loops is stopped} -body {
    brief [sb {proc f {} {while 1 {f}}; f}]
} -result {0 recursion}
test sandbox-4.edge {recursion: depth limit-3 runs, limit-2 is stopped (source and the call add 3 levels)} -body {
    set n [expr {$::gravik::sandbox::default_recursion - 3}]
    set src {proc f {n} {if {$n > 0} {f [expr {$n - 1}]}}}
    list [brief [sb "$src\nf $n"]] [brief [sb "$src\nf [expr {$n + 1}]"]]
} -result {{1 ok} {0 recursion}}

# ------------------------------------------------------------ errors
test sandbox-5.line {a Tcl error names its line, through loops and ifs} -body {
    dict get [sb "set a 1\nset b 2\nforeach x {1 2} {\n    if {\$x == 2} {\n        set c \$nosuch\n    }\n}"] message
} -result {script error: can't read "nosuch": no such variable (line 5)}
test sandbox-5.proc {an error in a proc names the calling line and the proc's line} -body {
    dict get [sb "proc p {} {\n    error boom\n}\nset a 1\np"] message
} -result {script error: boom (line 5, in proc p line 2)}
test sandbox-5.syntax {a garbled script fails} -body {
    brief [sb {set x [list 1 2}]
} -result {0 error}
test sandbox-5.missing {a missing script fails with the reason} -body {
    set r [::gravik::sandbox::run [file join $::sbdir nosuch.tcl]]
    list [brief $r] [string match "no script *nosuch.tcl" [dict get $r message]]
} -result {{0 error} 1}
test sandbox-5.empty {an empty script runs 0 commands} -body {
    set r [sb ""]
    list [brief $r] [dict get $r commands]
} -result {{1 ok} 0}
test sandbox-5.break {break outside a loop fails} -body {
    brief [sb {break}]
} -result {0 error}
test sandbox-5.magicerror {an error of a Magic command is the script's error} -setup {
    rename ::paint ::paint_saved
    proc ::paint {args} { error "no such layer" }
} -body {
    dict get [sb {box values 0 0 1 1; paint foo}] message
} -cleanup {
    rename ::paint {}
    rename ::paint_saved ::paint
} -result {script error: paint: no such layer (line 1)}

# ------------------------------------------------------------ planted bugs
# tests/cases/lab/*.patch: deliberate test bugs in copies of sandbox.tcl;
# the checks above must see each one
proc patched_sandbox {patch} {
    set dir [file join $::sbdir patched [file rootname [file tail $patch]]]
    ::gravik::signoff::patched_copy $patch $dir
    set c [interp create]
    foreach cmd {box paint erase label port property} {
        $c eval [list proc ::$cmd {args} "return {}"]
    }
    $c eval [list source [file join $dir gravik sandbox.tcl]]
    return $c
}
test sandbox-6.tick {planted: loops without the counted tick; the iteration count sees it} -body {
    set c [patched_sandbox [file join $::repo tests cases lab sandbox_no_tick.patch]]
    set f [::gravik::util::writefile [file join $::sbdir tick.tcl] {for {set i 0} {$i < 1000} {incr i} {}}]
    set r [$c eval [list ::gravik::sandbox::run $f]]
    interp delete $c
    # the real sandbox counts 1000 (sandbox-2.count); the planted one fewer
    list [dict get $r ok] [expr {[dict get $r iterations] == 1000}]
} -result {1 0}
test sandbox-6.property {planted: any property key accepted; the refusal test sees it} -body {
    set c [patched_sandbox [file join $::repo tests cases lab sandbox_property_any.patch]]
    set f [::gravik::util::writefile [file join $::sbdir prop.tcl] {property GDS_FILE evil}]
    set r [$c eval [list ::gravik::sandbox::run $f]]
    interp delete $c
    # sandbox-3.gdsword expects {0 forbidden}
    brief $r
} -result {1 ok}

# ------------------------------------------------------------ in Magic
proc magic_run {name body} {
    set dir [file join $::sbdir magic $name]
    file delete -force $dir
    file mkdir $dir
    set text "[::gravik::template::preamble gravik__and3or3_1]\n"
    append text "source [list [file join $::repo gravik sandbox.tcl]]\n"
    append text $body
    return [list $dir [::gravik::util::magic $dir $text run.log]]
}
proc mag_body {f} {
    # the .mag without its timestamp line
    join [lsearch -all -inline -not -glob [split [::gravik::util::readfile $f] \n] timestamp*] \n
}

test sandbox-7.reference {in Magic: the reference drawn through the sandbox equals the reference sourced directly} -body {
    set ref [file join $::repo labs and3or3 reference.tcl]
    lassign [magic_run sandboxed [string map [list @REF@ [list $ref]] {
        set r [::gravik::sandbox::run @REF@]
        puts "SANDBOX-OK [dict get $r ok] [dict get $r message]"
        save gravik__and3or3_1
    }]] d1 log1
    lassign [magic_run direct [string map [list @REF@ [list $ref]] {
        source @REF@
        save gravik__and3or3_1
    }]] d2 log2
    set m1 [mag_body [file join $d1 gravik__and3or3_1.mag]]
    set m2 [mag_body [file join $d2 gravik__and3or3_1.mag]]
    list [regexp {SANDBOX-OK 1 } $log1] [expr {$m1 eq $m2}] [expr {[regexp -all {\nrect } $m1] > 100}]
} -result {1 1 1}

test sandbox-7.refused {in Magic: save, gds, quit and file access are refused and Magic goes on} -body {
    set f [::gravik::util::writefile [file join $::sbdir magic_evil.tcl] [string map [list @D@ $::sbdir] {
        box values 0um 0um 1um 1um
        paint metal1
        gds write @D@/evil.gds
    }]]
    set g [::gravik::util::writefile [file join $::sbdir magic_quit.tcl] "quit -noprompt\n"]
    set h [::gravik::util::writefile [file join $::sbdir magic_save.tcl] "save [file join $::sbdir evil]\n"]
    lassign [magic_run refused [string map [list @F@ [list $f] @G@ [list $g] @H@ [list $h]] {
        foreach s [list @F@ @G@ @H@] {
            set r [::gravik::sandbox::run $s]
            puts "RESULT [dict get $r ok] [dict get $r reason] [dict get $r calls]"
        }
        puts "STILL-RUNNING"
    }]] d log
    list [regexp -all -inline {RESULT [^\n]*} $log] [regexp STILL-RUNNING $log] \
        [file exists [file join $::sbdir evil.gds]] [file exists [file join $::sbdir evil.mag]]
} -result {{{RESULT 0 forbidden box 1 paint 1} {RESULT 0 forbidden } {RESULT 0 forbidden }} 1 0 0}

test sandbox-7.limit {in Magic: an endless loop is stopped by the count} -body {
    set f [::gravik::util::writefile [file join $::sbdir magic_loop.tcl] "while 1 {}\n"]
    lassign [magic_run loop [string map [list @F@ [list $f]] {
        set r [::gravik::sandbox::run @F@]
        puts "RESULT [dict get $r ok] [dict get $r reason]"
    }]] d log
    regexp -inline {RESULT [^\n]*} $log
} -result {{RESULT 0 limit}}

gravik_test_done
cleanupTests
