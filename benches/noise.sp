breve-loop input-referred noise of the first integrator and DAC

* Models, cells and levels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/core.spice
.include ../build/netlist/reset_switch.spice
.include ../build/netlist/adder.spice
.include ../build/netlist/dac_ref.spice
.include ../build/netlist/dac_switch.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/dac.spice
.param vdd=1.8

* The DAC current has no DC path but the input, so the DAC is held at +1 with the input
* at +FS DC. The currents then balance and the outputs stay near 0.9 V.
.options sparse

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100

* Input at +FS, driven differentially from one source
vdiff diff 0 dc 0.5 ac 1
einp inp_src 0 value={0.9+v(diff)/2}
einn inn_src 0 value={0.9-v(diff)/2}

* DAC at +1
vh h 0 {vdd}
vhb hb 0 0
vl l 0 {vdd}
vlb lb 0 0

.include first_integrator.inc

.control
set num_threads=1
op
let x1p_dev = abs(v(x1p) - 0.9)
let x1n_dev = abs(v(x1n) - 0.9)
print v(x1p) v(x1n)
if x1p_dev > 0.25
  echo "noise: OTA1 output x1p outside 0.9 +/- 0.25 V"
  quit 1
end
if x1n_dev > 0.25
  echo "noise: OTA1 output x1n outside 0.9 +/- 0.25 V"
  quit 1
end
* ngspice refers each step's noise to the input with the gain at the step's upper
* frequency, so where the gain falls the total reads high, by about 50/N percent in rms at
* N points a decade (2.6% at 20). 400 points a decade is within 0.02% of 3200.
noise v(x1p,x1n) vdiff dec 400 1 2k 1
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end
