dac_ref with dac_units, I_unit and settling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/dac_ref.spice
.include $ROOT/build/netlist/dac_units.spice
.param vdd=1.8

* supplies and the 0.9 V reference through 1 kOhm
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc refsrc 0 0.9
rref refsrc vref 1k

* enable from a driver through 1 kOhm, high from 2 us to 40 us
ven enraw 0 pwl(0 0 2u 0 2.002u {vdd} 40u {vdd} 40.002u 0)
venb enbraw 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 40u 0 40.002u {vdd})
ren enraw en 1k
renb enbraw enb 1k

* bias_gen sink stand-in: 1 uA out of IBIAS while enabled
ibias ibias 0 pwl(0 0 2u 0 2.05u 1u 40u 1u 40.05u 0)

xref vdd vss en enb ibias vref vgp vcp vcn refd dac_ref
xunits vdd vss en enb vgp vcp vcn refd ip in dac_units

* summing-node stand-ins at 0.9 V through 10 kOhm
vsump sump 0 0.9
vsumn sumn 0 0.9
rip ip ipm 10k
rin in inm 10k
vmp ipm sump 0
vmn sumn inm 0

.control
set num_threads=1
tran 5n 60u

* currents and gate voltages while running, supply current in power-down
let ip_now = i(vmp)
let in_now = i(vmn)
let iref_now = v(refd)/400k
let refd_error = v(refd) - v(vref)
let idd_now = -i(vsupply)
meas tran ip_avg avg ip_now from=30u to=38u
meas tran in_avg avg in_now from=30u to=38u
meas tran iref_avg avg iref_now from=30u to=38u
meas tran refd_error_avg avg refd_error from=30u to=38u
meas tran idd_run avg idd_now from=30u to=38u
meas tran idd_off avg idd_now from=55u to=60u
meas tran vgp_v find v(vgp) at=38u
meas tran vcp_v find v(vcp) at=38u
meas tran vcn_v find v(vcn) at=38u
meas tran ip_node_v find v(ip) at=38u
meas tran in_node_v find v(in) at=38u
let ip_ua = 1e6*ip_avg
let in_ua = 1e6*in_avg
let ip_minus_in_na = 1e3*(ip_ua - in_ua)
let iref_ua = 1e6*iref_avg
let iref_over_ip = iref_avg/ip_avg
let refd_error_mv = 1e3*refd_error_avg
let idd_run_ua = 1e6*idd_run
let idd_off_na = 1e9*idd_off
print ip_ua in_ua ip_minus_in_na iref_ua iref_over_ip refd_error_mv idd_run_ua idd_off_na

* settle: last time before 39 us that each gate leaves a 2 mV band about its value at 38 us
let running = time lt 39e-6
let gate_error_vgp = running*abs(v(vgp) - vgp_v)
let gate_error_vcp = running*abs(v(vcp) - vcp_v)
let gate_error_vcn = running*abs(v(vcn) - vcn_v)
meas tran leave_vgp when gate_error_vgp=2m cross=last
meas tran leave_vcp when gate_error_vcp=2m cross=last
meas tran leave_vcn when gate_error_vcn=2m cross=last
let vgp_settle_us = 1e6*(leave_vgp - 2e-6)
let vcp_settle_us = 1e6*(leave_vcp - 2e-6)
let vcn_settle_us = 1e6*(leave_vcn - 2e-6)
print vgp_settle_us vcp_settle_us vcn_settle_us
.endc
.end
