# PRE_FLOORPLAN_TCL hook of the block flow (block/config.mk). At this point
# the design holds only the instances written in block/block.v: keep all of
# them as written (no removal of unused ones, no buffer removal, no resizing).
# A do-not-touch instance is skipped by later global connections, so its
# power pins are connected here first, with the nets and pin patterns of the
# platform's pdn.tcl.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_dont_touch [get_cells *]
puts "gravik: set_dont_touch on [llength [get_cells *]] instances"
