# Breve settings shared by every design on sky130hd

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
