breve-loop out-of-band tone at the STF peak: +5.5 dBFS at 141.5 kHz, 512 codes after VALID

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
* The model's STF peaks at 10.0 dB near 141.5 kHz at ss_hot, the corner of the fastest RC, and
* there the model keeps both integrators inside their swing limits up to +5.5 dBFS. Full
* scale is 1.0 Vpp differential, so +5.5 dBFS is 0.941 V peak differential.
.param level_dbfs=5.5
.param amplitude={0.5*pow(10, level_dbfs/20)}
.param fin=141.5k
.param codes=512
* VALID rises 65.3 us after EN; 80 us leaves room before the first code is read
.param tstop={enable_at + 80u + (codes+2)/fclk}
.tran 100n {tstop}

* Supply and reference ramped from zero with EN low, as at power-up
vsupply vdd 0 pwl(0 0 2u {vdd})
vref_source vref_src 0 pwl(0 0 2u 0.9)
rref vref_src vref 100
cref vref 0 10p

* The tone from a 10 kOhm source on each side, as at the pins
vinp inp_src 0 sin(0.9 {amplitude/2} {fin} 0)
vinn inn_src 0 sin(0.9 {-amplitude/2} {fin} 0)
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

* Solver and step as in the wake deck
.options klu

.control
set num_threads=1
save v(vdd) v(valid) v(code0) v(code1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run

* Integrator peaks after VALID, to be read against the swing limits that the model bench
* measures at the same corner (x1_limit_v, x2_limit_v)
meas tran vdd_value find v(vdd) at=5u
let half = vdd_value/2
meas tran valid_time when v(valid)=$&half rise=1
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let x2_diff = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_high max x1_diff from=$&valid_time
meas tran x1_low min x1_diff from=$&valid_time
meas tran x2_high max x2_diff from=$&valid_time
meas tran x2_low min x2_diff from=$&valid_time
let x1_peak_v = (x1_high - x1_low + abs(x1_high + x1_low))/2
let x2_peak_v = (x2_high - x2_low + abs(x2_high + x2_low))/2

* Mean code after VALID, which stays near zero while the loop converts the tone
let period = 1/512e3
let start = valid_time + 1.5*period
meas tran code0_mean avg v(code0) from=$&start
meas tran code1_mean avg v(code1) from=$&start
let mean_fs = (code0_mean - 2*code1_mean)/vdd_value
let valid_at_us = valid_time*1e6
print valid_at_us x1_peak_v x2_peak_v mean_fs
.endc
.end
