adder weights and output pole inside the quantizer
.include $ROOT/spice/quantizer.spice

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100
cref vref 0 10p

* Bias from the reference, clock held low
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vclock clkg 0 0
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota1 vdd ib_ota1 900k
rspare_ota2 vdd ib_ota2 900k
rspare_dacref vdd ib_dacref 900k

* Integrator outputs from two differential sources through 100 Ohm
vx1 x1d 0 dc 0 ac 0
vx2 x2d 0 dc 0 ac 0
ex1p x1p_src 0 value={0.9+v(x1d)/2}
ex1n x1n_src 0 value={0.9-v(x1d)/2}
ex2p x2p_src 0 value={0.9+v(x2d)/2}
ex2n x2n_src 0 value={0.9-v(x2d)/2}
rx1p x1p_src x1p 100
rx1n x1n_src x1n 100
rx2p x2p_src x2p 100
rx2n x2n_src x2n 100

xquant vdd 0 bias_en bias_enb ib_cmph ib_cmpl vref clkg x1p x1n x2p x2n h hb l lb quantizer

.control
set num_threads=1

* Weights at DC from +-20 mV on each input
dc vx1 -20m 20m 40m
let y = v(xquant.yp) - v(xquant.yn)
let w1 = (y[1] - y[0])/40m
print w1
dc vx2 -20m 20m 40m
let y = v(xquant.yp) - v(xquant.yn)
let w2 = (y[1] - y[0])/40m
print w2

* Pole at y from each path
alter vx1 acmag=1
ac dec 40 1k 100meg
let magnitude = mag(v(xquant.yp) - v(xquant.yn))
let corner = magnitude[0]/sqrt(2)
meas ac f3db_x1 when magnitude=$&corner fall=1
let tau_x1_ns = 1e9/(2*pi*f3db_x1)
print tau_x1_ns
alter vx1 acmag=0
alter vx2 acmag=1
ac dec 40 1k 100meg
let magnitude = mag(v(xquant.yp) - v(xquant.yn))
let corner = magnitude[0]/sqrt(2)
meas ac f3db_x2 when magnitude=$&corner fall=1
let tau_x2_ns = 1e9/(2*pi*f3db_x2)
print tau_x2_ns
.endc
.end
