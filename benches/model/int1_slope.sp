first integrator slopes for g1 and the DAC levels
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice

* Phases after the capacitors are released at 2 us: input +va, DAC +1, input -va, DAC -1.
* Each DAC level starts as its input phase ends, so both levels follow the same step and are
* read from 350 ns after it, because windows starting 100 ns after their steps read the
* levels up to 7e-4 apart and windows starting 200 ns after them still 4e-4 apart at
* ss_cold. The order keeps x1 near zero, so a capacitor ten times too small still stays
* linear.
.param va=0.1
.param edge=5n

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100
cref vref 0 10p

* Controls
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0)
vholdb holdb 0 pwl(0 0 2u 0 {2u+edge} {vdd})

* Bias from the reference, spare outputs loaded
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota2 vdd ib_ota2 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k

* Differential input through 10 kOhm per side, current measured into each side
vdiff diff 0 pwl(0 0 2.5u 0 {2.5u+edge} {va} 4.5u {va} {4.5u+edge} 0 5.3u 0 {5.3u+edge} {-va} 7.3u {-va} {7.3u+edge} 0 8.1u 0)
einp inp_src 0 value={0.9+v(diff)/2}
einn inn_src 0 value={0.9-v(diff)/2}
rsrcp inp_src inp_meter 10k
rsrcn inn_src inn_meter 10k
vmeterp inp_meter inp 0
vmetern inn_meter inn 0

* DAC at 0, then +1 from 4.5 us to 5.3 us and -1 from 7.3 us to 8.1 us
vh h 0 pwl(0 0 4.5u 0 {4.5u+edge} {vdd} 5.3u {vdd} {5.3u+edge} 0)
vhb hb 0 pwl(0 {vdd} 4.5u {vdd} {4.5u+edge} 0 5.3u 0 {5.3u+edge} {vdd})
vl l 0 pwl(0 {vdd} 7.3u {vdd} {7.3u+edge} 0 8.1u 0)
vlb lb 0 pwl(0 0 7.3u 0 {7.3u+edge} {vdd} 8.1u {vdd})

* First integrator and DAC
xint1 vdd 0 bias_en bias_enb hold holdb ib_ota1 vref inp inn sump sumn x1p x1n
+ vgp vcp vcn refd ip in integrator1
xdac vdd 0 bias_en bias_enb ib_dacref vref h hb l lb sump sumn vgp vcp vcn refd ip in dac

* Loads: R2 into the second integrator's virtual ground, and the adder
xr2p x1p vref 0 second_resistor
xr2n x1n vref 0 second_resistor
xadder 0 vref x1p x1n vref vref yp yn adder
cyp yp 0 50f
cyn yn 0 50f

.options reltol=1e-4

.control
set num_threads=1
save x1p x1n sump sumn i(vmeterp) i(vmetern)
tran 2n 8.1u 0 5n
linearize x1p x1n sump sumn i(vmeterp) i(vmetern)
let x1 = v(x1p) - v(x1n)
let vsum = v(sump) - v(sumn)
let iin = i(vmeterp) - i(vmetern)
wrdata int1_slope.txt x1 vsum iin
.endc
.end
