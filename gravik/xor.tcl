# Uniqueness step: is our cell's layout the same as a kit standard cell?
# scripts/xor.py XORs diff, tap, poly, li1 and met1 of our cell with every
# cell of equal boundary size in each kit library, in four orientations.
# A library whose GDS is not on this machine is named in 'unchecked': it is
# never counted as checked, and the verdict is then 'unchecked', not 'unique'.
namespace eval ::gravik::xor {
    namespace export unique libraries

    # The sky130 standard-cell libraries compared, and where their GDS may be.
    proc libraries {} {
        set root [::gravik::util::pdk_root]
        set pdk [::gravik::util::pdk]
        set where [dict create hs [list [::gravik::util::hs_gds]]]
        foreach lib {hs hd hdll} {
            set name sky130_fd_sc_$lib
            foreach base [list [file join $root $pdk libs.ref $name] [file join $root $name]] {
                dict lappend where $lib [file join $base gds $name.gds]
            }
        }
        return $where
    }

    # XOR of $cell in $gds against the kit libraries. $libs: a dict
    # lib -> list of candidate GDS paths, the first that exists is used
    # (default: [libraries]). Returns a dict:
    #   identical  {{lib L cell C orientation O} ...}
    #   libraries  {L {gds PATH cells N same_size M xor_runs K} ...}
    #   unchecked  {{lib L reason TEXT} ...}
    #   verdict    unique | identical | unchecked
    #   ours       {width W height H boundary SRC shapes {n n n n n}}
    #   seconds    wall time of the xor.py run
    proc unique {gds cell rundir {libs {}}} {
        set gds [::gravik::drc::need_gds $gds]
        if {![llength $libs]} { set libs [libraries] }
        file mkdir $rundir
        # our boundary must be one row high and whole sites wide, else the
        # size filter would find no candidate and 'unique' would mean nothing
        set args [list --gds $gds --cell $cell \
            --row [::gravik::cfg template row_height] --site [::gravik::cfg template site_width]]
        set unchecked {}
        set used [dict create]
        dict for {lib paths} $libs {
            set found ""
            foreach p $paths { if {[file isfile $p]} { set found $p; break } }
            if {$found eq ""} {
                lappend unchecked [dict create lib $lib reason "no GDS on this machine at [join $paths {, }]"]
            } else {
                dict set used $lib $found
                lappend args --lib $lib=$found
            }
        }
        set res [dict create identical {} libraries [dict create] unchecked $unchecked]
        if {[dict size $used]} {
            set t0 [clock milliseconds]
            set out [::gravik::drc::python xor.py {*}$args]
            dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
            ::gravik::util::writefile [file join $rundir xor.out] $out
            set done 0
            foreach line [split $out \n] {
                if {[regexp {^ours (\S+) (\S+) (\S+) ((?:[0-9]+ ?){5})$} $line -> w h src n]} {
                    dict set res ours [dict create width $w height $h boundary $src shapes $n]
                } elseif {[regexp {^lib (\S+) cells ([0-9]+) same_size ([0-9]+) xor_runs ([0-9]+) seconds (\S+)$} $line -> lib nc ns nx s]} {
                    dict set res libraries $lib [dict create gds [dict get $used $lib] cells $nc same_size $ns xor_runs $nx]
                } elseif {[regexp {^identical (\S+) (\S+) (\S+)$} $line -> lib c o]} {
                    dict lappend res identical [dict create lib $lib cell $c orientation $o]
                } elseif {$line eq "done"} {
                    set done 1
                } else {
                    error "gravik: unread line from xor.py: '$line'"
                }
            }
            if {!$done} { error "gravik: xor.py did not finish" }
            dict for {lib p} $used {
                if {![dict exists $res libraries $lib]} { error "gravik: xor.py gave no counts for library $lib" }
            }
        } else {
            dict set res seconds 0.0
        }
        if {[llength [dict get $res identical]]} {
            dict set res verdict identical
        } elseif {[llength $unchecked]} {
            dict set res verdict unchecked
        } else {
            dict set res verdict unique
        }
        return $res
    }
}
