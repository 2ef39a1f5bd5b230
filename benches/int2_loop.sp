breve-loop second integrator loop gain, loaded by the adder and quantizer

* Models and cells
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/ota2.spice
.include ../build/netlist/reset_switch.spice
.include ../build/netlist/adder.spice
.include ../spice/integrator2.spice
.param vdd=1.8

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
rspare_ota1 vdd ib_ota1 900k
rspare_dacref vdd ib_dacref 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k

* First integrator outputs at the common mode
vx1p x1p 0 0.9
vx1n x1n 0 0.9

* Second integrator, built from the level's parts so that the loop can be broken at the
* OTA inputs. 100 MOhm across each capacitor sets the operating point.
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

* Adder and comparator inputs
xadder 0 vref x1p x1n outp outn yp yn adder
cyp yp 0 50f
cyn yn 0 50f

.include loop_gain.inc
.end
