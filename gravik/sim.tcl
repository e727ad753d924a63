# ngspice runner shared by the characterization steps.
# ::gravik::sim::run writes a deck, runs `ngspice -b` on it with one thread
# (a .control block sets num_threads=1 and OMP_NUM_THREADS=1 is exported) and
# returns the .measure results as a dict name -> value (names lower case).
# A non-zero exit, an ngspice error line, a failed measure or a declared
# measure missing from the output is an error: it never yields a number.
namespace eval ::gravik::sim {
    namespace export *

    # Path of the combined SKY130 model library (loads faster than the
    # libs.tech/ngspice one).
    proc full_model_lib {} {
        set f [file join [::gravik::util::pdk_root] [::gravik::util::pdk] \
            libs.tech combined sky130.lib.spice]
        if {![file exists $f]} { error "gravik: no SKY130 model library $f" }
        return $f
    }

    # The library the benches load: the kit's combined library cut down,
    # at run time into build/models, to the sections tt and ss with their
    # parameter files, the global models and the FET models (the cells use
    # FETs only). It loads in about 0.4 s where the whole library takes 7 s
    # (runs of 2026-12-17 on this machine); tests/cells/models.test checks
    # that both give the same trip point.
    proc model_lib {} {
        set full [full_model_lib]
        set dir [file dirname $full]
        set out [file join [::gravik::build_dir models] sky130_fets.lib.spice]
        set text ""
        set inside 0
        set seen {}
        foreach line [split [::gravik::util::readfile $full] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[lindex $w 0] eq ".lib" && [llength $w] == 2 && [lindex $w 1] in {tt ss ff sf fs}} {
                set inside 1; lappend seen [lindex $w 1]
                append text "$line\n"; continue
            }
            if {!$inside} continue
            switch -- [lindex $w 0] {
                .endl { append text "$line\n"; set inside 0 }
                .param { append text "$line\n" }
                .include {
                    set inc [string trim [lindex $w 1] {"'}]
                    if {[regexp {parameters_|models_global|models_fet\.} $inc]} {
                        set path [file join $dir $inc]
                        if {![file exists $path]} { error "gravik: model file $path is missing" }
                        append text ".include $path\n"
                    }
                }
            }
        }
        foreach c {tt ss} {
            if {$c ni $seen} { error "gravik: section $c not found in $full" }
        }
        if {![file exists $out] || [::gravik::util::readfile $out] ne $text} {
            ::gravik::util::writefile $out $text
        }
        return $out
    }

    # The .lib line for a process corner (tt, ss, ff, sf, fs).
    proc model_line {process} {
        if {$process ni {tt ss ff sf fs}} {
            error "gravik: unknown process corner '$process'"
        }
        return ".lib [model_lib] $process"
    }

    # Names declared by .meas/.measure lines in a deck, lower case, in order.
    proc declared_measures {deck} {
        set names {}
        foreach line [split $deck \n] {
            if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\S+\s+(\S+)} $line -> n]} {
                lappend names [string tolower $n]
            }
        }
        return $names
    }

    # The .subckt port list of $cell in a netlist file.
    proc subckt_ports {netlist cell} {
        if {![file exists $netlist]} { error "gravik: no netlist $netlist" }
        set text [::gravik::util::readfile $netlist]
        # join continuation lines
        regsub -all {\n\+} $text " " text
        foreach line [split $text \n] {
            set w [regexp -inline -all {\S+} $line]
            if {[llength $w] >= 2 && [string tolower [lindex $w 0]] eq ".subckt"
                    && [lindex $w 1] eq $cell} {
                set ports {}
                foreach p [lrange $w 2 end] {
                    if {[string first = $p] >= 0} break
                    lappend ports $p
                }
                return $ports
            }
        }
        error "gravik: netlist $netlist has no .subckt $cell"
    }

    # Run ngspice in batch mode on $deck (text) in directory $dir as
    # <name>.sp. Returns a dict of measure name -> value.
    proc run {dir name deck} {
        ::gravik::util::need_tool ngspice
        file mkdir $dir
        set names [declared_measures $deck]
        if {![llength $names]} { error "gravik: deck $name declares no .measure" }
        # one thread: the variable must be set before the analysis runs
        if {![regexp -nocase {\n\.control\s*\n} $deck]} {
            set deck [string map [list "\n.end\n" "\n.control\nset num_threads=1\n.endc\n.end\n"] $deck\n]
        }
        if {![regexp -nocase {set num_threads=1} $deck]} {
            error "gravik: deck $name has a .control block that does not set num_threads=1"
        }
        set sp [file join $dir $name.sp]
        set log [file join $dir $name.log]
        ::gravik::util::writefile $sp $deck
        file delete -force $log
        set cwd [pwd]
        set had [info exists ::env(OMP_NUM_THREADS)]
        if {$had} { set old $::env(OMP_NUM_THREADS) }
        set ::env(OMP_NUM_THREADS) 1
        cd $dir
        try {
            set rc [catch {exec ngspice -b $name.sp -o $name.log < /dev/null >& $name.out} msg]
        } finally {
            cd $cwd
            if {$had} { set ::env(OMP_NUM_THREADS) $old } else { unset ::env(OMP_NUM_THREADS) }
        }
        if {![file exists $log]} { error "gravik: ngspice wrote no log for $sp: $msg" }
        set text [::gravik::util::readfile $log]
        if {$rc} {
            error "gravik: ngspice failed on $sp: $msg\n[string range $text end-1500 end]"
        }
        return [parse_log $text $names $sp]
    }

    # Parse measure results out of an ngspice log; every name in $names
    # must be there exactly once with a number.
    proc parse_log {text names {what log}} {
        set bad {}
        foreach line [split $text \n] {
            if {[regexp {^\s*Error\M|^\s*ERROR|[Tt]imestep too small|simulation\(s\) aborted|failed!} $line]} {
                lappend bad [string trim $line]
            }
        }
        if {[llength $bad]} {
            error "gravik: ngspice reported errors in $what:\n[join [lrange $bad 0 9] \n]"
        }
        set res [dict create]
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s+=\s+(\S+)} $line -> n v]} {
                set n [string tolower $n]
                if {$n ni $names} continue
                if {[dict exists $res $n]} {
                    error "gravik: measure $n appears twice in $what"
                }
                if {![string is double -strict $v]} {
                    error "gravik: measure $n in $what is not a number: '$v'"
                }
                dict set res $n [expr {double($v)}]
            }
        }
        set missing {}
        foreach n $names {
            if {![dict exists $res $n]} { lappend missing $n }
        }
        if {[llength $missing]} {
            error "gravik: measures missing from $what: [lrange $missing 0 19]"
        }
        return $res
    }

    # Run several decks, at most $jobs ngspice processes at once (each with
    # one thread). $decks is a list of {dir name deck}; returns a list of
    # result dicts in the same order. Any failure is an error.
    proc run_many {decks {jobs 2}} {
        if {$jobs < 1 || $jobs > 2} { error "gravik: run_many allows 1 or 2 jobs" }
        if {$jobs == 1 || [llength $decks] < 2} {
            set out {}
            foreach d $decks { lappend out [run {*}$d] }
            return $out
        }
        # background tclsh workers, one per deck, at most $jobs at a time
        set here [file dirname [file normalize [info script]]]
        set pending {}
        set i 0
        foreach d $decks {
            lassign $d dir name deck
            file mkdir $dir
            ::gravik::util::writefile [file join $dir $name.job.sp] $deck
            lappend pending [list $i $dir $name]
            incr i
        }
        set results [lrepeat [llength $decks] {}]
        set running {}
        set errors {}
        while {[llength $pending] || [llength $running]} {
            while {[llength $running] < $jobs && [llength $pending]} {
                set pending [lassign $pending job]
                lassign $job k dir name
                set script [list apply {{root dir name} {
                    lappend ::auto_path $root
                    package require gravik
                    set deck [::gravik::util::readfile [file join $dir $name.job.sp]]
                    if {[catch {::gravik::sim::run $dir $name $deck} r]} {
                        puts "ERR [list $r]"; exit 1
                    }
                    puts "OK [list $r]"; exit 0
                }} $::gravik::root $dir $name]
                set fh [open |[list [info nameofexecutable] << $script 2>@1] r]
                lappend running [list $fh $k]
            }
            # wait for the first running job
            set running [lassign $running cur]
            lassign $cur fh k
            set out [read $fh]
            set rc [catch {close $fh} msg]
            set line [lindex [split [string trim $out] \n] end]
            if {!$rc && [string match "OK *" $line]} {
                lset results $k [lindex [string range $line 3 end] 0]
            } else {
                lappend errors "deck [lindex $decks $k 1]: [string trim $out] $msg"
            }
        }
        if {[llength $errors]} { error "gravik: ngspice runs failed:\n[join $errors \n]" }
        return $results
    }
}
