# Sign-off of one cell from its Magic Tcl script: the gates that apply to
# a cell, each returning {pass 0|1 detail TEXT ...}. Used by the tests, the
# fault table and the lab checker. A gate that cannot run raises an error;
# callers that must go on (the checker) turn that into a failed gate with
# the reason, never into a pass.
namespace eval ::gravik::signoff {
    namespace export *

    # Build and extract: returns a dict gds, lvs_netlist, netlists {rc path}.
    proc build {script cell rundir} {
        set rundir [file normalize $rundir]
        set d [::gravik::template::build $script $cell [file join $rundir cell]]
        return [extracted [file join $d $cell.gds] $cell $rundir]
    }

    # Extract a built cell's GDS into $rundir/extract: the same dict as build.
    # portsrc: a SPICE file whose .subckt line gives the port order of a
    # cell that comes only as GDS (gravik/extract.tcl).
    proc extracted {gds cell rundir {portsrc ""}} {
        set ed [file join $rundir extract]
        set lvs [::gravik::extract::lvs_netlist $gds $cell $ed $portsrc]
        set nls [dict create]
        foreach rc [::gravik::cfg margin rc_styles] {
            dict set nls $rc [::gravik::extract::rc_netlist $gds $cell $rc $ed $portsrc]
        }
        return [dict create gds $gds lvs_netlist $lvs netlists $nls dir $rundir]
    }

    # The extraction gate: the netlist for LVS and one netlist with
    # parasitics per RC style were written (b: the dict of [extracted]);
    # each has the .subckt of $cell with the ports $ports in that order and
    # at least one device; each parasitic netlist's capacitors are all read,
    # every port has a capacitance above zero, and it has the devices of
    # the LVS netlist. Returns {pass 0|1 detail TEXT}.
    proc extraction {b cell ports} {
        set why {}
        set lvs [dict get $b lvs_netlist]
        set n [device_lines $lvs]
        set have [::gravik::sim::subckt_ports $lvs $cell]
        if {$have ne $ports} { lappend why "LVS netlist: ports {$have}, expected {$ports}" }
        if {$n == 0} { lappend why "LVS netlist: no device" }
        set parts [list "LVS netlist $n devices"]
        foreach rc [::gravik::cfg margin rc_styles] {
            if {![dict exists $b netlists $rc]} { error "gravik: no $rc netlist for the extraction gate" }
            set nl [dict get $b netlists $rc]
            set have [::gravik::sim::subckt_ports $nl $cell]
            if {$have ne $ports} { lappend why "$rc: ports {$have}, expected {$ports}" }
            set k [device_lines $nl]
            if {$k != $n} { lappend why "$rc: $k devices, the LVS netlist $n" }
            set caps [::gravik::extract::read_caps $nl]
            set zero {}
            foreach p $ports {
                if {[::gravik::extract::total $caps $p] <= 0} { lappend zero $p }
            }
            if {[llength $zero]} { lappend why "$rc: no capacitance on {$zero}" }
            lappend parts "$rc [llength $caps] capacitors"
        }
        set detail [expr {[llength $why] ? [join $why "; "] : [join $parts ", "]}]
        return [dict create pass [expr {![llength $why]}] detail $detail]
    }
    # Device lines (X or M) of a netlist.
    proc device_lines {netlist} {
        set n 0
        foreach l [::gravik::extract::logical_lines $netlist] { if {[regexp -nocase {^[xm]} $l]} { incr n } }
        return $n
    }

    # Coupling weights at every RC style: each pin's Cc within the
    # specification's tolerance of weight x unit, unit = mean of Cc_p / w_p.
    proc weights {cell netlists} {
        set wts [::gravik::cells::get $cell weights]
        set victim [::gravik::cells::get $cell internal victim]
        set tol [::gravik::cfg weights tolerance_pct]
        set pass 1
        set detail ""
        foreach rc [::gravik::cfg margin rc_styles] {
            if {![dict exists $netlists $rc]} { error "gravik: no $rc netlist for the weight gate" }
            set cc [::gravik::margin::couplings [dict get $netlists $rc] [dict keys $wts] $victim]
            set check [check_weights $cc $wts $tol]
            if {![dict get $check pass]} { set pass 0 }
            append detail "$rc: [dict get $check detail]\n"
        }
        return [dict create pass $pass detail $detail]
    }

    # Pure check of one set of couplings. cc: pin -> F; wts: pin -> weight.
    proc check_weights {cc wts tol} {
        set s 0.0
        dict for {p w} $wts {
            if {![dict exists $cc $p]} { error "gravik: no coupling for pin $p" }
            set s [expr {$s + [dict get $cc $p] / double($w)}]
        }
        set unit [expr {$s / [dict size $wts]}]
        if {$unit <= 0} { error "gravik: coupling unit $unit is not positive" }
        set pass 1
        set parts [list [format "unit %.3f fF" [expr {$unit * 1e15}]]]
        dict for {p w} $wts {
            set dev [expr {([dict get $cc $p] / ($w * $unit) - 1.0) * 100.0}]
            set ok [expr {abs($dev) <= $tol}]
            if {!$ok} { set pass 0 }
            lappend parts [format "%s %.3f fF (%+.2f %%)%s" $p [expr {[dict get $cc $p] * 1e15}] $dev \
                [expr {$ok ? "" : " OUT"}]]
        }
        return [dict create pass $pass detail [join $parts ", "] unit $unit]
    }

    # opts: as ::gravik::lvs::run's (ports, devices).
    proc lvs {b cell schematic rundir {opts {}}} {
        set r [::gravik::lvs::run [dict get $b lvs_netlist] $schematic $cell [file join $rundir lvs] $opts]
        set detail [expr {[dict get $r pass] ? "Circuits match uniquely., no property error, port order as expected, devices allowed" : [join [dict get $r reasons] "; "]}]
        return [dict create pass [dict get $r pass] detail $detail report [dict get $r report]]
    }

    # The lab's margin, as the cell's description says: a crosstalk cell's
    # own victim margin (kind victim), or a threshold cell's trip against
    # another cell's victim levels (kind trip; ::victim_levels).
    proc margin {b cell rundir} {
        set kind [::gravik::cells::get $cell margin kind]
        switch -- $kind {
            victim {
                set rows [::gravik::margin::table $cell [dict get $b netlists] [file join $rundir margin]]
            }
            trip {
                set against [::gravik::cells::get $cell margin against]
                set rows [::gravik::margin::trip_table $cell [dict get $b netlists] \
                              [victim_levels $against] [file join $rundir margin]]
            }
            default { error "gravik: margin kind '$kind' of $cell" }
        }
        lassign [::gravik::margin::verdict $rows] ok worst fails
        set detail [format "least margin %.1f mV (%s %s %s C, %s) at fanout %d; %d of %d rows below the limit" \
            [expr {[dict get $worst margin] * 1000}] [dict get $worst rc] [dict get $worst process] \
            [dict get $worst temp] [dict get $worst term] [dict get $worst fanout] [llength $fails] \
            [llength [lsearch -all -exact [lmap r $rows {dict get $r fanout}] [::gravik::cfg margin judged_fanout]]]]
        if {$kind eq "trip"} { append detail " (trip against the victim levels of [dict get $worst against])" }
        return [dict create pass $ok detail $detail rows $rows]
    }

    # The margin rows of a crosstalk cell at the field-solved coupling of
    # its finger kind (its description's `fingers`, a fixture of the
    # coupling check): reported beside the table, not judged.
    proc margin_field {cell rows} {
        set fx [::gravik::cells::get $cell fingers]
        set factor [::gravik::coupling::field_factor $fx]
        return [::gravik::margin::field_rows $cell $rows $factor]
    }

    # The margin table of a crosstalk cell's reference (its lab's script,
    # built and extracted), kept in build/victim_levels/<cell>/ under a key
    # made of the script, the margin's configuration and the margin, sim
    # and extract steps' code: rows are recomputed whenever one changes.
    proc victim_levels {cell} {
        set script [::gravik::cells::path $cell script]
        set key [list [::gravik::util::readfile $script] [::gravik::cfg margin] [::gravik::cfg rc_styles]]
        foreach f {margin sim extract template} {
            lappend key [::gravik::util::readfile [file join $::gravik::root gravik $f.tcl]]
        }
        set sum [lindex [exec sha256sum << $key] 0]
        set dir [::gravik::build_dir victim_levels $cell]
        set cache [file join $dir rows.$sum]
        if {[file exists $cache]} {
            set rows [::gravik::util::readfile $cache]
            if {![catch {llength $rows} n] && $n > 0} { return $rows }
        }
        set b [build $script $cell [file join $dir run]]
        set rows [::gravik::margin::table $cell [dict get $b netlists] [file join $dir run margin]]
        foreach f [glob -nocomplain -directory $dir rows.*] { file delete $f }
        ::gravik::util::writefile $cache $rows
        return $rows
    }

    # DRC of the cell in the arrangements beside taps and hs cells, by
    # Magic drc(full) (tool magic) or the KLayout deck (tool klayout).
    # row: the library the cell abuts (::gravik::drc::arrays; default the
    # template's hs row with the library's other cells, ::gravik::drc::our_row).
    proc drc {tool b cell rundir {row ""}} {
        if {$row eq ""} { set row [::gravik::drc::our_row $cell] }
        set arr [::gravik::drc::arrays [dict get $b gds] $cell [file join $rundir arrays] $row]
        set pass 1; set detail {}
        foreach what {taps array} {
            set args [list [dict get $arr $what gds] [dict get $arr $what top] [file join $rundir drc_${tool}_$what]]
            switch -- $tool {
                magic   { set r [::gravik::drc::magic_full {*}$args]; set why [dict get $r why] }
                klayout { set r [::gravik::drc::klayout {*}$args]; set why [dict get $r rules] }
                default { error "gravik: no DRC tool $tool" }
            }
            if {[dict get $r count] != 0} { set pass 0 }
            lappend detail [string trimright "$what: [dict get $r count] errors $why"]
        }
        return [dict create pass $pass detail [join $detail "; "]]
    }
    proc drc_magic {b cell rundir {row ""}} { drc magic $b $cell $rundir $row }
    proc drc_klayout {b cell rundir {row ""}} { drc klayout $b $cell $rundir $row }

    proc xor {b cell rundir} {
        set r [::gravik::xor::unique [dict get $b gds] $cell [file join $rundir xor]]
        return [dict create pass [expr {[dict get $r verdict] eq "unique"}] \
                    detail "[dict get $r verdict]: identical {[dict get $r identical]} unchecked {[dict get $r unchecked]}"]
    }

    # Apply a deliberate-test-bug patch to copies of the files it names,
    # in $dir (patch -p1). Returns $dir. A patch that does not apply is an
    # error.
    proc patched_copy {patch dir} {
        if {![file exists $patch]} { error "gravik: no patch $patch" }
        set text [::gravik::util::readfile $patch]
        if {![string match -nocase "*deliberate test bug*" [join [lrange [split $text \n] 0 2] \n]]} {
            error "gravik: $patch does not say in its first lines that it is a deliberate test bug"
        }
        file delete -force $dir
        file mkdir $dir
        foreach {- f} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
            set src [file join $::gravik::root $f]
            if {![file exists $src]} { error "gravik: $patch names $f, which is not in the repository" }
            file mkdir [file dirname [file join $dir $f]]
            file copy -force $src [file join $dir $f]
        }
        if {[catch {exec patch -p1 -d $dir -i [file normalize $patch] --no-backup-if-mismatch} msg]} {
            error "gravik: $patch does not apply: $msg"
        }
        return $dir
    }

    # Append a line to a report under build/reports (printed by .ci/run).
    proc record {kind line} {
        set f [file join [::gravik::build_dir reports] $kind.txt]
        set fh [open $f a]; puts $fh $line; close $fh
    }
}

namespace eval ::gravik::signoff {
    # Gate 5: every case at both Liberty corners against the Verilog model
    # (vmodel: default the lab's model).
    proc function {b cell rundir {vmodel ""}} {
        if {$vmodel eq ""} { set vmodel [::gravik::cells::path $cell verilog] }
        set r [::gravik::function::gate $cell [dict get $b netlists] $vmodel [file join $rundir function]]
        return [dict create pass [dict get $r ok] detail [join [dict get $r failures] "; "] \
                    table [dict get $r table] victims [dict get $r victims] corners [dict get $r corners]]
    }

    # The margin's simulated check: at each Liberty corner, the formula's
    # V(k) and V(k-1) (at that corner's supply and RC style) against the
    # transient's peak victim levels, and the settled levels against the
    # trip. fr: the result of [function].
    proc transient {b cell fr rundir} {
        set w [::gravik::cells::get $cell weights]
        set k [::gravik::cells::get $cell k]
        set wts [dict merge $w [dict create k $k]]
        set victim [::gravik::cells::get $cell internal victim]
        set pass 1
        set lines {}
        foreach cr [dict get $fr corners] {
            set cn [dict get $cr corner]
            set c [::gravik::cfg liberty corners $cn]
            set nl [dict get $b netlists [dict get $c rc]]
            set s [::gravik::margin::simulate $nl $cell [dict get $c process] [dict get $c temp] \
                       [dict get $c vdd] [file join $rundir transient $cn]]
            set cc [::gravik::margin::couplings $nl [dict keys $w] $victim]
            set f [::gravik::margin::formula $cc $w $k \
                       [dict get $s cint] [dict get $c vdd] [dict get $s vtrip]]
            lassign [::gravik::function::victim_check [::gravik::function::victims $cell $cr] $f $wts [dict get $s vtrip]] ok ls
            if {!$ok} { set pass 0 }
            foreach l $ls { lappend lines "$cn: $l" }
        }
        return [dict create pass $pass detail [join $lines \n]]
    }

    # The LEF gate as a sign-off gate: the committed LEF (or $lef) against
    # one written from the built cell's layout, and its access points.
    proc lef {b cell rundir {lef ""}} {
        if {$lef eq ""} { set lef [file join $::gravik::root views lef $cell.lef] }
        set mag [file join [file dirname [dict get $b gds]] $cell.mag]
        set r [::gravik::lef::gate $lef $mag $cell [file join $rundir lef]]
        return [dict create pass [expr {[dict get $r verdict] eq "pass"}] detail [join [dict get $r failures] "; "]]
    }

    # One gate by name, for the fault table and the lab checker. files: dict
    # of inputs that replace the lab's own (schematic, lef, lib:<corner>,
    # verilog), e.g. from a patched copy.
    variable gates {extraction drc_magic drc_klayout lvs weights margin function lef xor liberty resim}
    proc gate {name b cell rundir {files {}}} {
        variable gates
        if {$name ni $gates} { error "gravik: no gate '$name' ($gates)" }
        set dir [file join $rundir $name]
        switch -- $name {
            extraction { return [extraction $b $cell [::gravik::cells::ports $cell]] }
            drc_magic - drc_klayout { return [drc [string range $name 4 end] $b $cell $dir] }
            lvs {
                set sch [expr {[dict exists $files schematic] ? [dict get $files schematic] : [::gravik::cells::path $cell schematic]}]
                return [lvs $b $cell $sch $dir [dict create ports [::gravik::cells::ports $cell]]]
            }
            weights { return [weights $cell [dict get $b netlists]] }
            margin { return [margin $b $cell $dir] }
            function {
                set v [expr {[dict exists $files verilog] ? [dict get $files verilog] : ""}]
                return [function $b $cell $dir $v]
            }
            lef { return [lef $b $cell $dir [expr {[dict exists $files lef] ? [dict get $files lef] : ""}]] }
            xor { return [xor $b $cell $dir] }
            liberty { return [::gravik::liberty::gate $b $cell $dir $files] }
            resim { return [::gravik::liberty::resim_gate $b $cell $dir $files] }
        }
    }
}
