* Second integrator
* Wired like the first: x1p drives the P summing node, whose capacitor returns to x2n.

.subckt integrator2 VDD VSS BIAS_EN BIAS_ENB HOLD HOLDB IBIAS VCM X1P X1N X2P X2N

* input resistors
xr2p X1P SUMP VSS second_resistor
xr2n X1N SUMN VSS second_resistor

* second OTA
xota VDD VSS BIAS_EN BIAS_ENB IBIAS VCM SUMP SUMN X2P X2N ota2

* integrating capacitors, 2.5 pF each
xc2p SUMP X2N sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xc2n SUMN X2P sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1

* capacitor resets
xresetp VDD VSS HOLD HOLDB SUMP X2N reset_switch
xresetn VDD VSS HOLD HOLDB SUMN X2P reset_switch

* estimated wire loads
cwire_sump SUMP VSS 20f
cwire_sumn SUMN VSS 20f
cwire_x2p X2P VSS 50f
cwire_x2n X2N VSS 50f
.ends

* 1 MOhm second-stage resistor
.subckt second_resistor A B VSS
xr21 A r2_1 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr22 r2_1 r2_2 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr23 r2_2 r2_3 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr24 r2_3 r2_4 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr25 r2_4 r2_5 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr26 r2_5 r2_6 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr27 r2_6 r2_7 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr28 r2_7 r2_8 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr29 r2_8 r2_9 VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
xr210 r2_9 B VSS sky130_fd_pr__res_high_po_0p69 L=211.2 mult=1
.ends
