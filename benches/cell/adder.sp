adder weights and output pole at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/adder.spice
.include $ROOT/build/netlist/comparator.spice
.param vdd=1.8

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vref ref_source 0 0.9
rref ref_source vref 1k

* integrator outputs, low impedance, at the common mode
vx1p x1p_source 0 dc 0.9 ac 0.5
vx1n x1n_source 0 dc 0.9 ac 0.5 180
vx2p x2p_source 0 dc 0.9 ac 0
vx2n x2n_source 0 dc 0.9 ac 0
rx1p x1p_source x1p 100
rx1n x1n_source x1n 100
rx2p x2p_source x2p 100
rx2n x2n_source x2n 100

xdut vss vref x1p x1n x2p x2n yp yn adder

* comparators H and L as the load, biased, clock held low
venable bias_en 0 {vdd}
venableb bias_enb 0 0
vclock clk 0 0
vth th 0 0.8625
vtl tl 0 0.8375
isink_h ibias_h 0 1u
isink_l ibias_l 0 1u
xh vdd vss bias_en bias_enb ibias_h clk yp yn th tl qh qbh comparator
xl vdd vss bias_en bias_enb ibias_l clk yp yn tl th ql qbl comparator

.control
set num_threads=1

* w1 and the pole from the x1 path
ac dec 40 1k 100meg
let gain = real(v(yp) - v(yn))
meas ac w1 find gain at=1k
let magnitude = mag(v(yp) - v(yn))
let corner = magnitude[0] / sqrt(2)
meas ac f3db_x1 when magnitude=$&corner fall=1
let tau_x1_ns = 1e9 / (2 * pi * f3db_x1)
set tau_x1 = $&tau_x1_ns
let input_x1 = mag(0.5 / i(vx1p))
meas ac rin_x1 find input_x1 at=1k

* w2 and the pole from the x2 path
alter vx1p acmag=0
alter vx1n acmag=0
alter vx2p acmag=0.5
alter vx2n acmag=0.5
alter vx2n acphase=180
ac dec 40 1k 100meg
let gain = real(v(yp) - v(yn))
meas ac w2 find gain at=1k
let magnitude = mag(v(yp) - v(yn))
let corner = magnitude[0] / sqrt(2)
meas ac f3db_x2 when magnitude=$&corner fall=1
let tau_x2_ns = 1e9 / (2 * pi * f3db_x2)
let input_x2 = mag(0.5 / i(vx2p))
meas ac rin_x2 find input_x2 at=1k
echo tau_x1_ns = $tau_x1
print tau_x2_ns

* output common mode
op
let y_cm = 0.5 * (v(yp) + v(yn))
print y_cm
.endc
.end
