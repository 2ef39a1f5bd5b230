reset_switch leakage when open, for the ff_hot corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/reset_switch.spice
.param vdd=1.8

* Drive supplies and an open switch
vsupply vdd 0 {vdd}
vground vss 0 0
vhold hold_src 0 0
rhold hold_src hold 1k
vholdb holdb_src 0 {vdd}
rholdb holdb_src holdb 1k

* Hold the ends 0.4 V apart about 0.9 V, both ways
vsidea a 0 1.1
vsideb b 0 0.7
xdut vdd vss hold holdb a b reset_switch
vsidec c 0 0.7
vsided d 0 1.1
xreverse vdd vss hold holdb c d reset_switch

* Take the worst end of either switch
.control
set num_threads=1
op
let ends = vector(4)
let ends[0] = abs(i(vsidea))
let ends[1] = abs(i(vsideb))
let ends[2] = abs(i(vsidec))
let ends[3] = abs(i(vsided))
let leak_pa = 1e12*vecmax(ends)
print leak_pa
.endc
.end
