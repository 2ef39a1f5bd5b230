bias_gen start-up from zero
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/bias_gen.spice
.param vdd=1.8

* user loads: one pfet_01v8 diode per output
.subckt userdiode vdd pin
xdiode pin pin vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt loaded vdd vss en enb
xbias vdd vss en enb o1 o2 o3 o4 o5 bias_gen
xl1 vdd o1 userdiode
xl2 vdd o2 userdiode
xl3 vdd o3 userdiode
xl4 vdd o4 userdiode
xl5 vdd o5 userdiode
.ends

* case a: supply up, enable steps at 2 us
vsupa vdda 0 {vdd}
vena enadrv 0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
venba enbadrv 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rena enadrv ena 1k
renba enbadrv enba 1k
xa vdda 0 ena enba loaded

* case b: enable high, supply ramps from 2 us to 7 us
vsupb vddb 0 dc {vdd} pwl(0 0 2u 0 7u {vdd})
venb enbdrv 0 dc {vdd} pwl(0 0 2u 0 7u {vdd})
renb enbdrv enb 1k
renbb enbb 0 1k
xb vddb 0 enb enbb loaded

* healthy state for the operating point
.nodeset v(xa.xbias.vn)=0.5 v(xb.xbias.vn)=0.5 v(xa.xbias.tail)=0.08 v(xb.xbias.tail)=0.08

.control
set num_threads=1

* find the healthy core current from the running operating point
op
let tail_a = v(xa.xbias.tail)
let tail_b = v(xb.xbias.tail)
let healthy_tail_mv = 1000*tail_a
print healthy_tail_mv
setplot const
let healthy_a = op1.tail_a
let healthy_b = op1.tail_b

* start every internal node from zero
tran 10n 42u uic
let ratio_a = v(xa.xbias.tail)/const.healthy_a
let ratio_b = v(xb.xbias.tail)/const.healthy_b
let error_a = abs(ratio_a - 1)
let error_b = abs(ratio_b - 1)
let final_a = ratio_a[length(ratio_a)-1]
let final_b = ratio_b[length(ratio_b)-1]
print final_a final_b

* settled means within 5% from the last crossing to the end of the run
let enable_settle_us = 1000
let supply_settle_us = 1000
if const.healthy_a > 0.02
  if abs(final_a - 1) < 0.05
    meas tran last_a when error_a=0.05 cross=last
    let enable_settle_us = 1e6*(last_a - 2e-6)
  end
end
if const.healthy_b > 0.02
  if abs(final_b - 1) < 0.05
    meas tran last_b when error_b=0.05 cross=last
    let supply_settle_us = 1e6*(last_b - 2e-6)
  end
end
print enable_settle_us supply_settle_us
.endc
.end
