comparator power-down current, for the ff_hot corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/comparator.spice
.param vdd=1.8

* supplies
vsupply 0 vdd {-vdd}
vground vss 0 0

* bias off, clock held low, inputs at their common modes
renable vss bias_en 1k
renableb vdd bias_enb 1k
rclock vss clk 200
vinp inp_source 0 0.9
rinp inp_source inp 490k
rinn inp_source inn 490k
vth th_source 0 0.9
rth th_source th 10k
rtl th_source tl 10k

* bias_gen's sink is off in power-down, so IBIAS sees only the pin
xh vdd vss bias_en bias_enb ibias clk inp inn th tl q qb comparator
cq q 0 10f
cqb qb 0 10f

.tran 10n 20u
.meas tran idd_off avg i(vsupply) from=10u to=20u
.meas tran ibias_pin find v(ibias) at=20u

.control
set num_threads=1
.endc
.end
