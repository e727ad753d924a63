# Gate 6: each cell's Verilog model (the lab's .v). Its specify delays
# are generated from the committed tt Liberty (cell_rise / cell_fall
# at the table point ::gravik::liberty::verilog_point); the test reads them
# back and compares them with the Liberty; on gravik__and3or3_1 it also
# compiles the model in iverilog (-gspecify) and simulates the cell's
# protocol on all 16 input sets,
# checking F and the A -> F and Dis -> F delays. A changed delay, a garbled
# model and a missing model must fail.
source [file join [file dirname [info script]] .. testutil.tcl]

set cell gravik__and3or3_1
set model [file join $::repo labs and3or3 $cell.v]
set vdir [::gravik::build_dir liberty test_verilog]
lassign $::gravik::liberty::verilog_point vs vl

# compare a cell's model's specify delays with the Liberty; returns failures
proc check_delays {vfile libfile {c gravik__and3or3_1}} {
    global vs vl
    set flat [::gravik::liberty::read_flat $libfile]
    set got [::gravik::liberty::verilog_delays $vfile]
    set out {}
    set want [dict create]
    foreach arc [::gravik::cells::get $c arcs] {
        set rel [dict get $arc related]; set when [dict get $arc when]
        set ds {}
        foreach oe {rise fall} {
            if {$oe ni [lmap e [dict get $arc edges] {::gravik::liberty::out_edge $arc $e}]} continue
            lappend ds [::gravik::liberty::lookup $flat $c [::gravik::liberty::timing_group $c $rel $when] cell_$oe $vs $vl]
        }
        dict set want [list $rel [join [split $when &] { && }]] $ds
    }
    dict for {k v} $want {
        if {![dict exists $got $k]} { lappend out "model lacks path $k"; continue }
        if {[llength [dict get $got $k]] != [llength $v]} { lappend out "$k: model [dict get $got $k], Liberty $v"; continue }
        foreach g [dict get $got $k] w $v {
            if {abs($g - $w) > 1e-6} { lappend out "$k: model [dict get $got $k], Liberty $v"; break }
        }
    }
    dict for {k v} $got {
        if {![dict exists $want $k]} { lappend out "model has an extra path $k" }
    }
    return $out
}

foreach c [cells] {
    set m [::gravik::cells::path $c verilog]
    test verilog-delays-$c "$c: the model's specify delays equal the tt Liberty's" -body {
        set f [check_delays $m [::gravik::liberty::lib_path tt_027C_1v80 $c] $c]
        gate_record $c "6 Verilog model" [expr {![llength $f]}] "specify delays = tt Liberty at ($vs ns, $vl pF) [lindex $f 0]"
        set f
    } -result {}
    test verilog-generated-$c "$c: the committed model is what verilog_model writes from the tt Liberty" -body {
        expr {[::gravik::util::readfile $m] eq [::gravik::liberty::verilog_model $c [::gravik::liberty::lib_path tt_027C_1v80 $c] $vs $vl]}
    } -result 1
}
if {![project_tests]} { gravik_test_done; cleanupTests; return }

# iverilog testbench: the protocol on every input set; prints one line per
# check, "BAD ..." on a failure.
proc tb_text {da dd} {
    set L {}
    lappend L "`timescale 1ns/1ps"
    lappend L "module tb;"
    lappend L "  reg A=0, B=0, C=0, Ct=0, Dis=1; wire F;"
    lappend L "  gravik__and3or3_1 u (.A(A), .B(B), .C(C), .Ct(Ct), .Dis(Dis), .F(F));"
    lappend L "  integer m; reg want; real t0, t1;"
    lappend L "  initial begin"
    lappend L "    #5;"
    lappend L "    for (m = 0; m < 16; m = m + 1) begin"
    lappend L "      Dis = 0; #3;"
    lappend L "      if (m\[3\]) begin Ct = 1; #3; end"
    lappend L "      if (m\[0\]) begin A = 1; #3; end"
    lappend L "      if (m\[1\]) begin B = 1; #3; end"
    lappend L "      if (m\[2\]) begin C = 1; #3; end"
    lappend L "      want = m\[3\] ? (m\[0\] | m\[1\] | m\[2\]) : (m\[0\] & m\[1\] & m\[2\]);"
    lappend L "      if (F !== want) \$display(\"BAD F set %0d: %b, want %b\", m, F, want); else \$display(\"OK set %0d\", m);"
    lappend L "      Dis = 1; #3;"
    lappend L "      if (F !== 1'b0) \$display(\"BAD F after Dis, set %0d: %b\", m, F);"
    lappend L "      A = 0; B = 0; C = 0; Ct = 0; #3;"
    lappend L "    end"
    lappend L "    // A decides (Ct=1, B=C=0): F rises the specify delay after A"
    lappend L "    Dis = 0; #3; Ct = 1; #3; A = 1; t0 = \$realtime; @(posedge F); t1 = \$realtime;"
    lappend L "    if (t1 - t0 > $da + 0.0015 || t1 - t0 < $da - 0.0015) \$display(\"BAD A->F %f, want $da\", t1 - t0); else \$display(\"OK A->F\");"
    lappend L "    #3; Dis = 1; t0 = \$realtime; @(negedge F); t1 = \$realtime;"
    lappend L "    if (t1 - t0 > $dd + 0.0015 || t1 - t0 < $dd - 0.0015) \$display(\"BAD Dis->F %f, want $dd\", t1 - t0); else \$display(\"OK Dis->F\");"
    lappend L "    \$finish;"
    lappend L "  end"
    lappend L "endmodule"
    return [join $L \n]\n
}

proc run_iverilog {vfile dir} {
    ::gravik::util::need_tool iverilog
    ::gravik::util::need_tool vvp
    set got [::gravik::liberty::verilog_delays $vfile]
    set da [dict get $got [list A {Ct && !B && !C}]]
    set dd [dict get $got [list Dis {}]]
    set tb [file join $dir tb.v]
    ::gravik::util::writefile $tb [tb_text $da $dd]
    set vvp [file join $dir tb.vvp]
    file delete -force $vvp
    exec iverilog -gspecify -o $vvp $vfile $tb 2>@1
    set out [exec vvp -n $vvp 2>@1]
    set bad [regexp -all -line -inline {^BAD.*$} $out]
    set ok [llength [regexp -all -line -inline {^OK.*$} $out]]
    return [list $ok $bad]
}

test verilog-module "module gravik__and3or3_1 (A,B,C,Ct,Dis,F)" -body {
    regexp {module gravik__and3or3_1 \(A, B, C, Ct, Dis, F\);} [::gravik::util::readfile $model]
} -result 1
test verilog-sim "iverilog: function on 16 input sets and the specify delays" -body {
    run_iverilog $model $vdir
} -result {18 {}}
test verilog-changed-delay "a model with one delay changed fails the comparison" -body {
    set d [::gravik::build_dir liberty test_verilog changed]
    set text [::gravik::util::readfile $model]
    regexp {\(Dis => F\) = ([0-9.]+);} $text -> v
    set text [string map [list "(Dis => F) = $v;" "(Dis => F) = [format %.6f [expr {$v * 1.01}]];"] $text]
    ::gravik::util::writefile [file join $d m.v] $text
    set f [check_delays [file join $d m.v] [::gravik::liberty::lib_path tt_027C_1v80 $cell]]
    list [llength $f] [string match {Dis {}: model *, Liberty *} [lindex $f 0]]
} -result {1 1}
test verilog-garbled "a garbled model does not compile: an error" -body {
    set d [::gravik::build_dir liberty test_verilog garbled]
    set text [::gravik::util::readfile $model]
    ::gravik::util::writefile [file join $d m.v] [string map {endmodule {}} $text]
    run_iverilog [file join $d m.v] $d
} -returnCodes error -match glob -result {*error*}
test verilog-missing "a missing model is an error" -body {
    check_delays /nonexistent/m.v [::gravik::liberty::lib_path tt_027C_1v80 $cell]
} -returnCodes error -match glob -result {gravik: no Verilog model*}

gravik_test_done
cleanupTests
