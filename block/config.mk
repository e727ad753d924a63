# ORFS design config of the gravik block. Run it through gravik/block.tcl
# (::gravik::block::flow), which copies the platform to build/block/platform,
# writes the SDC from gravik/config.tcl and sets the GRAVIK_BLOCK_* values
# read here.
export PLATFORM       = sky130hs
export PLATFORM_DIR   = $(GRAVIK_BLOCK_PLATFORM)
export DESIGN_NAME    = gravik_block
export DESIGN_NICKNAME = gravik_block

export VERILOG_FILES   = $(GRAVIK_BLOCK_SRC)/block.v
export VERILOG_DEFINES = $(GRAVIK_BLOCK_DEFINES)
export SDC_FILE        = $(GRAVIK_BLOCK_SDC)

# the gravik cell's views (empty for the hs-only variant)
export ADDITIONAL_LEFS = $(GRAVIK_BLOCK_LEFS)
export ADDITIONAL_LIBS = $(GRAVIK_BLOCK_LIBS)
export ADDITIONAL_GDS  = $(GRAVIK_BLOCK_GDS)

# taps and fills from gravik/config.tcl (template tap_cell, fill_cells)
export TAP_CELL_NAME = $(GRAVIK_BLOCK_TAP_CELL)
export FILL_CELLS    = $(GRAVIK_BLOCK_FILL_CELLS)

# 40 um core: room for one VDD and one VSS strap of the hs met4 and met5
# grid (platform pdn.tcl: pitch 27.14 and 27.2 um from offset 13.57, 13.6)
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# keep the instances of block.v as written
export PRE_FLOORPLAN_TCL = $(GRAVIK_BLOCK_SRC)/dont_touch.tcl
# the gravik cells at fixed sites clear of the met4 straps
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(GRAVIK_BLOCK_SRC)/place_gates.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# fixed seed for the detailed router
export OR_SEED = $(GRAVIK_BLOCK_OR_SEED)

# a block of this size routes in a few iterations: stop the detailed router
# after 20 (ORFS default 64); ::gravik::block::flow fails a run whose router
# left violations (reports/.../5_route_drc.rpt)
export DETAILED_ROUTE_END_ITERATION = 20
