* DAC retimer
* The comparators' decision time grows as the overdrive falls and differs between a rising
* and a falling latch, so DAC edges taken straight from the SR latches carry a signal-
* dependent delay into the first integrator. Both codes are sampled again at a fixed delay
* after the rising clock edge, and the DAC switches follow the flip-flops instead.
*
* The delay is four inverters, each loaded by a MIM capacitor, and a buffer that gives the
* flip-flops a sharp clock edge. The benches/cell/retimer.sp bench gives the delay to the
* retimed codes at each corner; the design notes hold its figures against the slowest
* decisions seen in the whole circuit (3.7 ns at ss_cold, 2.4 ns at tt, 1.6 ns at the ff
* corners).
* Its edges of about 2 ns keep ngspice's step short at the flip-flops. Fewer or slower
* stages, and one slow RC section, were mis-simulated with a 100 ns step cap, and a chain of
* twelve delay buffers made whole-circuit runs 2.4 times as costly (doc/notes/retimer.rst).
* Only the rising edge needs the slow chain. When CLKG falls, three reset transistors pull
* stages 2 to 4 back together, so the chain settles with the comparators' own reset instead
* of rippling for another 4 ns, which cut a tenth of the whole-circuit cost.

.subckt dac_retimer VDD VSS CLKG H L HR HRB LR LRB

* delay: four loaded inverters, even in number so that CLKD rises after CLKG rises
* 7.5 um by 7.5 um MIM on each, about 120 fF: about 1.9 ns a stage at ss_cold
xdelay1 CLKG VSS VSS VDD VDD clk_1 sky130_fd_sc_hd__inv_1
xcdelay1 clk_1 VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1 m=1
xdelay2 clk_1 VSS VSS VDD VDD clk_2 sky130_fd_sc_hd__inv_1
xcdelay2 clk_2 VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1 m=1
xdelay3 clk_2 VSS VSS VDD VDD clk_3 sky130_fd_sc_hd__inv_1
xcdelay3 clk_3 VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1 m=1
xdelay4 clk_3 VSS VSS VDD VDD clk_4 sky130_fd_sc_hd__inv_1
xcdelay4 clk_4 VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1 m=1
* buffer: a clock edge of a fraction of a nanosecond at both flip-flops
xsharpen clk_4 VSS VSS VDD VDD CLKD sky130_fd_sc_hd__buf_1

* reset at the falling edge
* unloaded, so that the reset transistors switch with CLKG
xclock_bar CLKG VSS VSS VDD VDD clock_bar sky130_fd_sc_hd__inv_1
* 2 um: outdrives the inv_1 pull-up of stage 2 until clk_1 has risen, and cost fewer
* time points than 0.84 or 1.3 um
xreset2 clk_2 clock_bar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* 2 um: recharges the 120 fF within about a nanosecond at ss_cold
xreset3 clk_3 CLKG VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* 2 um: clk_4 low within 0.6 ns at ss_cold, so CLKD falls with CLKG
xreset4 clk_4 clock_bar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* retiming flip-flops
xhigh CLKD H VSS VSS VDD VDD HR HRB sky130_fd_sc_hd__dfxbp_1
xlow CLKD L VSS VSS VDD VDD LR LRB sky130_fd_sc_hd__dfxbp_1

* estimated wire loads
cwire_clkd CLKD VSS 10f
.ends
