clock buffer delay, edges and current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/clock_buffer.spice
.param vdd=1.8

* supplies
vsupply 0 vdd {-vdd}
vground vss 0 0

* 512 kHz clock through the pin's source resistance, EN falls at 10 us
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 975.6n 1.953125u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
renable enable_source en 1k

* two comparator clock inputs and the sequencer
xdut vdd vss clk en clkg clock_buffer
cload clkg 0 30f

.control
set num_threads=1
save vdd clk clkg i(vsupply)
tran 0.1n 19.5u 0 5n

* thresholds from the supply
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = 9*v(vdd)[0]/10

* delay and edges on the second period
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(clkg) val=$&half rise=2
meas tran delay_fall trig v(clk) val=$&half fall=2 targ v(clkg) val=$&half fall=2
meas tran edge_rise trig v(clkg) val=$&low rise=2 targ v(clkg) val=$&high rise=2
meas tran edge_fall trig v(clkg) val=$&high fall=2 targ v(clkg) val=$&low fall=2

* current over four whole periods running, then with EN low and CLK toggling
meas tran idd_run avg i(vsupply) from=0.4u to=8.2125u
meas tran idd_static avg i(vsupply) from=11.5u to=19.3125u
meas tran clkg_max_off max v(clkg) from=10.1u to=19.5u
.endc
.end
