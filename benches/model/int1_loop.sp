first integrator loop gain, loaded by the second integrator and adder
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/dac.spice

* Supplies, reference and controls
vsupply vdd 0 {vdd}
vreference vref_src 0 0.9 ac 0
rreference vref_src vref 100
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* Bias from the reference, spare outputs loaded
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota2 vdd ib_ota2 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k

* Differential input from one source, through 10 kOhm per side
vdiff diff 0 dc 0
einp inp_src 0 value={0.9+v(diff)/2}
einn inn_src 0 value={0.9-v(diff)/2}
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

* DAC at zero, both units into the dump node
vh h 0 0
vhb hb 0 {vdd}
vl l 0 {vdd}
vlb lb 0 0
xdac vdd 0 bias_en bias_enb ib_dacref vref h hb l lb sump sumn vgp vcp vcn refd ip in dac

* First integrator from the level's parts, so that the loop can be broken at the OTA
* inputs. 16 MOhm across each capacitor sets the operating point.
xrinp inp sump 0 input_resistor
xrinn inn sumn 0 input_resistor
xc1p sump outn integrating_capacitor
xc1n sumn outp integrating_capacitor
xresetp vdd 0 hold holdb sump outn reset_switch
xresetn vdd 0 hold holdb sumn outp reset_switch
rdcp sump outn 16meg
rdcn sumn outp 16meg
cwire_sump sump 0 100f
cwire_sumn sumn 0 100f
cwire_outp outp 0 150f
cwire_outn outn 0 150f

* Loop break at the OTA inputs
vbreakp gatep sump dc 0 ac 0
vbreakn gaten sumn dc 0 ac 0
ibreakp 0 gatep dc 0 ac 0
ibreakn 0 gaten dc 0 ac 0
xcore vdd 0 bias_en bias_enb ib_ota1 vref gatep gaten outp outn vgp vcp vcn refd ip in core

* Next stage: R2 into the second integrator's virtual ground, and the adder
xr2p outp vref 0 second_resistor
xr2n outn vref 0 second_resistor
xadder 0 vref outp outn vref vref yp yn adder
cyp yp 0 50f
cyn yn 0 50f

.control
set num_threads=1
.endc

.include $ROOT/benches/loop_gain.inc

.end
