breve-loop wake-up and conversion at +0.25 FS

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
.param enable_at=10u
.param input_fs=0.25
.param vin_diff={0.5*input_fs}

* Supply and reference ramped from zero with EN low, as at power-up
vsupply vdd 0 pwl(0 0 2u {vdd})
vref_source vref_src 0 pwl(0 0 2u 0.9)
rref vref_src vref 100
cref vref 0 10p

* Input through 10 kOhm per side
vinp inp_src 0 {0.9+vin_diff/2}
vinn inn_src 0 {0.9-vin_diff/2}
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

* Clock and enable with real edges
vclock clk_src 0 pulse(0 {vdd} 3u 2n 2n {0.5/fclk-2n} {1/fclk})
rclock clk_src clk_in 1k
cclock clk_in 0 20f
venable en_src 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vdd})
renable en_src en_in 1k
cenable en_in 0 20f

* Modulator and sequencer
xdut vdd 0 inp inn vref clk_in en_in bias_en int_hold clkg high low breve_loop
.include sequencer.inc

* Solver and step
* KLU with the step capped at 100 ns takes 40% off the run, with VALID time, mean code and
* power unchanged to five digits at tt, ss_hot and ff_cold. KLU suits transients only,
* because it breaks .noise.
.options klu

.control
set num_threads=1
save v(vdd) v(en_in) v(bias_en) v(valid) v(code0) v(code1) v(int_hold) i(vsupply)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 100n 340u

* Wake-up time
let period = 1/512e3
meas tran vdd_value find v(vdd) at=5u
let half = vdd_value/2
meas tran enable_time when v(en_in)=$&half rise=1
meas tran valid_time when v(valid)=$&half rise=1
let valid_us = (valid_time - enable_time)*1e6

* Mean of 128 codes from the first falling edge after VALID
let start = valid_time + period/2
let stop = start + 128*period
meas tran code0_mean avg v(code0) from=$&start to=$&stop
meas tran code1_mean avg v(code1) from=$&start to=$&stop
let mean_fs = (code0_mean - 2*code1_mean)/vdd_value

* Power over the same codes
meas tran supply_mean avg i(vsupply) from=$&start to=$&stop
let power_uw = -supply_mean*vdd_value*1e6

* Integrator swing
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let x2_diff = v(xdut.x2p) - v(xdut.x2n)
wrdata wake_waveform.txt v(en_in) v(bias_en) v(int_hold) v(valid) x1_diff x2_diff
meas tran x1_high max x1_diff from=$&start to=$&stop
meas tran x1_low min x1_diff from=$&start to=$&stop
meas tran x2_high max x2_diff from=$&start to=$&stop
meas tran x2_low min x2_diff from=$&start to=$&stop
let x1_peak_v = (x1_high - x1_low + abs(x1_high + x1_low))/2
let x2_peak_v = (x2_high - x2_low + abs(x2_high + x2_low))/2

print valid_us mean_fs power_uw x1_peak_v x2_peak_v
.endc
.end
