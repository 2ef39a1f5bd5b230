second integrator slopes for g2
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice

* The capacitors are released at 2 us, then x1 steps to +va and to -va.
.param va=0.05
.param edge=5n

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100
cref vref 0 10p

* Controls, clock held low
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0)
vholdb holdb 0 pwl(0 0 2u 0 {2u+edge} {vdd})
vclock clkg 0 0

* Bias from the reference, spare outputs loaded
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota1 vdd ib_ota1 900k
rspare_dacref vdd ib_dacref 900k

* First integrator outputs from one differential source
vdiff diff 0 pwl(0 0 2.5u 0 {2.5u+edge} {va} 4.5u {va} {4.5u+edge} {-va} 6.5u {-va})
ex1p x1p 0 value={0.9+v(diff)/2}
ex1n x1n 0 value={0.9-v(diff)/2}

* Second integrator, adder and comparators
xint2 vdd 0 bias_en bias_enb hold holdb ib_ota2 vref x1p x1n x2p x2n integrator2
xquant vdd 0 bias_en bias_enb ib_cmph ib_cmpl vref clkg x1p x1n x2p x2n h hb l lb quantizer

.options reltol=1e-4

.control
set num_threads=1
save x2p x2n
tran 2n 6.5u 0 5n
linearize x2p x2n
let x2 = v(x2p) - v(x2n)
wrdata int2_slope.txt x2
.endc
.end
