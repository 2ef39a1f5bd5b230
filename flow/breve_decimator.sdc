# Breve decimator constraints

current_design breve_decimator

# Clock
# ORFS takes the synthesis target from a line 'set clk_period N' and from no other form.
set clk_period 1953.125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# CODE and VALID come from the sequencer's falling-edge register, half a period before
# the rising edge that samples them.
set inputs [get_ports {en valid code[*] mode}]
set outputs [get_ports {dout[*] dvalid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# Asynchronous clear
# EN clears every register and the filter takes nothing until VALID, which follows EN by
# the sequencer's wake count, so removal checks from EN mean nothing. Recovery stays timed.
set_false_path -hold -from [get_ports en]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
