breve-loop DC conversion for the model agreement, 256 codes after VALID

* Models, cells and levels
* scripts/agreement_bench.py replaces the library, the kit cells and the leaf netlists with
* signoff's header and netlist, and sets input_fs for each of its three runs.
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
.param input_fs=0
.param vin_diff={0.5*input_fs}

* Supply and reference ramped from zero with EN low, as at power-up
vsupply vdd 0 pwl(0 0 2u {vdd})
vref_source vref_src 0 pwl(0 0 2u 0.9)
rref vref_src vref 100
cref vref 0 10p

* DC input through 10 kOhm per side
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

* Solver and step as in the wake bench
.options klu

.control
set num_threads=1
save v(valid) v(code0) v(code1)

* VALID rises 65.3 us after EN at every corner, and the last code is read 256 clocks
* later (575.3 us), so the run stops 3.4 clocks after it.
tran 100n 582u

* The codes are read from this table by scripts/agreement_bench.py
wrdata agreement_codes.txt v(valid) v(code0) v(code1)
.endc
.end
