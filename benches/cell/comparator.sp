comparator decision, delay and current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/comparator.spice
.param vdd=1.8

* supplies, one per comparator
vsupply_h 0 vdd_h {-vdd}
vsupply_l 0 vdd_l {-vdd}
vground vss 0 0

* enable, clock and bias sinks
venable enable_source 0 pwl(0 0 100n 0 101n {vdd})
renable enable_source bias_en 1k
venableb enableb_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
renableb enableb_source bias_enb 1k
vclock clock_source 0 pulse(0 {vdd} 1e-06 300p 300p 9.76262e-07 1.95313e-06)
rclock clock_source clk 200
isink_h ibias_h 0 1u
isink_l ibias_l 0 1u

* differential input staircase about each threshold, through the adder's output resistance
vstep_h step_h 0 pwl(0 0.021 1.97656e-06 0.021 1.98156e-06 0.0215 3.92969e-06 0.0215 3.93469e-06 0.022 5.88281e-06 0.022 5.88781e-06 0.0225 7.83594e-06 0.0225 7.84094e-06 0.023 9.78906e-06 0.023 9.79406e-06 0.0235 1.17422e-05 0.0235 1.17472e-05 0.024 1.36953e-05 0.024 1.37003e-05 0.0245 1.56484e-05 0.0245 1.56534e-05 0.025 1.76016e-05 0.025 1.76066e-05 0.0255 1.95547e-05 0.0255 1.95597e-05 0.026 2.15078e-05 0.026 2.15128e-05 0.0265 2.34609e-05 0.0265 2.34659e-05 0.027 2.54141e-05 0.027 2.54191e-05 0.0275 2.73672e-05 0.0275 2.73722e-05 0.028 2.93203e-05 0.028 2.93253e-05 0.0285 3.12734e-05 0.0285 3.12784e-05 0.029 3.32266e-05 0.029 3.32316e-05 0.005 3.51797e-05 0.005 3.51847e-05 0.045)
vstep_l step_l 0 pwl(0 -0.029 1.97656e-06 -0.029 1.98156e-06 -0.0285 3.92969e-06 -0.0285 3.93469e-06 -0.028 5.88281e-06 -0.028 5.88781e-06 -0.0275 7.83594e-06 -0.0275 7.84094e-06 -0.027 9.78906e-06 -0.027 9.79406e-06 -0.0265 1.17422e-05 -0.0265 1.17472e-05 -0.026 1.36953e-05 -0.026 1.37003e-05 -0.0255 1.56484e-05 -0.0255 1.56534e-05 -0.025 1.76016e-05 -0.025 1.76066e-05 -0.0245 1.95547e-05 -0.0245 1.95597e-05 -0.024 2.15078e-05 -0.024 2.15128e-05 -0.0235 2.34609e-05 -0.0235 2.34659e-05 -0.023 2.54141e-05 -0.023 2.54191e-05 -0.0225 2.73672e-05 -0.0225 2.73722e-05 -0.022 2.93203e-05 -0.022 2.93253e-05 -0.0215 3.12734e-05 -0.0215 3.12784e-05 -0.021 3.32266e-05 -0.021 3.32316e-05 -0.045 3.51797e-05 -0.045 3.51847e-05 -0.005)
binp_h inp_h_source 0 v=0.9+0.5*v(step_h)
binn_h inn_h_source 0 v=0.9-0.5*v(step_h)
binp_l inp_l_source 0 v=0.9+0.5*v(step_l)
binn_l inn_l_source 0 v=0.9-0.5*v(step_l)
rinp_h inp_h_source inp_h 490k
rinn_h inn_h_source inn_h 490k
rinp_l inp_l_source inp_l 490k
rinn_l inn_l_source inn_l 490k

* thresholds through the ladder's tap resistance
vth th_source 0 0.8625
vtl tl_source 0 0.8375
rth th_source th 10k
rtl tl_source tl 10k

* comparators H and L with their driver loads
xh vdd_h vss bias_en bias_enb ibias_h clk inp_h inn_h th tl qh qbh comparator
xl vdd_l vss bias_en bias_enb ibias_l clk inp_l inn_l tl th ql qbl comparator
cqh qh 0 10f
cqbh qbh 0 10f
cql ql 0 10f
cqbl qbl 0 10f

.control
set num_threads=1
save vdd_h clk qh qbh ql qbl i(vsupply_h) i(vsupply_l)
tran 0.2n 3.63562e-05 0 2n
let half = v(vdd_h)[0]/2
set half_value = $&half

* supply current per comparator over whole periods
let from = 1e-06 + 2 * 1.953125e-06
let to = 1e-06 + 16 * 1.953125e-06
meas tran idd_h avg i(vsupply_h) from=$&from to=$&to
meas tran idd_l avg i(vsupply_l) from=$&from to=$&to

* delay with 20 mV overdrive both ways
let edge = 1e-06 + 17 * 1.953125e-06 - 20n
meas tran delay_q_fall trig v(clk) val=$&half rise=1 td=$&edge targ v(qh) val=$&half fall=1 td=$&edge
meas tran delay_qb_rise trig v(clk) val=$&half rise=1 td=$&edge targ v(qbh) val=$&half rise=1 td=$&edge
let edge = 1e-06 + 18 * 1.953125e-06 - 20n
meas tran delay_q_rise trig v(clk) val=$&half rise=1 td=$&edge targ v(qh) val=$&half rise=1 td=$&edge
meas tran delay_qb_fall trig v(clk) val=$&half rise=1 td=$&edge targ v(qbh) val=$&half fall=1 td=$&edge

* read each decision 100 ns after its clock edge on a uniform grid
linearize v(qh) v(ql)
let step = time[1] - time[0]
let first_h = -1
let first_l = -1
let errors_h = 0
let errors_l = 0
let k = 0
while k < 17
  let index = floor((1e-06 + k * 1.953125e-06 + 100n - time[0]) / step + 0.5)
  let overdrive = -4e-3 + 0.5e-3 * k
  if v(qh)[index] > $half_value
    if first_h < 0
      let first_h = k
    end
    if overdrive < -1.9e-3
      let errors_h = errors_h + 1
    end
  else
    if overdrive > 1.9e-3
      let errors_h = errors_h + 1
    end
  end
  if v(ql)[index] > $half_value
    if first_l < 0
      let first_l = k
    end
    if overdrive < -1.9e-3
      let errors_l = errors_l + 1
    end
  else
    if overdrive > 1.9e-3
      let errors_l = errors_l + 1
    end
  end
  let k = k + 1
end

* offset from the first step that decides high, with 0.5 mV steps
let offset_h_mv = 1e3 * (-4e-3 + 0.5e-3 * (first_h - 0.5))
let offset_l_mv = 1e3 * (-4e-3 + 0.5e-3 * (first_l - 0.5))
print errors_h errors_l offset_h_mv offset_l_mv

* delay at the smallest overdrive that decides high
let edge = 1e-06 + first_h * 1.953125e-06 - 20n
set edge_small = $&edge
setplot tran1
meas tran delay_q_small trig v(clk) val=$half_value rise=1 td=$edge_small targ v(qh) val=$half_value rise=1 td=$edge_small
meas tran delay_qb_small trig v(clk) val=$half_value rise=1 td=$edge_small targ v(qbh) val=$half_value fall=1 td=$edge_small
.endc
.end
