* breve-loop modulator
* The sequencer is logic outside this netlist. It takes CLKG, H and L and returns
* BIAS_EN and INT_HOLD through kit buffers; their complements are made here.

.subckt breve_loop VDD VSS INP INN VREF CLK EN BIAS_EN INT_HOLD CLKG H L

* control complements
xbias_enb BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_1
xhold_b INT_HOLD VSS VSS VDD VDD INT_HOLDB sky130_fd_sc_hd__inv_1

* bias and clock
xbias VDD VSS BIAS_EN BIAS_ENB IB_OTA1 IB_OTA2 IB_DACREF IB_CMPH IB_CMPL bias_gen
xclock VDD VSS CLK EN CLKG clock_buffer

* loop filter
xint1 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA1 VREF INP INN SUMP SUMN X1P X1N
+ VGP VCP VCN REFD IP IN integrator1
xint2 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA2 VREF X1P X1N X2P X2N integrator2

* quantizer, retimer and DAC
xquant VDD VSS BIAS_EN BIAS_ENB IB_CMPH IB_CMPL VREF CLKG X1P X1N X2P X2N H HB L LB quantizer
xretimer VDD VSS CLKG H L HR HRB LR LRB dac_retimer
xdac VDD VSS BIAS_EN BIAS_ENB IB_DACREF VREF HR HRB LR LRB SUMP SUMN VGP VCP VCN REFD IP IN dac

* estimated wire loads
cwire_x1p X1P VSS 50f
cwire_x1n X1N VSS 50f
cwire_clkg CLKG VSS 20f
cwire_bias_en BIAS_EN VSS 30f
cwire_hold INT_HOLD VSS 30f
.ends
