# The lab checker's frame (gravik/checker.tcl, through labs/and3or3/check.tcl): the criteria table, a
# criterion that cannot run, the sandbox and rebuild criteria, and whole
# runs on the stub and on refused or broken submissions.
source [file join [file dirname [info script]] .. testutil.tcl]

set ::ckdir [file join $::repo build tests lab check]
file delete -force $::ckdir
file mkdir $::ckdir
set ::check_tcl [file join $::repo labs and3or3 check.tcl]

# the frame's procs, in a child interpreter (sourcing does not run main)
proc frame {} {
    set c [interp create]
    $c eval [list set argv {}]
    $c eval [list source $::check_tcl]
    return $c
}

# run the checker as a program; returns {exit-code report-text}
proc check {sub name args} {
    set rep [file join $::ckdir $name.txt]
    file delete $rep
    set rc [catch {exec [info nameofexecutable] $::check_tcl $sub -out [file join $::ckdir $name] \
                       -report $rep {*}$args 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set text [expr {[file exists $rep] ? [::gravik::util::readfile $rep] : $out}]
    return [list $code $text]
}
proc score {text name} {
    if {![regexp -line "^  [string map {. \\.} $name]\\s+(\[0-9.\]+) / +(\[0-9\]+)" $text -> s m]} { return "no line for $name" }
    return "$s/$m"
}

# ------------------------------------------------------------ frame
test check-1.table {the table's points add up to 100 and name sandbox and rebuild first} -body {
    set c [frame]
    set crit [$c eval {set ::check::criteria}]
    interp delete $c
    set sum 0
    dict for {n v} $crit { incr sum [lindex $v 0] }
    list $sum [lrange [dict keys $crit] 0 1] [dict keys $crit]
} -result {100 {sandbox rebuild} {sandbox rebuild drc_magic drc_klayout lvs weights margin function lef_access uniqueness}}

test check-1.missing {a criterion whose command is missing scores 0: could not run} -body {
    set c [frame]
    set r [$c eval {::check::call x {::nosuch::criterion a} 10 {}}]
    interp delete $c
    set r
} -result {0 10 {{could not run: no command ::nosuch::criterion}}}

test check-1.error {a criterion that raises an error scores 0 with the reason} -body {
    set c [frame]
    set r [$c eval {proc ::boom {ctx} { error "tool crashed\nmore" }; ::check::call x ::boom 10 {}}]
    interp delete $c
    set r
} -result {0 10 {{could not run: tool crashed}}}

test check-1.shape {a criterion that returns something else, or over its points, scores 0} -body {
    set c [frame]
    set r [$c eval {
        proc ::two {ctx} { return {10 10} }
        proc ::over {ctx} { return {11 10 {}} }
        proc ::othermax {ctx} { return {5 5 {}} }
        proc ::nan {ctx} { return {abc 10 {}} }
        list [lindex [::check::call x ::two 10 {}] 0] [lindex [::check::call x ::over 10 {}] 0] \
             [lindex [::check::call x ::othermax 10 {}] 0] [lindex [::check::call x ::nan 10 {}] 0] \
             [string match "could not run: *" [lindex [::check::call x ::over 10 {}] 2 0]]
    }]
    interp delete $c
    set r
} -result {0 0 0 0 1}

test check-1.fullmiss {full marks with a miss is not taken: 0, could not run} -body {
    set c [frame]
    set r [$c eval {proc ::sly {ctx} { return {10 10 {{something failed}}} }; ::check::call x ::sly 10 {}}]
    interp delete $c
    list [lindex $r 0] [string match "could not run: full score with misses*" [lindex $r 2 0]]
} -result {0 1}

test check-1.pass {a criterion's own score and misses are kept} -body {
    set c [frame]
    set r [$c eval {proc ::half {ctx} { return {3 10 {{one miss}}} }; ::check::call x ::half 10 {}}]
    interp delete $c
    set r
} -result {3 10 {{one miss}}}

test check-1.gatemissing {a sign-off gate that is not defined: could not run, 0} -body {
    set c [frame]
    set r [$c eval {
        set ::check::built [dict create gds x lvs_netlist x netlists {} dir x]
        ::check::call nosuch {::check::gate nosuch} 10 [dict create cell gravik__and3or3_1 out /nonexistent]
    }]
    interp delete $c
    set r
} -result {0 10 {{could not run: no gate nosuch}}}

test check-1.notbuilt {the gates on a cell that was not built: could not run} -body {
    set c [frame]
    set r [$c eval {
        ::check::call lvs {::check::gate lvs} 10 [dict create cell gravik__and3or3_1 out /nonexistent \
            gds /nonexistent/x.gds sandbox {ok 0 message {script error: x}}]
    }]
    interp delete $c
    set r
} -result {0 10 {{could not run: the cell was not built}}}

# ------------------------------------------------------------ rebuild
test check-2.readmag {read_mag finds layers, ports and properties of a .mag} -body {
    set f [::gravik::util::writefile [file join $::ckdir t.mag] "magic\ntech sky130A\nmagscale 1 2\n<< nwell >>\nrect 0 0 1 1\n<< metal1 >>\nrect 0 0 2 2\n<< labels >>\nrlabel metal1 0 0 2 2 0 VGND\nport 6 nsew ground bidirectional\nrlabel locali 0 0 1 1 0 Vi\n<< properties >>\nstring FIXED_BBOX 0 0 10 10\n<< end >>\n"]
    set c [frame]
    set r [$c eval [list ::check::read_mag $f]]
    interp delete $c
    set r
} -result {layers {nwell metal1} ports {VGND 6} props FIXED_BBOX}

# ------------------------------------------------------------ whole runs
test check-3.stub {the stub scores below full, with named misses} -body {
    lassign [check [file join $::repo labs and3or3 stub.tcl] stub] code t
    puts $t
    regexp -line {^  total\s+([0-9.]+) / 100$} $t -> total
    list $code [expr {$total < 100}] [score $t sandbox] [score $t rebuild] \
        [regexp {  - rebuild: ports missing: A B C Ct Dis F\n} $t] \
        [regexp {  - rebuild: layers missing: [^\n]*nmos} $t] \
        [regexp {  - lvs: } $t] [regexp {  - margin: } $t] [regexp {  - lef_access: } $t] \
        [score $t drc_magic] [regexp {  - drc_magic: passed, but not graded: the cell is incomplete} $t]
} -result {0 1 5/5 1/5 1 1 1 1 1 0/10 1}

test check-3.exec {a submission that calls exec: sandbox and rebuild 0, the gates could not run, nothing executed} -body {
    set flag [file join $::ckdir pwned]
    file delete $flag
    set f [::gravik::util::writefile [file join $::ckdir evil.tcl] "box values 0um 0um 1um 1um\npaint metal1\nexec touch $flag\n"]
    lassign [check $f evil] code t
    list $code [score $t sandbox] [score $t rebuild] [score $t total] \
        [regexp {  - sandbox: script error: invalid command name "exec": not allowed in the lab sandbox \(line 3\)} $t] \
        [regexp {  - lvs: could not run: the cell was not built} $t] [file exists $flag] \
        [file exists [file join $::ckdir evil cell gravik__and3or3_1.mag]]
} -result {0 0/5 0/5 0/100 1 1 0 0}

test check-3.loop {an endless loop: command limit, 0} -body {
    set f [::gravik::util::writefile [file join $::ckdir loop.tcl] "set i 0\nwhile {\$i >= 0} {incr i}\n"]
    lassign [check $f loop -only {sandbox rebuild}] code t
    list $code [score $t sandbox] [regexp {  - sandbox: command limit: more than [0-9]+ commands[^\n]*\(line 2\)} $t]
} -result {0 0/5 1}

test check-3.memory {a memory bomb (a doubling string, few commands) stops Magic at the backstop: 0, the checker goes on} -body {
    set f [::gravik::util::writefile [file join $::ckdir memory.tcl] "set s \[string repeat a 1000\]\nfor {set i 0} {\$i < 40} {incr i} {append s \$s}\n"]
    lassign [check $f memory -only {sandbox rebuild}] code t
    list $code [score $t sandbox] [score $t rebuild] [regexp {  - sandbox: could not run: Magic stopped before the sandbox gave a result} $t]
} -result {0 0/5 0/5 1}

test check-3.garbled {a garbled submission: script error, 0} -body {
    set f [::gravik::util::writefile [file join $::ckdir garbled.tcl] "box values 0um 0um 1um 1um\npaint \[metal1\n"]
    lassign [check $f garbled -only {sandbox rebuild}] code t
    list $code [score $t sandbox] [score $t rebuild] [regexp {  - sandbox: script error: } $t]
} -result {0 0/5 0/5 1}

test check-3.missing {a missing submission is graded 0 with the reason; the checker still runs} -body {
    lassign [check [file join $::ckdir nosuch.tcl] missing] code t
    list $code [score $t total] [regexp {  - sandbox: no script } $t] [regexp {  - rebuild: no script } $t]
} -result {0 0/100 1 1}

test check-3.only {-only: the criteria not run score 0 and are listed} -body {
    lassign [check [file join $::repo labs and3or3 stub.tcl] only -only {sandbox}] code t
    list $code [score $t sandbox] [score $t rebuild] [regexp {  - rebuild: not run \(-only\)} $t] [score $t total]
} -result {0 5/5 0/5 1 5/100}

test check-3.args {the checker that cannot run exits 2: no submission, unknown option, unknown criterion} -body {
    set rc [catch {exec [info nameofexecutable] $::check_tcl 2>@1} out opts]
    list [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}] \
        [lindex [check [file join $::repo labs and3or3 stub.tcl] badopt -bogus 1] 0] \
        [lindex [check [file join $::repo labs and3or3 stub.tcl] badcrit -only {nosuch}] 0]
} -result {2 2 2}

gravik_test_done
cleanupTests
