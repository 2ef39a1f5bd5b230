dac switch driver delay and charge per pulse

* Supply, reference through 1 kOhm, DAC reference running
vsupply vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
ven en 0 {vdd}
venb enb 0 0
ibias ibias 0 1u
.include $ROOT/benches/idle_ota1.inc
xref vdd 0 en enb ibias vref vgp vcp vcn refd dac_ref
xcore vdd 0 en enb ibias_ota1 cm_ota1 ota1_inp ota1_inn x1p x1n vgp vcp vcn refd ip in core

* Latch outputs: +1 pulses of 200 ns and 400 ns, then -1 pulses of 200 ns and 400 ns
.param edge=200p
vh hdrv 0 pwl(0 0 2u 0 {2u+edge} {vdd} 2.2u {vdd} {2.2u+edge} 0 4u 0 {4u+edge} {vdd} 4.4u {vdd} {4.4u+edge} 0)
vhb hbdrv 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0 2.2u 0 {2.2u+edge} {vdd} 4u {vdd} {4u+edge} 0 4.4u 0 {4.4u+edge} {vdd})
vl ldrv 0 pwl(0 {vdd} 6u {vdd} {6u+edge} 0 6.2u 0 {6.2u+edge} {vdd} 8u {vdd} {8u+edge} 0 8.4u 0 {8.4u+edge} {vdd})
vlb lbdrv 0 pwl(0 0 6u 0 {6u+edge} {vdd} 6.2u {vdd} {6.2u+edge} 0 8u 0 {8u+edge} {vdd} 8.4u {vdd} {8.4u+edge} 0)
rh hdrv h 500
rhb hbdrv hb 500
rl ldrv l 500
rlb lbdrv lb 500
xsw vdd 0 h hb l lb ip in sump sumn vref dac_switch

* Summing nodes held at 0.9 V through 100 Ohm, current measured into each
vsump sumpsrc 0 0.9
vsumn sumnsrc 0 0.9
rsump sump sumpsrc 100
rsumn sumn sumnsrc 100

.options method=gear

.control
set num_threads=1
tran 1n 10u 0 5n

* Driver delay at the H pair, rising H
let half = v(vdd)[0]/2
meas tran gp3_delay trig v(h) val=$&half rise=1 targ v(xsw.gp3) val=$&half fall=1
meas tran gp4_delay trig v(h) val=$&half rise=1 targ v(xsw.gp4) val=$&half rise=1
meas tran gn3_delay trig v(h) val=$&half rise=1 targ v(xsw.gn3) val=$&half rise=1
meas tran gn4_delay trig v(h) val=$&half rise=1 targ v(xsw.gn4) val=$&half fall=1
let driver_delay_ns = 1e9*max(max(gp3_delay, gp4_delay), max(gn3_delay, gn4_delay))
print driver_delay_ns

* Charge per pulse: the difference of two widths gives the unit current, the rest of the
* short pulse's charge is the edge error. At -1 the SUMN record holds In and SUMP holds Ip.
let from_sump = -i(vsump)
let into_sumn = i(vsumn)
let from_sumn = -i(vsumn)
let into_sump = i(vsump)
meas tran q_in_short integ from_sump from=1.5u to=3.5u
meas tran q_in_long integ from_sump from=3.5u to=5.5u
meas tran q_ip_short integ into_sumn from=1.5u to=3.5u
meas tran q_ip_long integ into_sumn from=3.5u to=5.5u
meas tran q_in_short_minus integ from_sumn from=5.5u to=7.5u
meas tran q_in_long_minus integ from_sumn from=7.5u to=9.5u
meas tran q_ip_short_minus integ into_sump from=5.5u to=7.5u
meas tran q_ip_long_minus integ into_sump from=7.5u to=9.5u
let in_error_ns = 1e9*q_in_short/((q_in_long - q_in_short)/200e-9) - 200
let ip_error_ns = 1e9*q_ip_short/((q_ip_long - q_ip_short)/200e-9) - 200
let in_error_minus_ns = 1e9*q_in_short_minus/((q_in_long_minus - q_in_short_minus)/200e-9) - 200
let ip_error_minus_ns = 1e9*q_ip_short_minus/((q_ip_long_minus - q_ip_short_minus)/200e-9) - 200
print in_error_ns ip_error_ns in_error_minus_ns ip_error_minus_ns
.endc
.end
