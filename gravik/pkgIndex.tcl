# Gravik sign-off package: one file per step, shared by every lab.
package ifneeded gravik 0.1 [list apply {{dir} {
    foreach f {config util cells spec template sandbox drc lvs extract coupling margin sim liberty lef xor block function signoff unmet} {
        if {[file exists [file join $dir $f.tcl]]} {
            uplevel #0 [list source [file join $dir $f.tcl]]
        }
    }
    package provide gravik 0.1
}} $dir]
