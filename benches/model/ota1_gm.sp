first OTA transconductance and the DAC unit currents
.include $ROOT/spice/dac.spice

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100

* Bias from the reference, spare outputs loaded
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
xbias vdd 0 bias_en bias_enb ib_ota1 ib_ota2 ib_dacref ib_cmph ib_cmpl bias_gen
rspare_ota2 vdd ib_ota2 900k
rspare_cmph vdd ib_cmph 900k
rspare_cmpl vdd ib_cmpl 900k

* Summing nodes at 0.9 V with a differential AC drive
vsump sump 0 dc 0.9 ac 0.5
vsumn sumn 0 dc 0.9 ac 0.5 180

* Outputs held at 0.9 V, current measured out of each
voutp x1p 0 0.9
voutn x1n 0 0.9

* DAC units into held summing-node stand-ins
vunitp ip 0 0.9
vunitn in 0 0.9
xref vdd 0 bias_en bias_enb ib_dacref vref vgp vcp vcn refd dac_ref
xcore vdd 0 bias_en bias_enb ib_ota1 vref sump sumn x1p x1n vgp vcp vcn refd ip in core

.control
set num_threads=1
op
let ip_ua = 1e6*i(vunitp)
let in_ua = -1e6*i(vunitn)
print ip_ua in_ua
ac lin 1 1k 1k
let gm1_us = 1e6*real(i(voutp) - i(voutn))
print gm1_us
.endc
.end
