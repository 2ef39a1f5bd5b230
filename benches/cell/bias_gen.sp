bias_gen currents at enable and in power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/bias_gen.spice
.param vdd=1.8

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* enable from a driver through 1 kOhm, high from 5 us to 45 us
ven enraw 0 pwl(0 0 5u 0 5.002u {vdd} 45u {vdd} 45.002u 0)
venb enbraw 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 45u 0 45.002u {vdd})
ren enraw en 1k
renb enbraw enb 1k

xbias vdd vss en enb ota1 ota2 dacref cmph cmpl bias_gen

* user loads: a pfet_01v8 diode per output, as in each user cell
.subckt userdiode vdd pin
xdiode pin pin vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vm1 ota1m ota1 0
vm2 ota2m ota2 0
vm3 dacrefm dacref 0
vm4 cmphm cmph 0
vm5 cmplm cmpl 0
xl1 vdd ota1m userdiode
xl2 vdd ota2m userdiode
xl3 vdd dacrefm userdiode
xl4 vdd cmphm userdiode
xl5 vdd cmplm userdiode

.tran 10n 60u
.meas tran ib_ota1_ua avg par('1e6*i(vm1)') from=35u to=44u
.meas tran ib_ota2_ua avg par('1e6*i(vm2)') from=35u to=44u
.meas tran ib_dacref_ua avg par('1e6*i(vm3)') from=35u to=44u
.meas tran ib_cmph_ua avg par('1e6*i(vm4)') from=35u to=44u
.meas tran ib_cmpl_ua avg par('1e6*i(vm5)') from=35u to=44u
.meas tran idd_run_ua avg par('-1e6*i(vsupply)') from=35u to=44u
.meas tran idd_cell_ua avg par('1e6*(-i(vsupply)-i(vm1)-i(vm2)-i(vm3)-i(vm4)-i(vm5))') from=35u to=44u
.meas tran idd_off_na avg par('-1e9*i(vsupply)') from=55u to=60u
.meas tran core_pin_v avg v(ota1) from=35u to=44u

.control
set num_threads=1
.endc
.end
