first OTA output swing in its integrator, closed at DC
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice

* The first integrator from the level's parts, with 16 MOhm in place of each capacitor, so
* the loop holds no slow pole. A ramp of the input over 320 us then stands in for a DC
* sweep, which signoff's HSPICE mode would restart from a full operating point at each
* step. The half-gain swing reads 0.3% below a 1 mV DC sweep's at this rate.
.param span=80m
.param ramp=320u

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100

* Controls
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* Bias from the reference, spare outputs loaded
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota2 vdd ib_ota2 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k

* Differential input ramp through 10 kOhm per side
vdiff diff 0 pwl(0 {-span} 2u {-span} {2u+ramp} {span})
einp inp_src 0 value={0.9+v(diff)/2}
einn inn_src 0 value={0.9-v(diff)/2}
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

* DAC at 0
vh h 0 0
vhb hb 0 {vdd}
vl l 0 {vdd}
vlb lb 0 0
xdac vdd 0 bias_en bias_enb ib_dacref vref h hb l lb sump sumn vgp vcp vcn refd ip in dac

* First OTA closed by R_in and 16 MOhm
xrinp inp sump 0 input_resistor
xrinn inn sumn 0 input_resistor
rdcp sump x1n 16meg
rdcn sumn x1p 16meg
xresetp vdd 0 hold holdb sump x1n reset_switch
xresetn vdd 0 hold holdb sumn x1p reset_switch
cwire_sump sump 0 100f
cwire_sumn sumn 0 100f
cwire_x1p x1p 0 150f
cwire_x1n x1n 0 150f
xcore vdd 0 bias_en bias_enb ib_ota1 vref sump sumn x1p x1n vgp vcp vcn refd ip in core

* Loads: R2 into the second integrator's virtual ground, and the adder
xr2p x1p vref 0 second_resistor
xr2n x1n vref 0 second_resistor
xadder 0 vref x1p x1n vref vref yp yn adder
cyp yp 0 50f
cyn yn 0 50f

.options reltol=1e-5
.csparam stop={2u+ramp}

.control
set num_threads=1
save x1p x1n sump sumn
tran 200n $&stop 0 800n
let x1 = v(x1p) - v(x1n)
let vgate = v(sump) - v(sumn)
wrdata int1_swing.txt x1 vgate
.endc
.end
