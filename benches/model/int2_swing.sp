second OTA output swing in its integrator, closed at DC
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice

* The second integrator from the level's parts, with 100 MOhm in place of each capacitor,
* swept by a slow ramp of x1 as in the first integrator's swing deck.
.param span=60m
.param ramp=320u

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100

* Controls, clock held low
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
vclock clkg 0 0

* Bias from the reference, spare outputs loaded
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota1 vdd ib_ota1 900k
rspare_dacref vdd ib_dacref 900k

* First integrator outputs from one differential source
vdiff diff 0 pwl(0 {-span} 2u {-span} {2u+ramp} {span})
ex1p x1p 0 value={0.9+v(diff)/2}
ex1n x1n 0 value={0.9-v(diff)/2}

* Second OTA closed by R2 and 100 MOhm
xr2p x1p sump 0 second_resistor
xr2n x1n sumn 0 second_resistor
rdcp sump x2n 100meg
rdcn sumn x2p 100meg
xresetp vdd 0 hold holdb sump x2n reset_switch
xresetn vdd 0 hold holdb sumn x2p reset_switch
cwire_sump sump 0 20f
cwire_sumn sumn 0 20f
cwire_x2p x2p 0 50f
cwire_x2n x2n 0 50f
xota vdd 0 bias_en bias_enb ib_ota2 vref sump sumn x2p x2n ota2

* Adder and comparators
xquant vdd 0 bias_en bias_enb ib_cmph ib_cmpl vref clkg x1p x1n x2p x2n h hb l lb quantizer

.options reltol=1e-5
.csparam stop={2u+ramp}

.control
set num_threads=1
save x2p x2n sump sumn
tran 200n $&stop 0 800n
let x2 = v(x2p) - v(x2n)
let vgate = v(sump) - v(sumn)
wrdata int2_swing.txt x2 vgate
.endc
.end
