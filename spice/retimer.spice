* DAC retimer
* The comparators' decision time grows as the overdrive falls and differs between a rising
* and a falling latch, so DAC edges taken straight from the SR latches carry a signal-
* dependent delay into the first integrator. Both codes are sampled again at a fixed delay
* after the rising clock edge, and the DAC switches follow the flip-flops instead.

.subckt dac_retimer VDD VSS CLKG H L HR HRB LR LRB

* delay line, twelve delay buffers
* About 8 ns at ss_cold, 5 ns at tt and 3.4 ns at the ff corners, against a slowest decision
* of 3.7, 2.4 and 1.6 ns seen in the whole-circuit runs at those corners.
xdelay1 CLKG VSS VSS VDD VDD clk_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 clk_1 VSS VSS VDD VDD clk_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 clk_2 VSS VSS VDD VDD clk_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay4 clk_3 VSS VSS VDD VDD clk_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay5 clk_4 VSS VSS VDD VDD clk_5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay6 clk_5 VSS VSS VDD VDD clk_6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay7 clk_6 VSS VSS VDD VDD clk_7 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay8 clk_7 VSS VSS VDD VDD clk_8 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay9 clk_8 VSS VSS VDD VDD clk_9 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay10 clk_9 VSS VSS VDD VDD clk_10 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay11 clk_10 VSS VSS VDD VDD clk_11 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay12 clk_11 VSS VSS VDD VDD CLKD sky130_fd_sc_hd__clkdlybuf4s50_1

* retiming flip-flops
xhigh CLKD H VSS VSS VDD VDD HR HRB sky130_fd_sc_hd__dfxbp_1
xlow CLKD L VSS VSS VDD VDD LR LRB sky130_fd_sc_hd__dfxbp_1

* estimated wire loads
cwire_clkd CLKD VSS 10f
.ends
