* Three-level DAC reference and steering
* The unit sources themselves sit in the core beside OTA1, so this level holds the
* reference loop and the switches. The dump node is VREF, so the zero level is exact.

.subckt dac VDD VSS BIAS_EN BIAS_ENB IBIAS VREF H HB L LB SUMP SUMN VGP VCP VCN REFD IP IN

* reference loop
xref VDD VSS BIAS_EN BIAS_ENB IBIAS VREF VGP VCP VCN REFD dac_ref

* steering switches and drivers
xswitch VDD VSS H HB L LB IP IN SUMP SUMN VREF dac_switch

* estimated wire loads
cwire_vgp VGP VSS 30f
cwire_ip IP VSS 20f
cwire_in IN VSS 20f
.ends
