breve-loop whole circuit with OTA1's bias raised, inner nodes saved: -3 dBFS sine at 562.5 Hz, 4,096 codes after VALID

* Models, cells and levels
* signoff drops the library, the kit cells and the leaf netlists, and supplies its own.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/netlist/bias_gen.spice
.include ../../build/netlist/clock_buffer.spice
.include ../../build/netlist/core.spice
.include ../../build/netlist/ota2.spice
.include ../../build/netlist/reset_switch.spice
.include ../../build/netlist/adder.spice
.include ../../build/netlist/threshold_ladder.spice
.include ../../build/netlist/comparator.spice
.include ../../build/netlist/dac_ref.spice
.include ../../build/netlist/dac_switch.spice
.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include ../../spice/quantizer.spice
.include ../../spice/retimer.spice
.include ../../spice/dac.spice
.include ../../spice/breve_loop.spice
.include ideal_blocks.spice
.param vdd=1.8

.param fclk=512k
.param enable_at=10u
* Full scale is 1.0 Vpp differential, so -3 dBFS is 0.354 V peak differential
.param amplitude={0.5*pow(10, -3/20)}
* The tone's second and third harmonics are in band. The record is read by least squares,
* so it need not be coherent.
.param codes=4096
.param fin=562.5
* VALID rises 65.3 us after EN; 80 us leaves room before the first code is read
.param tstop={enable_at + 80u + (codes+2)/fclk}
.tran 100n {tstop}

* Supply, reference, sine, clock and enable
.include whole_circuit_sources.inc

* Modulator and sequencer
xdut vdd 0 inp inn vref clk_in en_in bias_en int_hold clkg high low breve_loop_ota1_bias
.include ../sequencer.inc

* Solver and step as in the wake bench
.options klu

.control
set num_threads=1
save v(valid) v(code0) v(code1) v(clkg) v(high) v(low) v(xdut.hb) v(xdut.lb) v(xdut.x1p) v(xdut.x1n) v(xdut.xquant.yp) v(xdut.xquant.yn) v(xdut.x2p) v(xdut.x2n)
run
rusage cputime
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let y = v(xdut.xquant.yp) - v(xdut.xquant.yn)
wrdata spectrum_codes.txt v(valid) v(code0) v(code1)
wrdata diag.txt v(clkg) v(high) v(xdut.hb) v(low) v(xdut.lb) x1 x2 y
.endc
.end
