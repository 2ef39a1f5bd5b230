# Breve decimator on sky130hd

export DESIGN_NAME = breve_decimator
export PLATFORM    = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)../rtl/breve_decimator.sv
export SDC_FILE      = $(FLOW_DIR)breve_decimator.sdc

# The stock Verilog-2005 reader refuses the SystemVerilog of this design, so it is read
# by slang, as make synth reads it.
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The flow sizes the core from the synthesised area, because the SoC places this block in
# its own digital domain and no macro outline binds it. A loose floorplan keeps the
# detailed router's repair passes short.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Run time
# Setup slack is about half the clock period, so the global router's timing repair is
# skipped. Hold is still repaired after clock tree synthesis.
export SKIP_INCREMENTAL_REPAIR = 1

# Threads
# Four, because its detailed routing is the longest single job of the sign-off run.
export NUM_CORES = 4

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
