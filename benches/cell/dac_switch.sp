dac_switch timing and charge per pulse
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/dac_ref.spice
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/dac_switch.spice
.param vdd=1.8

* supplies, reference through 1 kOhm, bias running
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
ven en 0 {vdd}
venb enb 0 0
ibias ibias 0 1u
.include $ROOT/benches/idle_ota1.inc
xref vdd vss en enb ibias vref vgp vcp vcn refd dac_ref
* unit sources inside the drawn core, so a layout run sees their extracted wiring
xcore vdd vss en enb ibias_ota1 cm_ota1 ota1_inp ota1_inn x1p x1n vgp vcp vcn refd ip in core

* latch outputs: +1 pulses of 200 ns and 400 ns, then -1 pulses of 200 ns and 400 ns
.param edge=200p
vh hdrv 0 pwl(0 0 4u 0 {4u+edge} {vdd} 4.2u {vdd} {4.2u+edge} 0 8u 0 {8u+edge} {vdd} 8.4u {vdd} {8.4u+edge} 0)
vhb hbdrv 0 pwl(0 {vdd} 4u {vdd} {4u+edge} 0 4.2u 0 {4.2u+edge} {vdd} 8u {vdd} {8u+edge} 0 8.4u 0 {8.4u+edge} {vdd})
vl ldrv 0 pwl(0 {vdd} 12u {vdd} {12u+edge} 0 12.2u 0 {12.2u+edge} {vdd} 16u {vdd} {16u+edge} 0 16.4u 0 {16.4u+edge} {vdd})
vlb lbdrv 0 pwl(0 0 12u 0 {12u+edge} {vdd} 12.2u {vdd} {12.2u+edge} 0 16u 0 {16u+edge} {vdd} 16.4u {vdd} {16.4u+edge} 0)
rh hdrv h 500
rhb hbdrv hb 500
rl ldrv l 500
rlb lbdrv lb 500
xsw vdd vss h hb l lb ip in sump sumn vref dac_switch

* summing nodes held at 0.9 V through 100 Ohm, current measured into each
vsump sumpsrc 0 0.9
vsumn sumnsrc 0 0.9
rsump sump sumpsrc 100
rsumn sumn sumnsrc 100

.control
set num_threads=1
tran 0.2n 20u

* driver delay and edges at the H pair, rising H
meas tran gp3_delay trig v(h) val=0.9 rise=1 targ v(xsw.gp3) val=0.9 fall=1
meas tran gp4_delay trig v(h) val=0.9 rise=1 targ v(xsw.gp4) val=0.9 rise=1
meas tran gn3_delay trig v(h) val=0.9 rise=1 targ v(xsw.gn3) val=0.9 rise=1
meas tran gn4_delay trig v(h) val=0.9 rise=1 targ v(xsw.gn4) val=0.9 fall=1
meas tran gp4_rise trig v(xsw.gp4) val=0.18 rise=1 targ v(xsw.gp4) val=1.62 rise=1
meas tran gn4_fall trig v(xsw.gn4) val=1.62 fall=1 targ v(xsw.gn4) val=0.18 fall=1
meas tran gp3_fall trig v(xsw.gp3) val=1.62 fall=1 targ v(xsw.gp3) val=0.18 fall=1
meas tran gn3_rise trig v(xsw.gn3) val=0.18 rise=1 targ v(xsw.gn3) val=1.62 rise=1
let driver_delay_ns = 1e9*max(max(gp3_delay, gp4_delay), max(gn3_delay, gn4_delay))
let edge_ns = 1e9*max(max(gp4_rise, gn4_fall), max(gp3_fall, gn3_rise))

* charge per pulse: the difference of two widths gives the unit current, the rest is the edge error
* At -1 the SUMN record holds In (pulled out) and the SUMP record holds Ip (pushed in).
let from_sump = -i(vsump)
let into_sumn = i(vsumn)
let from_sumn = -i(vsumn)
let into_sump = i(vsump)
meas tran q_in_short integ from_sump from=3u to=6u
meas tran q_in_long integ from_sump from=7u to=10u
meas tran q_ip_short integ into_sumn from=3u to=6u
meas tran q_ip_long integ into_sumn from=7u to=10u
meas tran q_in_short_minus integ from_sumn from=11u to=14u
meas tran q_in_long_minus integ from_sumn from=15u to=18u
meas tran q_ip_short_minus integ into_sump from=11u to=14u
meas tran q_ip_long_minus integ into_sump from=15u to=18u
let in_unit_ua = 1e6*(q_in_long - q_in_short)/200e-9
let ip_unit_ua = 1e6*(q_ip_long - q_ip_short)/200e-9
let in_error_ns = 1e9*q_in_short/((q_in_long - q_in_short)/200e-9) - 200
let ip_error_ns = 1e9*q_ip_short/((q_ip_long - q_ip_short)/200e-9) - 200
let in_error_minus_ns = 1e9*q_in_short_minus/((q_in_long_minus - q_in_short_minus)/200e-9) - 200
let ip_error_minus_ns = 1e9*q_ip_short_minus/((q_ip_long_minus - q_ip_short_minus)/200e-9) - 200
print driver_delay_ns edge_ns in_unit_ua ip_unit_ua in_error_ns ip_error_ns in_error_minus_ns ip_error_minus_ns
.endc
.end
