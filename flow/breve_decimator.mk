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
# Four. Eight competed with the agreement bench's runs and made the sign-off run longer.
export NUM_CORES = 4

# Corners for repair and cells kept out
include $(FLOW_DIR)sky130hd.mk
