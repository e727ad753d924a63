# Lab sandbox: runs a student's Magic Tcl script in a Tcl safe interpreter
# that holds only Magic's drawing commands (box, paint, erase, label, port,
# property, argument-checked) and a small set of plain Tcl commands, under a
# command count limit.
#
#   ::gravik::sandbox::run script_file ?-limit N? ?-magic NS? ?-recursion N?
#   ::gravik::sandbox::run script_file N          (the same as -limit N)
#
# returns a dict (a missing script is returned as ok 0, not raised):
#   ok        1 when the script ran to its end, else 0
#   reason    ok | limit | forbidden | recursion | error
#   commands  commands the script used (Tcl's command count in the slave,
#             plus what lrepeat / string repeat were charged)
#   iterations loop iterations run (while, for, foreach bodies)
#   limit     the command limit in force
#   message   one line for the student ('' when ok): "script error: ...",
#             "command limit: ..." or "recursion: ...", with the line
#   line      line of the script's top-level command that failed (0: none)
#   where     the slave's error trace, without the sandbox's own frames
#   calls     dict: Magic command -> number of calls that reached Magic
#   output    what the script wrote with puts
#
# How the count is kept: 'interp limit $i command' counts every command the
# slave runs, compiled or not, but a loop whose body has no command (while 1
# {}) runs no command at all. The slave's while, for and foreach are
# therefore hidden and replaced by aliases that run the hidden original with
# a call of gravik_tick (an alias that counts iterations) put in front of
# the body, so every iteration runs one counted command. The
# slave cannot reach the hidden originals: a safe interpreter has no
# 'interp', and every namespace that holds ensemble parts (::tcl::dict,
# ::tcl::string, ::tcl::unsupported, ::oo, ...) is deleted. Commands that
# make a large value in one step (lrepeat, string repeat) are charged their
# size against the same limit before they run.
#
# Magic is reached only through the aliases below, which call
# ${magic}::box etc. in the interpreter that called run: by default the bare
# global names box, ..., which in Magic are Magic's commands and in the
# tests' tclsh are recording stand-ins. A Magic command with arguments
# outside the checked forms is refused, as is any command not listed here.
namespace eval ::gravik::sandbox {
    namespace export run

    # default command limit; a lab may pass -limit. The reference AND3-OR3
    # script uses a few thousand commands (tests/lab/sandbox.test prints
    # it). gravik/config.tcl's 'lab command_limit', when it exists, wins.
    variable default_limit 1000000
    # nesting depth of the slave (procs, bodies): a recursion bomb stops here
    variable default_recursion 200

    # plain Tcl commands left to the slave as they are: none of them loops,
    # reads or writes outside the slave, or builds a value larger than its
    # arguments times a constant
    variable plain {
        set expr if list lindex llength lappend incr return break continue
        error concat join split lrange linsert lreplace lreverse lassign lset
        append unset global upvar lsort
    }
    # loops, run hidden with a counted tick per iteration
    variable loops {while for foreach}
    # commands the master implements or checks before the slave's value
    variable checked {proc dict string format lrepeat lsearch puts gravik_tick}
    variable magic_cmds {box paint erase label port property}
    # cell properties a script may set: Magic reads GDS_FILE, GDS_START and
    # such when it writes GDS, so any other key is refused
    variable property_keys {FIXED_BBOX LEFclass LEFsite LEFsymmetry}
    variable property_prefixes {MASKHINTS_}
    # glob patterns (string match, lsearch) with more '*' than this are
    # refused: Tcl's glob matcher backtracks, O(n^k) for k stars
    variable max_stars 2
    # width or precision digits in a format spec
    variable max_format_digits 3
    # largest coordinate magnitude accepted by box (in the unit given)
    variable max_coord 10000.0
    # puts output kept (characters)
    variable max_output 100000

    variable state
    array set state {}

    proc protected {} {
        variable plain; variable loops; variable checked; variable magic_cmds
        return [concat $plain $loops $checked $magic_cmds unknown]
    }

    # ------------------------------------------------------------ set-up
    proc make {magic recursion} {
        variable plain; variable loops; variable checked; variable magic_cmds
        set i [interp create -safe]
        # namespaces: keep ::tcl::mathfunc (expr functions) without rand and
        # srand (a graded run must not depend on a seed), and of ::tcl::info
        # only cmdcount, which the master reads through the hidden 'info'.
        # ::tcl::namespace and ::tcl::info are emptied last: the set-up uses
        # 'namespace' and 'info'.
        set late {::tcl::mathfunc ::tcl::info ::tcl::namespace}
        foreach ns [$i eval {namespace children ::}] {
            if {$ns ne "::tcl"} { $i eval [list namespace delete $ns] }
        }
        foreach ns [$i eval {namespace children ::tcl}] {
            if {$ns ni $late} { $i eval [list namespace delete $ns] }
        }
        foreach c [$i eval {info commands ::tcl::*}] { $i eval [list rename $c {}] }
        foreach c {::tcl::mathfunc::rand ::tcl::mathfunc::srand} { $i eval [list rename $c {}] }
        # global commands: hide the loops, proc and info (the master runs
        # them), delete every other command that is not plain
        set gone [$i eval {info commands ::tcl::namespace::*}]
        foreach c [$i eval {info commands ::tcl::info::*}] {
            if {$c ne "::tcl::info::cmdcount"} { lappend gone $c }
        }
        foreach c [$i eval {info commands}] {
            if {$c in $plain || $c in $loops || $c in {proc info rename}} { continue }
            lappend gone $c
        }
        # rename stays hidden too: the master deletes with it
        foreach c [concat $loops proc info rename] { interp hide $i $c }
        foreach c $gone { interp invokehidden $i rename $c {} }
        foreach c $loops { interp alias $i $c {} ::gravik::sandbox::_loop $i $c }
        foreach c $checked { interp alias $i $c {} ::gravik::sandbox::_$c $i }
        foreach c $magic_cmds { interp alias $i $c {} ::gravik::sandbox::_magic $i $magic $c }
        interp alias $i unknown {} ::gravik::sandbox::_unknown $i
        interp recursionlimit $i $recursion
        return $i
    }

    proc cmdcount {i} { return [interp invokehidden $i info cmdcount] }
    # what the reads of the count and 'source' add to it: an empty script
    # counts 0 (tests/lab/sandbox.test, sandbox-5.empty)
    proc overhead {} { return 3 }

    # ------------------------------------------------------------ run
    proc limit {} {
        variable default_limit
        if {[namespace which -command ::gravik::cfg] ne ""
                && ![catch {::gravik::cfg lab command_limit} v]} { return $v }
        return $default_limit
    }

    proc run {script_file args} {
        variable default_recursion
        variable state
        if {[namespace which -command ::gravik::cfg] ne ""
                && ![catch {::gravik::cfg lab recursion_limit} v]} { set default_recursion $v }
        set opts [dict create -limit [limit] -magic "" -recursion $default_recursion]
        if {[llength $args] == 1} { set args [list -limit [lindex $args 0]] }
        foreach {k v} $args {
            if {![dict exists $opts $k]} { error "gravik sandbox: unknown option $k (-limit -magic -recursion)" }
            dict set opts $k $v
        }
        set limit [dict get $opts -limit]
        if {![string is entier -strict $limit] || $limit < 1} { error "gravik sandbox: bad limit '$limit'" }
        if {![file isfile $script_file] || ![file readable $script_file]} {
            return [dict create ok 0 reason error commands 0 iterations 0 limit $limit \
                        message "no script $script_file" line 0 where "" calls {} output ""]
        }
        set script_file [file normalize $script_file]
        set i [make [dict get $opts -magic] [dict get $opts -recursion]]
        set state($i,charged) 0
        set state($i,iterations) 0
        set state($i,limit) $limit
        set state($i,calls) [dict create]
        set state($i,output) ""
        set state($i,refused) ""
        set c0 [cmdcount $i]
        set state($i,c0) $c0
        # Tcl checks the limit when a command is invoked (every loop tick
        # is one), not at each compiled command, so it may stop a script a
        # few commands late; the count is checked again after the run, and
        # a script that used more than the limit fails even if it ended.
        interp limit $i command -value [expr {$c0 + [overhead] + $limit - $state($i,charged)}]
        set rc [catch {interp invokehidden $i source $script_file} res ropts]
        interp limit $i command -value {}
        set used [expr {[cmdcount $i] - $c0 - [overhead] + $state($i,charged)}]
        if {$rc == 0 && $used > $limit} {
            set rc 1
            set res "command count limit exceeded"
            set ropts [dict create -errorcode {TCL LIMIT COMMANDS} -errorinfo ""]
        }
        set r [dict create ok 0 reason error commands $used iterations $state($i,iterations) \
                   limit $limit message "" line 0 where "" \
                   calls $state($i,calls) output $state($i,output)]
        if {$rc == 0} {
            dict set r ok 1
            dict set r reason ok
        } else {
            set ei [expr {[dict exists $ropts -errorinfo] ? [dict get $ropts -errorinfo] : ""}]
            set ec [expr {[dict exists $ropts -errorcode] ? [dict get $ropts -errorcode] : ""}]
            set kind "script error"
            if {$rc != 1} {
                set res "'[lindex {ok error return break continue} $rc]' outside a proc or loop"
            } elseif {[lrange $ec 0 2] eq {TCL LIMIT COMMANDS}} {
                dict set r reason limit
                set kind "command limit"
                set res "more than $limit commands (a loop that does not end?)"
            } elseif {[lrange $ec 0 1] eq {GRAVIK SANDBOX}} {
                dict set r reason forbidden
            } elseif {[string match "too many nested evaluations*" $res]} {
                dict set r reason recursion
                set kind recursion
                set res "more than [dict get $opts -recursion] nested calls (a proc that calls itself without end?)"
            }
            lassign [locate $ei $script_file] line where inproc
            dict set r line $line
            dict set r where $where
            set res [lindex [split $res \n] 0]
            set at {}
            if {$line > 0} { lappend at "line $line" }
            if {$inproc ne ""} { lappend at "in $inproc" }
            dict set r message [expr {[llength $at] ? "$kind: $res ([join $at {, }])" : "$kind: $res"}]
        }
        array unset state $i,*
        interp delete $i
        return $r
    }

    # The top-level line of the error in the script file, made precise
    # through the loop and if bodies between that line and the error; and
    # the error trace without the sandbox's own frames.
    proc locate {ei file} {
        set lines [split $ei \n]
        set keep {}
        set skip 0
        foreach l $lines {
            # the master's frames: the alias procs and what they ran
            if {[string match {*::gravik::sandbox::*} $l] || [string match {*interp invokehidden*} $l]} {
                set skip 1
                if {[llength $keep] && [string match {*invoked from within*} [lindex $keep end]]} {
                    set keep [lrange $keep 0 end-1]
                }
                continue
            }
            if {$skip && [string match {*invoked from within*} $l]} { set skip 0 }
            if {$skip} { continue }
            lappend keep $l
        }
        set line 0
        set fl -1
        for {set k [expr {[llength $keep] - 1}]} {$k >= 0} {incr k -1} {
            if {[regexp {\(file ".*" line (\d+)\)} [lindex $keep $k] -> n]} { set line $n; set fl $k; break }
        }
        if {$fl > 0} {
            # frames above the file line, innermost first: add body offsets
            # while they are bodies of the top-level command
            for {set k [expr {$fl - 1}]} {$k >= 0} {incr k -1} {
                set l [lindex $keep $k]
                if {[regexp {^\s*\("(?:while|for|foreach|if|dict for)" (?:body|then script|else script|script)? ?line (\d+)\)} $l -> n]} {
                    incr line [expr {$n - 1}]
                } elseif {[regexp {\(procedure} $l]} {
                    break
                }
            }
        }
        # the innermost proc frame, if any
        set inproc ""
        foreach l $keep {
            if {[regexp {\(procedure "([^"]*)" line (\d+)\)} $l -> p n]} { set inproc "proc $p line $n"; break }
        }
        # keep the trace short, up to the script's own line, free of paths
        if {$fl >= 0} { set keep [lrange $keep 0 $fl] }
        set where [join [lrange $keep 0 30] \n]
        regsub -all {\(file "[^"]*" } $where {(script } where
        return [list $line $where $inproc]
    }

    # ------------------------------------------------------------ charges
    proc charge {i n} {
        variable state
        set c [cmdcount $i]
        incr state($i,charged) $n
        set used [expr {$c - $state($i,c0) - [overhead] + $state($i,charged)}]
        if {$used > $state($i,limit)} {
            # leave the slave at its limit, so nothing more runs
            interp limit $i command -value $c
            return -code error -errorcode {TCL LIMIT COMMANDS} "command count limit exceeded"
        }
        interp limit $i command -value [expr {$state($i,c0) + [overhead] + $state($i,limit) - $state($i,charged)}]
    }

    proc refuse {what msg} {
        if {![string match "$what*" $msg]} { set msg "$what: $msg" }
        return -code error -level 2 -errorcode [list GRAVIK SANDBOX REFUSED $what] $msg
    }

    # Return options that make the alias proc calling this hand the slave's
    # result code on: a 'return' in a body must return from the slave's
    # proc, not end the alias. Use: return -options [passed $rc $opts] $res
    proc passed {rc opts} {
        if {$rc == 2} {
            # the slave's own -level, plus the alias proc's frame
            return [dict replace $opts -level [expr {[dict get $opts -level] + 1}]]
        }
        return [dict replace $opts -level 1 -code $rc]
    }

    # ------------------------------------------------------------ Tcl
    proc _unknown {i name args} {
        return -code error -errorcode [list GRAVIK SANDBOX FORBIDDEN $name] \
            "invalid command name \"$name\": not allowed in the lab sandbox"
    }
    proc _gravik_tick {i} {
        variable state
        incr state($i,iterations)
        return
    }

    proc _loop {i cmd args} {
        set n [llength $args]
        switch -- $cmd {
            while   { set ok [expr {$n == 2}] }
            for     { set ok [expr {$n == 4}] }
            foreach { set ok [expr {$n >= 3 && $n % 2 == 1}] }
        }
        if {!$ok} {
            return -code error "wrong # args: should be \"[dict get {while {while test command} for {for start test next command} foreach {foreach varList list ?varList list ...? command}} $cmd]\""
        }
        set args [lreplace $args end end "gravik_tick;[lindex $args end]"]
        set rc [catch {interp invokehidden $i $cmd {*}$args} res opts]
        return -options [passed $rc $opts] $res
    }

    proc _proc {i args} {
        if {[llength $args] != 3} { return -code error {wrong # args: should be "proc name args body"} }
        set name [lindex $args 0]
        if {[string first :: $name] >= 0} { refuse proc "a proc name may not hold '::' ($name)" }
        if {$name in [protected]} { refuse proc "'$name' is a sandbox command and cannot be redefined" }
        set rc [catch {interp invokehidden $i proc {*}$args} res opts]
        return -options [passed $rc $opts] $res
    }

    proc _puts {i args} {
        variable state
        variable max_output
        set nl "\n"
        if {[lindex $args 0] eq "-nonewline"} { set nl ""; set args [lrange $args 1 end] }
        if {[llength $args] != 1} { refuse puts "only 'puts ?-nonewline? text' is allowed (no channels)" }
        if {[string length $state($i,output)] < $max_output} {
            append state($i,output) [lindex $args 0] $nl
        }
        return
    }

    proc glob_ok {what pattern} {
        variable max_stars
        if {[regexp -all {\*} $pattern] > $max_stars} {
            refuse $what "glob pattern with more than $max_stars '*' refused"
        }
    }

    # lsearch: options by their full names only (Tcl takes any unique
    # prefix, so '-re' would be -regexp), no -regexp, bounded glob patterns
    proc _lsearch {i args} {
        if {[llength $args] < 2} { return -code error {wrong # args: should be "lsearch ?-option ...? list pattern"} }
        set opts [lrange $args 0 end-2]
        set flags {-exact -glob -all -inline -not -integer -real -nocase -sorted -ascii -dictionary -decreasing -increasing -bisect -subindices}
        set mode glob
        for {set k 0} {$k < [llength $opts]} {incr k} {
            set o [lindex $opts $k]
            if {$o in {-start -index}} { incr k; continue }
            if {$o ni $flags} { refuse lsearch "option '$o' is not allowed (full names only: [join [concat $flags -start -index] { }]; no -regexp)" }
            if {$o in {-exact -integer -real -sorted}} { set mode exact }
            if {$o eq "-glob"} { set mode glob }
        }
        if {$mode eq "glob"} { glob_ok lsearch [lindex $args end] }
        return [lsearch {*}$args]
    }

    proc _lrepeat {i args} {
        if {[llength $args] < 1} { return -code error {wrong # args: should be "lrepeat count ?value ...?"} }
        set n [lindex $args 0]
        if {![string is entier -strict $n] || $n < 0} { return -code error "bad count \"$n\": must be integer >= 0" }
        charge $i [expr {$n * max(1, [llength $args] - 1)}]
        return [lrepeat {*}$args]
    }

    proc _format {i args} {
        variable max_format_digits
        if {[llength $args] < 1} { return -code error {wrong # args: should be "format formatString ?arg ...?"} }
        set f [lindex $args 0]
        foreach spec [regexp -all -inline {%[^a-zA-Z%]*[a-zA-Z%]} $f] {
            if {[string first * $spec] >= 0} { refuse format "'*' width or precision is not allowed ($spec)" }
            foreach d [regexp -all -inline {[0-9]+} $spec] {
                if {[string length [string trimleft $d 0]] > $max_format_digits} {
                    refuse format "width or precision over [string repeat 9 $max_format_digits] ($spec)"
                }
            }
        }
        return [format {*}$args]
    }

    # string: the master computes on the values; 'match' with a bounded
    # pattern, 'repeat' charged, 'is' without -failindex
    proc _string {i args} {
        set sub [lindex $args 0]
        set rest [lrange $args 1 end]
        set all {bytelength cat compare equal first index is last length map match range repeat replace reverse tolower totitle toupper trim trimleft trimright wordend wordstart}
        set full [lsearch -all -inline -exact $all $sub]
        if {$full eq ""} { set full [lsearch -all -inline -glob $all [string map {* "" ? "" [ "" ] "" \\ ""} $sub]*] }
        if {$sub eq "" || [llength $full] != 1} {
            return -code error "unknown or ambiguous subcommand \"$sub\": must be one of [join $all {, }]"
        }
        set full [lindex $full 0]
        switch -- $full {
            match { glob_ok "string match" [lindex $rest end-1] }
            repeat {
                if {[llength $rest] == 2 && [string is entier -strict [lindex $rest 1]]} {
                    set n [lindex $rest 1]
                    if {$n > 0} { charge $i [expr {$n * max(1, [string length [lindex $rest 0]])}] }
                }
            }
            is {
                # 'string is class ?-strict? string' only: no -failindex
                # (which Tcl also takes as any prefix, -f ...)
                if {!([llength $rest] == 2 || ([llength $rest] == 3 && [lindex $rest 1] eq "-strict"))} {
                    refuse "string is" "only 'string is class ?-strict? string' is allowed"
                }
            }
        }
        return [string $full {*}$rest]
    }

    # dict: value subcommands run in the master; the ones that change a
    # variable read and write it in the slave's current frame; the ones that
    # run a script (for, map, filter, update, with) are refused
    proc _dict {i args} {
        set sub [lindex $args 0]
        set rest [lrange $args 1 end]
        set all {append create exists get incr info keys lappend merge remove replace set size unset values}
        set full [lsearch -inline -glob $all $sub*]
        if {$sub eq "" || [llength [lsearch -all -glob $all $sub*]] != 1} {
            if {$sub in {filter for map update with}} { refuse "dict $sub" "not allowed in the lab sandbox (use foreach over dict keys)" }
            return -code error "unknown or ambiguous subcommand \"$sub\": must be one of [join $all {, }]"
        }
        switch -- $full {
            keys - values {
                if {[llength $rest] != 1} { refuse "dict $full" "only 'dict $full dictionary' is allowed (no pattern)" }
                return [dict $full {*}$rest]
            }
            create - exists - get - info - merge - remove - replace - size {
                return [dict $full {*}$rest]
            }
            append - incr - lappend - set - unset {
                if {[llength $rest] < 1} { return -code error "wrong # args: should be \"dict $full dictVarName ...\"" }
                set var [lindex $rest 0]
                if {[catch {$i eval [list set $var]} d]} { set d [dict create] }
                set rc [catch {dict $full d {*}[lrange $rest 1 end]} res opts]
                if {$rc} { return -options [dict replace $opts -level 1] $res }
                set rc [catch {$i eval [list set $var $d]} res opts]
                return -options [passed $rc $opts] $res
            }
        }
    }

    # ------------------------------------------------------------ Magic
    proc number {v} {
        variable max_coord
        if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(um|i|l|g)?$} $v -> n]} { return 0 }
        return [expr {abs($n) <= $max_coord}]
    }
    proc word {v} { return [regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $v] }
    proc layers {v} { return [regexp {^[A-Za-z_][A-Za-z0-9_]*(,[A-Za-z_][A-Za-z0-9_]*)*$} $v] }

    proc check_magic {cmd argv} {
        variable property_keys
        variable property_prefixes
        set n [llength $argv]
        switch -- $cmd {
            box {
                # the box is set, never moved: 'box values x1 y1 x2 y2' (or
                # a query without coordinates)
                if {$n == 0} { return }
                if {[lindex $argv 0] ne "values"} { return "box: only 'box values x1 y1 x2 y2' is allowed" }
                if {$n != 1 && $n != 5} { return "box values: four coordinates expected" }
                foreach v [lrange $argv 1 end] {
                    if {![number $v]} { return "box: '$v' is not a coordinate (a number, optionally with um, i, l or g)" }
                }
            }
            paint {
                if {$n != 1 || ![layers [lindex $argv 0]]} { return "paint: one layer name (or comma-separated names) expected" }
            }
            erase {
                if {$n > 1 || ($n == 1 && ![layers [lindex $argv 0]])} { return "erase: no argument or one layer list expected" }
            }
            label {
                if {$n < 1 || $n > 8} { return "label: 'label text ?position? ?layer?' expected" }
                if {![regexp {^[A-Za-z0-9_.<>\[\]:/-]{1,64}$} [lindex $argv 0]]} { return "label: text '[lindex $argv 0]' is not a plain net name" }
                foreach v [lrange $argv 1 end] {
                    if {![word $v] && ![number $v]} { return "label: argument '$v' is not a word or number" }
                }
            }
            port {
                set subs {make class use shape index}
                set k 0
                if {$n >= 1 && [lindex $argv 0] ni $subs} {
                    if {![regexp {^[A-Za-z0-9_.<>\[\]:/-]{1,64}$} [lindex $argv 0]]} { return "port: '[lindex $argv 0]' is not a port name" }
                    set k 1
                }
                if {$n <= $k} { return "port: a subcommand expected ([join $subs {, }])" }
                if {[lindex $argv $k] ni $subs} { return "port: subcommand '[lindex $argv $k]' is not allowed ([join $subs {, }])" }
                foreach v [lrange $argv [expr {$k + 1}] end] {
                    if {![word $v] && ![number $v]} { return "port: argument '$v' is not a word or number" }
                }
            }
            property {
                if {$n == 0} { return }
                if {$n > 2} { return "property: 'property key ?value?' expected" }
                set key [lindex $argv 0]
                set ok [expr {$key in $property_keys}]
                foreach p $property_prefixes { if {[string match $p* $key] && [word $key]} { set ok 1 } }
                if {!$ok} { return "property: key '$key' is not allowed ([join $property_keys {, }], [join $property_prefixes *,]*)" }
                if {$n == 2} {
                    set val [lindex $argv 1]
                    if {$key eq "FIXED_BBOX" || [string match MASKHINTS_* $key]} {
                        if {[catch {llength $val} len] || $len % 4 != 0 || $len == 0} { return "property $key: a list of four coordinates expected" }
                        foreach v $val { if {![number $v]} { return "property $key: '$v' is not a number" } }
                    } elseif {![word $val]} {
                        return "property $key: '$val' is not a plain word"
                    }
                }
            }
        }
        return
    }

    proc _magic {i magic cmd args} {
        variable state
        set why [check_magic $cmd $args]
        if {$why ne ""} { refuse $cmd $why }
        dict incr state($i,calls) $cmd
        # Magic dispatches on the command word as typed: '::property' fails
        # where 'property' works, so the default target is the bare name
        set target [expr {$magic eq "" ? $cmd : "${magic}::$cmd"}]
        set rc [catch {uplevel #0 [list $target {*}$args]} res opts]
        if {$rc == 1} { return -code error "$cmd: $res" }
        return $res
    }
}
