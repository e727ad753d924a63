# Tool runners shared by every step. A tool that cannot run raises an error:
# callers never turn that into a pass.
namespace eval ::gravik::util {
    namespace export *

    proc pdk_root {} {
        if {![info exists ::env(PDK_ROOT)]} { error "gravik: PDK_ROOT is not set" }
        return $::env(PDK_ROOT)
    }
    proc pdk {} {
        if {[info exists ::env(PDK)]} { return $::env(PDK) }
        return sky130A
    }
    proc techdir {} { return [file join [pdk_root] [pdk] libs.tech] }
    proc magicrc {} {
        set f [file join [techdir] magic [pdk].magicrc]
        if {![file exists $f]} { error "gravik: no Magic rc file $f" }
        return $f
    }
    proc flow_home {} {
        if {[info exists ::env(FLOW_HOME)]} { return $::env(FLOW_HOME) }
        return /opt/orfs/flow
    }
    proc hs_gds {} { return [file join [flow_home] platforms sky130hs gds sky130_fd_sc_hs.gds] }
    proc hs_lef {} { return [file join [flow_home] platforms sky130hs lef sky130_fd_sc_hs_merged.lef] }
    proc hs_tlef {} { return [file join [flow_home] platforms sky130hs lef sky130_fd_sc_hs.tlef] }

    proc need_tool {name} {
        if {[auto_execok $name] eq ""} { error "gravik: tool '$name' is not on PATH" }
        return [auto_execok $name]
    }

    # Run Magic in batch on a Tcl script in directory $dir. Output goes to
    # $dir/<log>; returns the log text. A non-zero exit is an error.
    proc magic {dir script {log magic.out}} {
        need_tool magic
        set dir [file normalize $dir]
        file mkdir $dir
        set sf [file join $dir [file rootname $log].tcl]
        set fh [open $sf w]; puts $fh $script; puts $fh "quit -noprompt"; close $fh
        set lf [file join $dir $log]
        set cwd [pwd]
        cd $dir
        try {
            set rc [catch {exec magic -dnull -noconsole -rcfile [magicrc] $sf < /dev/null > $lf 2>@1} msg]
        } finally { cd $cwd }
        set text [readfile $lf]
        if {$rc} { error "gravik: magic failed in $dir: $msg\n[string range $text end-2000 end]" }
        return $text
    }

    # Run the Python script at $path with $PYTHON_EXE (KLayout's Python
    # module); returns its stdout. stderr is kept apart, so that a warning
    # is never read as output; a non-zero exit is an error carrying it.
    proc python {path args} {
        if {![info exists ::env(PYTHON_EXE)]} { error "gravik: PYTHON_EXE is not set" }
        set py $::env(PYTHON_EXE)
        if {![file executable $py]} { error "gravik: PYTHON_EXE $py is not executable" }
        if {![file isfile $path]} { error "gravik: no script $path" }
        lassign [chan pipe] er ew
        set rc [catch {exec -ignorestderr $py $path {*}$args 2>@ $ew} out]
        close $ew
        set err [read $er]; close $er
        if {$rc} { error "gravik: [file tail $path] failed: $out\n$err" }
        return $out
    }

    proc readfile {f} {
        set fh [open $f]; set t [read $fh]; close $fh; return $t
    }
    proc writefile {f text} {
        file mkdir [file dirname $f]
        set fh [open $f w]; puts -nonewline $fh $text; close $fh; return $f
    }
    # Real numbers with a unit suffix as SPICE writes them (1.2f, 3e-15, 0.5u).
    proc spice_num {s} {
        set s [string tolower [string trim $s]]
        if {[string is double -strict $s]} { return [expr {double($s)}] }
        if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])[a-z]*$} $s -> v u]} {
            error "gravik: cannot read number '$s'"
        }
        set m [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
        return [expr {$v * [dict get $m $u]}]
    }
}
