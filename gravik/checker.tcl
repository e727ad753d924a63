# The lab checker's frame, shared by every lab: labs/<lab>/check.tcl sets
# the lab (::check::lab) and its criteria (::check::criteria, name ->
# {points command-prefix description}) and calls ::check::main. Everything
# the frame knows of the cell it reads from the lab's description
# (gravik/cells.tcl). Sourced by a lab's check.tcl, not by 'package
# require gravik'.
#
#   tclsh labs/<lab>/check.tcl SUBMISSION.tcl ?-out DIR? ?-report FILE? ?-only {NAME ...}?
#
# 1. Runs the submission in the sandbox (gravik/sandbox.tcl) inside Magic:
#    a driver loads the empty cell (the preamble of gravik/template.tcl),
#    runs ::gravik::sandbox::run on the script, and, when the script ran to
#    its end, saves the cell to DIR/cell as .mag and .gds.
# 2. Calls the criteria in order. Each is a Tcl command prefix called with
#    one argument, the context dict (cell, submission, out, mag, gds,
#    sandbox result, schematic, Verilog model), and returns {score max
#    misses}. A criterion whose command is missing, that raises an error,
#    or that returns anything else scores 0 with the miss 'could not run:
#    <reason>', never full marks.
# 3. Prints a score per criterion, the total and the list of misses (and
#    writes the same text to FILE with -report).
#
# Exit code: 0 when the checker ran, misses or not (a missing or refused
# submission is graded, not an error); 2 when the checker itself could not
# run (bad arguments, no gravik package, no Magic).
# -only runs the named criteria; the others are listed as not run and score
# 0 with a miss, so a partial run never shows full marks. The gates after
# rebuild are graded only when rebuild has full marks (an empty row passes
# DRC); on an incomplete cell they run and report, and score 0.
# Loaded by a lab's check.tcl (source): the gravik package, the sandbox,
# and the usage message of every lab's checker.
proc ::usage {msg} {
    puts stderr "check.tcl: $msg"
    puts stderr "usage: tclsh check.tcl SUBMISSION.tcl ?-out DIR? ?-report FILE? ?-only {NAME ...}?"
    exit 2
}
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
source [file join $::gravik::root gravik sandbox.tcl]

namespace eval ::check {
    # set by the lab's check.tcl
    variable lab ""
    # Backstops on the Magic process that runs a submission, for a single
    # command the sandbox's count cannot stop (a Tcl bignum, a huge
    # string): address space in KiB (Magic builds the reference in 256 MiB)
    # and CPU seconds. A run stopped by one of them scores 0 on sandbox and
    # rebuild; they are never a way to pass.
    variable magic_vmem_kb 1048576
    variable magic_cpu_s 600
    # Magic type names (.mag sections) of the kit devices in gravik/config.tcl
    variable device_types {
        nfet_01v8 nmos pfet_01v8 pmos nfet_01v8_lvt nmoslvt pfet_01v8_hvt pmoshvt
    }
    # layers the cell cannot do without: the template's wells, rails and
    # mcons, diffusion and its contacts, poly and its contact (with the
    # device types above, of the devices the cell's description lists)
    variable base_layers {nwell pwell ndiff pdiff ndiffc pdiffc poly polycont locali viali metal1}

    # name -> {points command-prefix description}; the points add up to
    # 100 (set by the lab's check.tcl)
    variable criteria {}

    # ---------------------------------------------------------- Magic run
    # Run the submission in the sandbox in Magic; returns the sandbox's
    # result dict, or raises an error when Magic could not run or stopped.
    proc sandbox_run {ctx} {
        variable magic_vmem_kb
        variable magic_cpu_s
        set dir [file join [dict get $ctx out] cell]
        set cell [dict get $ctx cell]
        file mkdir $dir
        foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
        set result [file join $dir sandbox.result]
        set drv "# written by the lab checker (gravik/checker.tcl)\n"
        append drv [::gravik::template::preamble $cell]
        append drv "\nsource [list [file join $::gravik::root gravik sandbox.tcl]]\n"
        append drv "set gravik_r \[::gravik::sandbox::run [list [dict get $ctx submission]]\]\n"
        append drv "set gravik_fh \[open [list $result] w\]\n"
        append drv "puts \$gravik_fh \$gravik_r\nclose \$gravik_fh\n"
        append drv "if {\[dict get \$gravik_r ok\]} {\n"
        append drv [::gravik::template::postamble $cell $dir]
        append drv "\n}\nquit -noprompt\n"
        set sf [::gravik::util::writefile [file join $dir sandbox_driver.tcl] $drv]
        set log [file join $dir sandbox.log]
        ::gravik::util::need_tool magic
        set rcfile [::gravik::util::magicrc]
        set cwd [pwd]
        cd $dir
        try {
            set rc [catch {exec sh -c {ulimit -v "$1" && ulimit -t "$2" && exec magic -dnull -noconsole -rcfile "$3" "$4"} \
                               sh $magic_vmem_kb $magic_cpu_s $rcfile $sf < /dev/null > $log 2>@1} msg]
        } finally { cd $cwd }
        if {![file exists $result]} {
            set last [lindex [lsearch -all -inline -not -exact [split [::gravik::util::readfile $log] \n] ""] end]
            set why [lindex [split [expr {$rc ? $msg : "no error"}] \n] 0]
            error "Magic stopped before the sandbox gave a result (memory or CPU backstop?): $why; last line of cell/sandbox.log: $last"
        }
        set r [string trim [::gravik::util::readfile $result]]
        if {[catch {dict size $r}] || ![dict exists $r ok] || ![dict exists $r message]} {
            error "the sandbox's result cannot be read: [string range $r 0 200]"
        }
        if {$rc} {
            # the result was written, then Magic failed while saving
            dict set r saved_error "Magic failed after the script: $msg"
        }
        return $r
    }

    # ---------------------------------------------------------- criteria
    proc c_sandbox {ctx} {
        set r [dict get $ctx sandbox]
        if {[dict exists $r error]} { return [list 0 5 [list "could not run: [dict get $r error]"]] }
        if {[dict get $r ok]} { return {5 5 {}} }
        return [list 0 5 [list [dict get $r message]]]
    }

    # the .mag file: {layers {type ...} ports {name index ...} props {key ...}}
    proc read_mag {mag} {
        set layers {}; set ports {}; set props {}
        set sect ""; set last ""
        foreach line [split [::gravik::util::readfile $mag] \n] {
            if {[regexp {^<< (\S+) >>$} $line -> sect]} { continue }
            set w [regexp -inline -all {\S+} $line]
            switch -- [lindex $w 0] {
                rect { if {$sect ni {labels properties checkpaint} && $sect ni $layers} { lappend layers $sect } }
                rlabel - flabel { set last [lindex $w end] }
                port { if {$last ne ""} { dict set ports $last [lindex $w 1] }; set last "" }
                string { if {$sect eq "properties"} { lappend props [lindex $w 1] } }
            }
        }
        return [dict create layers $layers ports $ports props $props]
    }

    proc c_rebuild {ctx} {
        variable device_types
        variable base_layers
        set r [dict get $ctx sandbox]
        if {[dict exists $r error]} { return [list 0 5 [list "could not run: [dict get $r error]"]] }
        # the sandbox's own message: the script did not run to its end
        if {![dict get $r ok]} { return [list 0 5 [list [dict get $r message]]] }
        if {[dict exists $r saved_error]} { return [list 0 5 [list "no cell: [dict get $r saved_error]"]] }
        set mag [dict get $ctx mag]; set gds [dict get $ctx gds]
        foreach f [list $mag $gds] {
            if {![file exists $f] || [file size $f] == 0} { return [list 0 5 [list "no cell: [file tail $f] was not written"]] }
        }
        set m [read_mag $mag]
        set want $base_layers
        foreach d [::gravik::cells::get [dict get $ctx cell] devices] {
            if {![dict exists $device_types $d]} { error "no Magic type known for the device $d" }
            lappend want [dict get $device_types $d]
        }
        set misses {}
        set checks 0; set passed 0
        set lack {}
        foreach l $want { incr checks; if {$l in [dict get $m layers]} { incr passed } else { lappend lack $l } }
        if {[llength $lack]} { lappend misses "layers missing: $lack" }
        set lack {}
        foreach p [::gravik::cells::ports [dict get $ctx cell]] {
            incr checks
            if {[dict exists [dict get $m ports] $p]} { incr passed } else { lappend lack $p }
        }
        if {[llength $lack]} { lappend misses "ports missing: $lack" }
        incr checks
        if {"FIXED_BBOX" in [dict get $m props]} { incr passed } else { lappend misses "no cell boundary (property FIXED_BBOX)" }
        set score [expr {$passed == $checks ? 5 : int(floor(5.0 * $passed / $checks))}]
        if {$passed < $checks && $score >= 5} { set score 4 }
        return [list $score 5 $misses]
    }

    # extraction of the built cell, once: {gds lvs_netlist netlists dir}
    variable built ""
    proc built {ctx} {
        variable built
        if {$built ne ""} {
            if {[dict exists $built error]} { error [dict get $built error] }
            return $built
        }
        set r [dict get $ctx sandbox]
        if {[dict exists $r error] || ![dict get $r ok] || [dict exists $r saved_error]
                || ![file exists [dict get $ctx gds]]} {
            set built [dict create error "the cell was not built"]
            error [dict get $built error]
        }
        if {[catch {
            ::gravik::signoff::extracted [dict get $ctx gds] [dict get $ctx cell] [dict get $ctx out]
        } b]} {
            set built [dict create error "extraction failed: [lindex [split $b \n] 0]"]
            error [dict get $built error]
        }
        set built $b
        return $built
    }

    proc points {name} {
        variable criteria
        return [lindex [dict get $criteria $name] 0]
    }

    # A sign-off gate of ::gravik::signoff (::gravik::signoff::gate), which
    # returns {pass 0|1 detail}
    proc gate {name ctx} {
        set b [built $ctx]
        set cell [dict get $ctx cell]
        if {$name ni $::gravik::signoff::gates} { error "no gate $name" }
        set crit [expr {$name eq "xor" ? "uniqueness" : $name}]
        set pts [points $crit]
        set r [::gravik::signoff::gate $name $b $cell [dict get $ctx out] \
                   [dict create schematic [dict get $ctx schematic] verilog [dict get $ctx vmodel]]]
        if {![dict exists $r pass] || ![dict exists $r detail]} { error "gate $name returned no pass/detail" }
        if {[dict get $r pass] eq "1"} { return [list $pts $pts {}] }
        if {[dict get $r pass] ne "0"} { error "gate $name returned pass '[dict get $r pass]'" }
        set detail [string map {\n " | "} [string trim [dict get $r detail]]]
        return [list 0 $pts [list [expr {$detail eq "" ? "failed" : $detail}]]]
    }

    proc c_function {ctx} {
        set b [built $ctx]
        set cmd ::gravik::function::gate
        if {[namespace which -command $cmd] eq ""} { error "no command $cmd" }
        set r [$cmd [dict get $ctx cell] [dict get $b netlists] [dict get $ctx vmodel] [file join [dict get $ctx out] function]]
        set pts [points function]
        if {[dict get $r ok] eq "1"} { return [list $pts $pts {}] }
        set f [dict get $r failures]
        return [list 0 $pts [list [expr {[llength $f] ? [join [lrange $f 0 7] "; "] : "failed"}]]]
    }

    proc c_lef_access {ctx} {
        built $ctx
        set cmd ::gravik::lef::access
        if {[namespace which -command $cmd] eq ""} { error "no command $cmd" }
        set r [$cmd [dict get $ctx mag] [dict get $ctx cell] [file join [dict get $ctx out] lef]]
        set pts [points lef_access]
        if {[dict get $r verdict] eq "pass"} { return [list $pts $pts {}] }
        set f [dict get $r failures]
        return [list 0 $pts [list [expr {[llength $f] ? [join $f "; "] : "failed"}]]]
    }

    # ---------------------------------------------------------- frame
    # Call one criterion: {score max misses}, or 0 and 'could not run'.
    proc call {name prefix pts ctx} {
        if {[namespace which -command [lindex $prefix 0]] eq ""} {
            return [list 0 $pts [list "could not run: no command [lindex $prefix 0]"]]
        }
        if {[catch {uplevel #0 [list {*}$prefix $ctx]} r]} {
            return [list 0 $pts [list "could not run: [lindex [split $r \n] 0]"]]
        }
        if {[catch {llength $r} n] || $n != 3} {
            return [list 0 $pts [list "could not run: the criterion returned '[string range $r 0 80]', not {score max misses}"]]
        }
        lassign $r score max misses
        if {![string is double -strict $score] || $max != $pts || $score < 0 || $score > $max} {
            return [list 0 $pts [list "could not run: the criterion returned score '$score' of '$max' (the table says $pts)"]]
        }
        if {$score >= $max && [llength $misses]} {
            # a miss never goes with full marks
            return [list 0 $pts [list "could not run: full score with misses: $misses"]]
        }
        return [list $score $max $misses]
    }

    proc main {argv} {
        variable lab
        variable criteria
        set cell [::gravik::cells::get $lab name]
        if {![llength $argv]} { ::usage "no submission given" }
        set sub [file normalize [lindex $argv 0]]
        set out [file join $::gravik::root build lab $lab [file rootname [file tail $sub]]]
        set report ""
        set only [dict keys $criteria]
        foreach {k v} [lrange $argv 1 end] {
            switch -- $k {
                -out { set out [file normalize $v] }
                -report { set report [file normalize $v] }
                -only {
                    foreach n $v { if {![dict exists $criteria $n]} { ::usage "no criterion '$n' ([dict keys $criteria])" } }
                    set only $v
                }
                default { ::usage "unknown option '$k'" }
            }
        }
        if {[auto_execok magic] eq ""} { puts stderr "check.tcl: Magic is not on PATH"; exit 2 }
        file mkdir $out
        set ctx [dict create cell $cell submission $sub out $out \
                     mag [file join $out cell $cell.mag] gds [file join $out cell $cell.gds] \
                     schematic [::gravik::cells::path $cell schematic] vmodel [::gravik::cells::path $cell verilog]]
        if {[catch {sandbox_run $ctx} r]} {
            set r [dict create ok 0 error [lindex [split $r \n] 0] message ""]
        }
        dict set ctx sandbox $r

        set total 0; set max 0
        set lines [list "[::gravik::cells::get $cell title] lab: [file tail $sub]"]
        set misses {}
        set complete 0
        dict for {name c} $criteria {
            lassign $c pts prefix what
            if {$name in $only} {
                lassign [call $name $prefix $pts $ctx] score - ms
                if {$name eq "rebuild"} { set complete [expr {$score == $pts}] }
                if {$name ni {sandbox rebuild} && !$complete && $score > 0} {
                    # a gate passed on an incomplete cell (an empty row is
                    # DRC clean) proves nothing: shown, not graded
                    set score 0
                    lappend ms "passed, but not graded: the cell is incomplete (see rebuild)"
                }
            } else {
                set score 0
                set ms [list "not run (-only)"]
            }
            foreach m $ms { lappend misses "$name: $m" }
            incr max $pts
            set total [expr {$total + $score}]
            lappend lines [format "  %-12s %3s / %3d  %s" $name [fmt $score] $pts $what]
        }
        lappend lines [format "  %-12s %3s / %3d" total [fmt $total] $max]
        lappend lines "misses ([llength $misses]):"
        foreach m $misses { lappend lines "  - $m" }
        if {![llength $misses]} { lappend lines "  (none)" }
        if {[dict exists $r output] && [dict get $r output] ne ""} {
            lappend lines "the script's output (puts):" [string trimright [dict get $r output]]
        }
        set text [join $lines \n]
        puts $text
        if {$report ne ""} { ::gravik::util::writefile $report "$text\n" }
    }
    proc fmt {x} {
        if {$x == int($x)} { return [expr {int($x)}] }
        return [format %.1f $x]
    }
}

# Run the checker when $script (the lab's check.tcl) is the program;
# sourced by the tests, it only defines ::check.
proc ::check::run_if_main {script} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} { return }
    if {[catch {::check::main $::argv} msg]} {
        puts stderr "check.tcl: the checker could not run: $msg"
        puts stderr $::errorInfo
        exit 2
    }
    exit 0
}
