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

# Corners for repair and cells kept out
include $(FLOW_DIR)sky130hd.mk
