DAC retimer delay from the rising clock edge to the delayed clock and to the retimed code

* Models and cells
* signoff drops the library and the kit cells and supplies its own.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/retimer.spice
.param vdd=1.8

* supplies
vsupply 0 vdd {-vdd}

* 512 kHz clock with the clock buffer's 0.3 ns edges; H rises and L falls between the
* first two rising edges, so the second edge retimes them
vclock clkg 0 pulse(0 {vdd} 100n 0.3n 0.3n 976n 1953.125n)
vhigh h 0 pwl(0 0 1.2u 0 1.21u {vdd})
vlow l 0 pwl(0 {vdd} 1.2u {vdd} 1.21u 0)

* retimer with the DAC switch's gate load on each output
xdut vdd 0 clkg h l hr hrb lr lrb dac_retimer
chr hr 0 5f
chrb hrb 0 5f
clr lr 0 5f
clrb lrb 0 5f

.control
set num_threads=1
save vdd clkg xdut.clkd hr lr i(vsupply)
tran 50p 2.2u
let half = v(vdd)[0]/2
meas tran delayed_clock trig v(clkg) val=$&half rise=2 targ v(xdut.clkd) val=$&half rise=2
meas tran high_edge trig v(clkg) val=$&half rise=2 targ v(hr) val=$&half td=2u rise=1
meas tran low_edge trig v(clkg) val=$&half rise=2 targ v(lr) val=$&half td=2u fall=1
meas tran supply_mean avg i(vsupply) from=0.1u to=2.053u
let clock_ns = delayed_clock*1e9
let high_ns = high_edge*1e9
let low_ns = low_edge*1e9
let current_ua = supply_mean*1e6
print clock_ns high_ns low_ns current_ua
.endc
.end
