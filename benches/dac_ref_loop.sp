dac_ref loop gain at VGP by Tian's method
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/dac_ref.spice
.include $ROOT/build/netlist/core.spice
.param vdd=1.8

* supplies, reference through 1 kOhm, enabled
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
ven en 0 {vdd}
venb enb 0 0

* bias_gen sink stand-in
ibias ibias 0 1u
.include $ROOT/benches/idle_ota1.inc

* loop broken between the OTA output and the unit gates
xref vdd vss en enb ibias vref vgpdrive vcp vcn refd dac_ref
vinj vgpload vgpdrive dc 0 ac 0
iinj 0 vgpdrive dc 0 ac 0
* unit sources inside the drawn core, so a layout run sees their extracted wiring
xcore vdd vss en enb ibias_ota1 cm_ota1 ota1_inp ota1_inn x1p x1n vgpload vcp vcn refd ip in core

* summing-node stand-ins at 0.9 V through 10 kOhm
vsump sump 0 0.9
vsumn sumn 0 0.9
rip ip sump 10k
rin in sumn 10k

.control
set num_threads=1

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 10 100meg
let vdrive = v(vgpdrive)
let vload = v(vgpload)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 100meg
let iload = -i(vinj)
let idrive = 1 - iload

* combine the two runs
let tv = -ac1.vdrive/ac1.vload
let ti = idrive/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = loop_db[0]
print dc_gain_db ugf_hz pm_deg
.endc
.end
