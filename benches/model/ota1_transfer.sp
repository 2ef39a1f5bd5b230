first OTA output current against its differential input
.include $ROOT/spice/dac.spice

* A slow ramp of the differential input stands in for a DC sweep, with both outputs held
* at 0.9 V, so the curve is the current that the OTA delivers into C1 for a given
* summing-node voltage.
.param span=40m
.param ramp=200u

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

* Summing nodes about 0.9 V
vdiff diff 0 pwl(0 {-span} 5u {-span} {5u+ramp} {span})
esump sump 0 value={0.9+v(diff)/2}
esumn sumn 0 value={0.9-v(diff)/2}

* Outputs held at 0.9 V, current measured out of each
voutp x1p 0 0.9
voutn x1n 0 0.9

* DAC units into held summing-node stand-ins
vunitp ip 0 0.9
vunitn in 0 0.9
xref vdd 0 bias_en bias_enb ib_dacref vref vgp vcp vcn refd dac_ref
xcore vdd 0 bias_en bias_enb ib_ota1 vref sump sumn x1p x1n vgp vcp vcn refd ip in core

.csparam stop={5u+ramp}

.control
set num_threads=1
save diff i(voutp) i(voutn)
tran 200n $&stop 0 400n
let iout = i(voutp) - i(voutn)
wrdata ota1_transfer.txt v(diff) iout
.endc
.end
