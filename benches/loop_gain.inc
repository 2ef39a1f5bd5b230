* Integrator loop gain, differential and common mode
* Expects the loop broken at the OTA inputs gatep and gaten, with the feedback side on
* sump and sumn, probe sources vbreakp, vbreakn, ibreakp and ibreakn, the supply vsupply
* and the reference source vreference.

.control
set num_threads=1
op
let idd_ua = -1e6*i(vsupply)
let vout_cm = (v(outp)+v(outn))/2
print idd_ua vout_cm

* Inject a differential voltage
alter vbreakp acmag=1
alter vbreakn acmag=1
alter vbreakn acphase=180
ac dec 40 1 1g

* Inject a differential current
alter vbreakp acmag=0
alter vbreakn acmag=0
alter ibreakp acmag=1
alter ibreakn acmag=1
alter ibreakn acphase=180
ac dec 40 1 1g

* Step the common-mode target
alter ibreakp acmag=0
alter ibreakn acmag=0
alter vreference acmag=1
ac dec 40 1 1g

* Combine the two injections
let tv = -(ac1.v(sump)-ac1.v(sumn))/(ac1.v(gatep)-ac1.v(gaten))
let gain = (ac1.v(outp)-ac1.v(outn))/(ac1.v(gatep)-ac1.v(gaten))
let idiff = -(ac2.i(vbreakp)-ac2.i(vbreakn))
let ti = -idiff/(idiff+2)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)

* The CMFB loop closes inside the OTA, so take it from how the output common mode
* follows the target: T = H/(1 - H) for a unity-feedback loop.
let held = (v(outp)+v(outn))/(2*v(vref))
let cm_loop = held/(1-held)
let cm_mag = abs(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)

* Read the crossings
let dc_gain_db = db(gain[0])
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
meas ac cm_ugf_hz when cm_mag=1 fall=1
meas ac cm_phase_at_ugf find cm_phase when cm_mag=1 fall=1
let pm_deg = 180+phase_at_ugf
let cm_pm_deg = 180+cm_phase_at_ugf
print dc_gain_db ugf_hz pm_deg cm_ugf_hz cm_pm_deg
.endc
