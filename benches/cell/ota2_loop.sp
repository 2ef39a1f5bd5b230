ota2 loop gain in the second integrator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/netlist/ota2.spice
.include $ROOT/build/netlist/reset_switch.spice
.param vdd=1.8

* Build the input resistor from 10 kOhm units
.subckt input_resistor a b sub
xr1 a n1 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr2 n1 n2 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr3 n2 n3 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr4 n3 n4 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr5 n4 n5 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr6 n5 n6 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr7 n6 n7 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr8 n7 n8 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr9 n8 n9 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr10 n9 n10 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr11 n10 n11 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr12 n11 n12 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr13 n12 n13 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr14 n13 n14 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr15 n14 n15 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr16 n15 n16 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr17 n16 n17 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr18 n17 n18 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr19 n18 n19 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr20 n19 n20 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr21 n20 n21 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr22 n21 n22 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr23 n22 n23 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr24 n23 n24 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr25 n24 n25 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr26 n25 n26 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr27 n26 n27 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr28 n27 n28 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr29 n28 n29 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr30 n29 n30 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr31 n30 n31 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr32 n31 n32 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr33 n32 n33 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr34 n33 n34 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr35 n34 n35 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr36 n35 n36 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr37 n36 n37 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr38 n37 n38 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr39 n38 n39 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr40 n39 n40 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr41 n40 n41 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr42 n41 n42 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr43 n42 n43 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr44 n43 n44 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr45 n44 n45 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr46 n45 n46 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr47 n46 n47 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr48 n47 n48 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr49 n48 n49 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr50 n49 n50 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr51 n50 n51 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr52 n51 n52 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr53 n52 n53 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr54 n53 n54 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr55 n54 n55 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr56 n55 n56 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr57 n56 n57 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr58 n57 n58 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr59 n58 n59 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr60 n59 n60 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr61 n60 n61 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr62 n61 n62 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr63 n62 n63 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr64 n63 n64 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr65 n64 n65 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr66 n65 n66 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr67 n66 n67 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr68 n67 n68 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr69 n68 n69 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr70 n69 n70 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr71 n70 n71 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr72 n71 n72 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr73 n72 n73 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr74 n73 n74 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr75 n74 n75 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr76 n75 n76 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr77 n76 n77 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr78 n77 n78 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr79 n78 n79 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr80 n79 n80 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr81 n80 n81 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr82 n81 n82 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr83 n82 n83 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr84 n83 n84 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr85 n84 n85 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr86 n85 n86 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr87 n86 n87 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr88 n87 n88 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr89 n88 n89 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr90 n89 n90 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr91 n90 n91 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr92 n91 n92 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr93 n92 n93 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr94 n93 n94 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr95 n94 n95 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr96 n95 n96 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr97 n96 n97 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr98 n97 n98 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr99 n98 n99 sub sky130_fd_pr__res_high_po_1p41 l=42.2
xr100 n99 b sub sky130_fd_pr__res_high_po_1p41 l=42.2
.ends input_resistor

* Drive supplies, reference and enables
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 0.9 ac 0
rreference vref_src vref 1k
venable enable_src 0 {vdd}
renable enable_src bias_en 1k
venableb enableb_src 0 0
renableb enableb_src bias_enb 1k
vhold hold_src 0 0
rhold hold_src hold 1k
vholdb holdb_src 0 {vdd}
rholdb holdb_src holdb 1k
* Sink the bias current
ibias ibias 0 1u

* Hold the inputs at the common mode through the source resistance
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rsourcep inp_src inp_r 1
rsourcen inn_src inn_r 1
xrinp inp_r sump vss input_resistor
xrinn inn_r sumn vss input_resistor

* Close the integrator, with a large resistor for the operating point
xcapp sump outn sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xcapn sumn outp sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xresetp vdd vss hold holdb sump outn reset_switch
xresetn vdd vss hold holdb sumn outp reset_switch
rdcp sump outn 100meg
rdcn sumn outp 100meg
csump sump 0 0.2p
csumn sumn 0 0.2p

* Break the loop at the OTA inputs
vbreakp gatep sump dc 0 ac 0
vbreakn gaten sumn dc 0 ac 0
ibreakp 0 gatep dc 0 ac 0
ibreakn 0 gaten dc 0 ac 0
xdut vdd vss bias_en bias_enb ibias vref gatep gaten outp outn ota2

* Load with the next stage
xadderp outp addp vss sky130_fd_pr__res_high_po_0p35 l=1365
xaddern outn addn vss sky130_fd_pr__res_high_po_0p35 l=1365
vadder addp 0 0.9
vaddern addn 0 0.9
ccomparatorp outp 0 50f
ccomparatorn outn 0 50f
cwirep outp 0 0.1p
cwiren outn 0 0.1p

.control
set num_threads=1
op
let idd_ua = -1e6*i(vsupply)
let vout_cm = (v(outp)+v(outn))/2
let vtail = v(xdut.tail)
let vfold = v(xdut.fp)
print idd_ua vout_cm vtail vfold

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

* Step the reference alone
alter ibreakp acmag=0
alter ibreakn acmag=0
alter vreference acmag=1
ac dec 40 1 1g

* Combine the injections (Middlebrook)
let tv = -(ac1.v(sump)-ac1.v(sumn))/(ac1.v(gatep)-ac1.v(gaten))
let gain = (ac1.v(outp)-ac1.v(outn))/(ac1.v(gatep)-ac1.v(gaten))
let idiff = -(ac2.i(vbreakp)-ac2.i(vbreakn))
let ti = -idiff/(idiff+2)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
* The CMFB loop closes inside the cell, so take it from how the output common mode tracks VCM, T = H/(1-H)
let held = (v(outp)+v(outn))/(2*v(vref))
let cm_loop = held/(1-held)
let cm_mag = abs(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
let dc_gain_db = db(gain[0])
let loop_dc_db = db(loop[0])
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
meas ac cm_ugf_hz when cm_mag=1 fall=1
meas ac cm_phase_at_ugf find cm_phase when cm_mag=1 fall=1
let pm_deg = 180+phase_at_ugf
let cm_pm_deg = 180+cm_phase_at_ugf
let cm_dc_db = db(cm_loop[0])
print dc_gain_db loop_dc_db ugf_hz pm_deg cm_dc_db cm_ugf_hz cm_pm_deg
.endc
.end
