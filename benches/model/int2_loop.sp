second integrator loop gain, loaded by the adder and quantizer
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice

* Supplies, reference and controls
vsupply vdd 0 {vdd}
vreference vref_src 0 0.9 ac 0
rreference vref_src vref 100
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
vdiff diff 0 dc 0
ex1p x1p 0 value={0.9+v(diff)/2}
ex1n x1n 0 value={0.9-v(diff)/2}

* Second integrator from the level's parts, so that the loop can be broken at the OTA
* inputs. 100 MOhm across each capacitor sets the operating point.
xr2p x1p sump 0 second_resistor
xr2n x1n sumn 0 second_resistor
xc2p sump outn sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xc2n sumn outp sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xresetp vdd 0 hold holdb sump outn reset_switch
xresetn vdd 0 hold holdb sumn outp reset_switch
rdcp sump outn 100meg
rdcn sumn outp 100meg
cwire_sump sump 0 20f
cwire_sumn sumn 0 20f
cwire_outp outp 0 50f
cwire_outn outn 0 50f

* Loop break at the OTA inputs
vbreakp gatep sump dc 0 ac 0
vbreakn gaten sumn dc 0 ac 0
ibreakp 0 gatep dc 0 ac 0
ibreakn 0 gaten dc 0 ac 0
xota vdd 0 bias_en bias_enb ib_ota2 vref gatep gaten outp outn ota2

* Adder and comparators, clock held low
xquant vdd 0 bias_en bias_enb ib_cmph ib_cmpl vref clkg x1p x1n outp outn h hb l lb quantizer

.control
set num_threads=1
.endc

.include $ROOT/benches/loop_gain.inc

.end
