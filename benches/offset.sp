breve-loop untrimmed input-referred offset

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

* Supply and reference
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.9
rref vref_src vref 100

* Differential input from one source
vdiff diff 0 dc 0.5
einp inp_src 0 value={0.9+v(diff)/2}
einn inn_src 0 value={0.9-v(diff)/2}

* DAC levels, first at +1
vh h 0 {vdd}
vhb hb 0 0
vl l 0 {vdd}
vlb lb 0 0

.include first_integrator.inc

.control
set num_threads=1

* DAC +1 with +FS in
op
let x1_plus = v(x1p) - v(x1n)
let vdd_value = v(vdd)
tf v(x1p,x1n) vdiff
let gain_plus = transfer_function

* DAC -1 with -FS in
setplot op1
alter vdiff dc=-0.5
alter vh dc=0
alter vhb dc=$&vdd_value
alter vl dc=0
alter vlb dc=$&vdd_value
op
let x1_minus = v(x1p) - v(x1n)
tf v(x1p,x1n) vdiff
let gain_minus = transfer_function

* Gain and level errors cancel in the sum
let gain = (tf1.gain_plus + gain_minus)/2
let vos_mv = 1000*(op1.x1_plus + op2.x1_minus)/(2*gain)
let x1_plus_mv = 1000*op1.x1_plus
let x1_minus_mv = 1000*op2.x1_minus
print x1_plus_mv x1_minus_mv gain vos_mv
.endc
.end
