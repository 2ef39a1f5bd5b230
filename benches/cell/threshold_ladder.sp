threshold ladder taps, current and settling at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/threshold_ladder.spice
.include $ROOT/build/netlist/comparator.spice
.param vdd=1.8

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vref ref_source 0 0.9
rref ref_source vref 1k

* enable rises at 1 us, clock runs throughout
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_source bias_en 1k
venableb enableb_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
renableb enableb_source bias_enb 1k
vclock clock_source 0 pulse(0 {vdd} 0.5u 300p 300p 976.26n 1.953125u)
rclock clock_source clk 200

xdut vdd vss bias_en bias_enb vref th tl threshold_ladder

* comparators H and L as the load, input near the common mode
vy y_source 0 0.9
ryp y_source yp 490k
ryn y_source yn 490k
isink_h ibias_h 0 1u
isink_l ibias_l 0 1u
xh vdd vss bias_en bias_enb ibias_h clk yp yn th tl qh qbh comparator
xl vdd vss bias_en bias_enb ibias_l clk yp yn tl th ql qbl comparator

.control
set num_threads=1
save th tl i(vref)
tran 1n 12u

* taps and current after settling, current before enable
meas tran th_v avg v(th) from=8u to=12u
meas tran tl_v avg v(tl) from=8u to=12u
let difference = v(th) - v(tl)
meas tran vth_mv_raw avg difference from=8u to=12u
meas tran iref_on avg i(vref) from=8u to=12u
meas tran iref_off avg i(vref) from=0.2u to=0.9u
let vth_mv = 1e3 * vth_mv_raw
let iref_ua = -1e6 * iref_on
let iref_off_na = -1e9 * iref_off

* settling of TH - TL to 1% after BIAS_EN rises
let target = 0.99 * vth_mv_raw
meas tran settle_raw when difference=$&target rise=1 td=1u
let settle_ns = 1e9 * (settle_raw - 1.0005u)
print vth_mv iref_ua iref_off_na settle_ns
.endc
.end
