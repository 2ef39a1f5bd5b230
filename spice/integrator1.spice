* First integrator
* R_in is 39 units of 10 kOhm per side, the same units as the DAC's R_ref, so full
* scale tracks the input resistors. C1 from each summing node to the opposite output
* makes the integrator non-inverting: x1p = OTA OUTP, whose capacitor returns to SUMN.

.subckt integrator1 VDD VSS BIAS_EN BIAS_ENB HOLD HOLDB IBIAS VCM INP INN SUMP SUMN X1P X1N
+ VGP VCP VCN REFD IP IN

* input resistors
xrinp INP SUMP VSS input_resistor
xrinn INN SUMN VSS input_resistor

* first OTA with the DAC unit sources
xcore VDD VSS BIAS_EN BIAS_ENB IBIAS VCM SUMP SUMN X1P X1N VGP VCP VCN REFD IP IN core

* integrating capacitors
xc1p SUMP X1N integrating_capacitor
xc1n SUMN X1P integrating_capacitor

* capacitor resets
xresetp VDD VSS HOLD HOLDB SUMP X1N reset_switch
xresetn VDD VSS HOLD HOLDB SUMN X1P reset_switch

* estimated wire loads
cwire_sump SUMP VSS 100f
cwire_sumn SUMN VSS 100f
cwire_x1p X1P VSS 100f
cwire_x1n X1N VSS 100f
.ends

* 390 kOhm input resistor
.subckt input_resistor A B VSS
xrin1 A rin_1 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin2 rin_1 rin_2 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin3 rin_2 rin_3 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin4 rin_3 rin_4 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin5 rin_4 rin_5 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin6 rin_5 rin_6 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin7 rin_6 rin_7 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin8 rin_7 rin_8 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin9 rin_8 rin_9 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin10 rin_9 rin_10 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin11 rin_10 rin_11 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin12 rin_11 rin_12 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin13 rin_12 rin_13 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin14 rin_13 rin_14 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin15 rin_14 rin_15 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin16 rin_15 rin_16 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin17 rin_16 rin_17 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin18 rin_17 rin_18 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin19 rin_18 rin_19 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin20 rin_19 rin_20 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin21 rin_20 rin_21 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin22 rin_21 rin_22 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin23 rin_22 rin_23 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin24 rin_23 rin_24 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin25 rin_24 rin_25 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin26 rin_25 rin_26 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin27 rin_26 rin_27 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin28 rin_27 rin_28 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin29 rin_28 rin_29 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin30 rin_29 rin_30 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin31 rin_30 rin_31 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin32 rin_31 rin_32 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin33 rin_32 rin_33 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin34 rin_33 rin_34 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin35 rin_34 rin_35 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin36 rin_35 rin_36 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin37 rin_36 rin_37 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin38 rin_37 rin_38 VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
xrin39 rin_38 B VSS sky130_fd_pr__res_high_po_1p41 L=42.2 mult=1
.ends

* 20 pF integrating capacitor
* A subcircuit of its own, so that the loop-gain benches, which break the loop at the
* OTA inputs, hold the same capacitor as the integrator.
.subckt integrating_capacitor A B
xc A B sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=10 m=10
.ends
