reset_switch on-resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/reset_switch.spice
.param vdd=1.8

* Drive supplies and a closed switch
vsupply vdd 0 {vdd}
vground vss 0 0
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
vholdb holdb_src 0 0
rholdb holdb_src holdb 1k

* Hold both ends near 0.9 V, 10 mV apart
vsidea a 0 0.9
vsideb b 0 0.91
xdut vdd vss hold holdb a b reset_switch

* Discharge 20 pF from 0.4 V through a second switch
xdischarge vdd vss hold holdb top mid reset_switch
vmid mid 0 0.9
ccap top mid 20p
.ic v(top)=1.3

.tran 10n 5u uic
.meas tran discharge_s when v(top)=0.9004 fall=1
.control
set num_threads=1
op
let ron_kohm = abs(0.01/i(vsideb))/1000
print ron_kohm
.endc
.end
