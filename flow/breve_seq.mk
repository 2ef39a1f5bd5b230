# Breve sequencer on sky130hd

export DESIGN_NAME = breve_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)../rtl/breve_seq.sv
export SDC_FILE      = $(FLOW_DIR)breve_seq.sdc

# Floorplan
# A 49 um square core holds two met4 and two met5 stripes of the stock grid (27 um pitch)
# for some 60 cells.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.60

# Threads
export NUM_CORES = 2

# Corners for repair
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Cells kept out
# The flow's own copy of the cell layouts has a poly contact overlap below licon.8a in these
# four cells, which Magic flags in the final GDS. The kit's copy is fixed, but the flow
# streams its own.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__a2111oi_0 \
    sky130_fd_sc_hd__buf_16 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 \
    sky130_fd_sc_hd__clkdlybuf4s18_1
