quantizer thresholds, offsets and decision delay
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/retimer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* y is steered through the adder from x1. It ramps slowly across each threshold, span
* either side of the nominal, one clock after another, and then steps by overdrive to
* time the decisions. The script sets w1 from the adder run.
.param w1=0.488
.param vth_nominal=25m
.param span=3m
.param overdrive=10m
.param clocks=24
.param period=1.953125u
.param first=2u
.param ramp_h={first}
.param ramp_l={first+(clocks+1)*period}
.param steps={first+(2*clocks+2)*period}
.param slew=5n
.csparam stop={first+(2*clocks+7.2)*period}

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100
cref vref 0 10p

* Bias from the reference
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota1 vdd ib_ota1 900k
rspare_ota2 vdd ib_ota2 900k
rspare_dacref vdd ib_dacref 900k

* Clock through the clock buffer, rising edges at first + k*period
vclock clk_src 0 pulse(0 {vdd} {first} 1n 1n {0.5*period-1n} {period})
rclock clk_src clk 1k
cclock clk 0 20f
xclock vdd 0 clk bias_en clkg clock_buffer
cwire_clkg clkg 0 20f

* Target y, then x1 = y/w1 from one differential source with x2 at the common mode.
* The decision steps change half a period before their clock edges.
vytarget ytarget 0 pwl(
+ 0 {vth_nominal-span}
+ {ramp_h} {vth_nominal-span}
+ {ramp_h+clocks*period} {vth_nominal+span}
+ {ramp_l-0.5*period} {vth_nominal+span}
+ {ramp_l-0.5*period+slew} {-vth_nominal-span}
+ {ramp_l} {-vth_nominal-span}
+ {ramp_l+clocks*period} {-vth_nominal+span}
+ {steps-0.5*period} {-vth_nominal+span}
+ {steps-0.5*period+slew} {vth_nominal-overdrive}
+ {steps+0.5*period} {vth_nominal-overdrive}
+ {steps+0.5*period+slew} {vth_nominal+overdrive}
+ {steps+1.5*period} {vth_nominal+overdrive}
+ {steps+1.5*period+slew} {vth_nominal-overdrive}
+ {steps+2.5*period} {vth_nominal-overdrive}
+ {steps+2.5*period+slew} {-vth_nominal-overdrive}
+ {steps+3.5*period} {-vth_nominal-overdrive}
+ {steps+3.5*period+slew} {-vth_nominal+overdrive}
+ {steps+4.5*period} {-vth_nominal+overdrive}
+ {steps+4.5*period+slew} {-vth_nominal-overdrive})
ex1p x1p_src 0 value={0.9+v(ytarget)/(2*w1)}
ex1n x1n_src 0 value={0.9-v(ytarget)/(2*w1)}
rx1p x1p_src x1p 100
rx1n x1n_src x1n 100
vx2p x2p 0 0.9
vx2n x2n 0 0.9

* Quantizer and retimer with the DAC switch as their load
* The decisions and their delay are read at the retimer's outputs, which drive the DAC.
xquant vdd 0 bias_en bias_enb ib_cmph ib_cmpl vref clkg x1p x1n x2p x2n h hb l lb quantizer
xretimer vdd 0 clkg h l hr hrb lr lrb dac_retimer
vunitp ip 0 0.9
vunitn in 0 0.9
vsump sump 0 0.9
vsumn sumn 0 0.9
xswitch vdd 0 hr hrb lr lrb ip in sump sumn vref dac_switch

* Gear integration, because the trapezoidal rule misresolves the latch: at ff_cold with
* this step it made wrong decisions with 49 mV of overdrive.
.options method=gear

.control
set num_threads=1
save clkg hr lr xquant.yp xquant.yn xquant.th xquant.tl
tran 10n $&stop 0 100n
let y = v(xquant.yp) - v(xquant.yn)
let thresholds = v(xquant.th) - v(xquant.tl)
wrdata quantizer.txt v(clkg) v(hr) v(lr) y thresholds
.endc
.end
