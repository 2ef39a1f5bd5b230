* First integrator and DAC held static for DC and noise benches
* Expects nodes vdd, vref, inp_src, inn_src and the DAC levels h, hb, l, lb.
* 16 MOhm across each capacitor closes the loop at DC. The outputs are loaded as in the
* modulator: R2 into the second integrator's virtual ground, here VREF, and the adder.

vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota2 vdd ib_ota2 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k

rsrcp inp_src inp 10k
rsrcn inn_src inn 10k
xint1 vdd 0 bias_en bias_enb hold holdb ib_ota1 vref inp inn sump sumn x1p x1n
+ vgp vcp vcn refd ip in integrator1
xdac vdd 0 bias_en bias_enb ib_dacref vref h hb l lb sump sumn vgp vcp vcn refd ip in dac

* DC closure
rdcp sump x1n 16meg
rdcn sumn x1p 16meg

* Loads
xr2p x1p vref 0 second_resistor
xr2n x1n vref 0 second_resistor
xadder 0 vref x1p x1n vref vref yp yn adder
cyp yp 0 50f
cyn yn 0 50f
