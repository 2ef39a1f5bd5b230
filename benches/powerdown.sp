breve-loop supply current with EN low and the clock running

* Models, cells and levels
* signoff drops the library, the kit cells and the leaf netlists, and supplies its own.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/clock_buffer.spice
.include ../build/netlist/core.spice
.include ../build/netlist/ota2.spice
.include ../build/netlist/reset_switch.spice
.include ../build/netlist/adder.spice
.include ../build/netlist/threshold_ladder.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/dac_ref.spice
.include ../build/netlist/dac_switch.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/quantizer.spice
.include ../spice/retimer.spice
.include ../spice/dac.spice
.include ../spice/breve_loop.spice
.param vdd=1.8

.param fclk=512k

* Supply and reference ramped from zero with EN low, as at power-up
vsupply vdd 0 pwl(0 0 2u {vdd})
vref_source vref_src 0 pwl(0 0 2u 0.9)
rref vref_src vref 100
cref vref 0 10p

* Input at +0.25 FS through 10 kOhm per side
vinp inp_src 0 0.93125
vinn inn_src 0 0.86875
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

* Clock running, enable held low
vclock clk_src 0 pulse(0 {vdd} 3u 2n 2n {0.5/fclk-2n} {1/fclk})
rclock clk_src clk_in 1k
cclock clk_in 0 20f
venable en_src 0 0
renable en_src en_in 1k
cenable en_in 0 20f

* Modulator and sequencer
xdut vdd 0 inp inn vref clk_in en_in bias_en int_hold clkg high low breve_loop
.include sequencer.inc

.control
set num_threads=1
save i(vsupply) v(clk_in) v(clkg) v(valid)

* Take the current from a transient, because a failed operating point leaves latches
* undecided. Average over ten clock periods after the first 20 us.
tran 10n 40u
meas tran supply_mean avg i(vsupply) from=20.47u to=39.99u
meas tran clkg_high max v(clkg) from=20u to=40u
meas tran valid_high max v(valid) from=20u to=40u
let idd_ua = -supply_mean*1e6
print idd_ua clkg_high valid_high
.endc
.end
