* Ideal stand-ins for splitting the loop
* Each top below is breve_loop with one block replaced, so that a whole-circuit run with
* and without it shows whether that block makes the third harmonic. Diagnostic only: no
* product netlist includes this file.

* OTA2 as a linear amplifier: a gain of 2,000 (1,000 a side) with no pole, so that the second integrator
* is linear. The bias pin keeps a load like the real OTA's, so the bias generator's other
* outputs see the same operating point.
.subckt ota2_ideal VDD VSS BIAS_EN BIAS_ENB IBIAS VCM INP INN OUTP OUTN
eoutp OUTP VCM INP INN 1000
eoutn OUTN VCM INN INP 1000
rbias_load VDD IBIAS 900k
.ends

.subckt integrator2_ideal VDD VSS BIAS_EN BIAS_ENB HOLD HOLDB IBIAS VCM X1P X1N X2P X2N
xr2p X1P SUMP VSS second_resistor
xr2n X1N SUMN VSS second_resistor
xota VDD VSS BIAS_EN BIAS_ENB IBIAS VCM SUMP SUMN X2P X2N ota2_ideal
xc2p SUMP X2N sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xc2n SUMN X2P sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 MF=1 m=1
xresetp VDD VSS HOLD HOLDB SUMP X2N reset_switch
xresetn VDD VSS HOLD HOLDB SUMN X2P reset_switch
.ends

* Quantizer with the real adder and threshold ladder, and ideal comparators: a steep
* continuous comparison of y with each threshold, sampled by a kit flip-flop at the rising
* edge of CLKG. No comparator loads the adder or kicks back into it; 50 fF stands for the
* comparators' input capacitance.
.subckt quantizer_ideal VDD VSS BIAS_EN BIAS_ENB IB_H IB_L VREF CLKG X1P X1N X2P X2N H HB L LB
xadder VSS VREF X1P X1N X2P X2N YP YN adder
cyp YP VSS 50f
cyn YN VSS 50f
xladder VDD VSS BIAS_EN BIAS_ENB VREF TH TL threshold_ladder
bhigh DH VSS v = v(VDD)*0.5*(1 + tanh(2000*(v(YP) - v(YN) - v(TH) + v(TL))))
blow DL VSS v = v(VDD)*0.5*(1 + tanh(2000*(v(YP) - v(YN) - v(TL) + v(TH))))
xhigh CLKG DH VSS VSS VDD VDD H HB sky130_fd_sc_hd__dfxbp_1
xlow CLKG DL VSS VSS VDD VDD L LB sky130_fd_sc_hd__dfxbp_1
rbias_load_h VDD IB_H 900k
rbias_load_l VDD IB_L 900k
.ends

* Tops: breve_loop with the second integrator ideal, and with the quantizer ideal
.subckt breve_loop_ota2_ideal VDD VSS INP INN VREF CLK EN BIAS_EN INT_HOLD CLKG H L
xbias_enb BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_1
xhold_b INT_HOLD VSS VSS VDD VDD INT_HOLDB sky130_fd_sc_hd__inv_1
xbias VDD VSS BIAS_EN BIAS_ENB IB_OTA1 IB_OTA2 IB_DACREF IB_CMPH IB_CMPL bias_gen
xclock VDD VSS CLK EN CLKG clock_buffer
xint1 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA1 VREF INP INN SUMP SUMN X1P X1N
+ VGP VCP VCN REFD IP IN integrator1
xint2 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA2 VREF X1P X1N X2P X2N integrator2_ideal
xquant VDD VSS BIAS_EN BIAS_ENB IB_CMPH IB_CMPL VREF CLKG X1P X1N X2P X2N H HB L LB quantizer
xretimer VDD VSS CLKG H L HR HRB LR LRB dac_retimer
xdac VDD VSS BIAS_EN BIAS_ENB IB_DACREF VREF HR HRB LR LRB SUMP SUMN VGP VCP VCN REFD IP IN dac
cwire_x1p X1P VSS 50f
cwire_x1n X1N VSS 50f
cwire_clkg CLKG VSS 20f
cwire_bias_en BIAS_EN VSS 30f
cwire_hold INT_HOLD VSS 30f
.ends

.subckt breve_loop_quantizer_ideal VDD VSS INP INN VREF CLK EN BIAS_EN INT_HOLD CLKG H L
xbias_enb BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_1
xhold_b INT_HOLD VSS VSS VDD VDD INT_HOLDB sky130_fd_sc_hd__inv_1
xbias VDD VSS BIAS_EN BIAS_ENB IB_OTA1 IB_OTA2 IB_DACREF IB_CMPH IB_CMPL bias_gen
xclock VDD VSS CLK EN CLKG clock_buffer
xint1 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA1 VREF INP INN SUMP SUMN X1P X1N
+ VGP VCP VCN REFD IP IN integrator1
xint2 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA2 VREF X1P X1N X2P X2N integrator2
xquant VDD VSS BIAS_EN BIAS_ENB IB_CMPH IB_CMPL VREF CLKG X1P X1N X2P X2N H HB L LB quantizer_ideal
xretimer VDD VSS CLKG H L HR HRB LR LRB dac_retimer
xdac VDD VSS BIAS_EN BIAS_ENB IB_DACREF VREF HR HRB LR LRB SUMP SUMN VGP VCP VCN REFD IP IN dac
cwire_x1p X1P VSS 50f
cwire_x1n X1N VSS 50f
cwire_clkg CLKG VSS 20f
cwire_bias_en BIAS_EN VSS 30f
cwire_hold INT_HOLD VSS 30f
.ends

* breve_loop with OTA1's bias current raised by the fraction ota1_bias_extra, through an
* ideal mirror of the bias generator's own output
.param ota1_bias_extra=0.5
.subckt breve_loop_ota1_bias VDD VSS INP INN VREF CLK EN BIAS_EN INT_HOLD CLKG H L
xbias_enb BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_1
xhold_b INT_HOLD VSS VSS VDD VDD INT_HOLDB sky130_fd_sc_hd__inv_1
xbias VDD VSS BIAS_EN BIAS_ENB IB_OTA1_GEN IB_OTA2 IB_DACREF IB_CMPH IB_CMPL bias_gen
xclock VDD VSS CLK EN CLKG clock_buffer
vsense_ota1 IB_OTA1 IB_OTA1_GEN 0
fextra_ota1 IB_OTA1 VSS vsense_ota1 {ota1_bias_extra}
xint1 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA1 VREF INP INN SUMP SUMN X1P X1N
+ VGP VCP VCN REFD IP IN integrator1
xint2 VDD VSS BIAS_EN BIAS_ENB INT_HOLD INT_HOLDB IB_OTA2 VREF X1P X1N X2P X2N integrator2
xquant VDD VSS BIAS_EN BIAS_ENB IB_CMPH IB_CMPL VREF CLKG X1P X1N X2P X2N H HB L LB quantizer
xretimer VDD VSS CLKG H L HR HRB LR LRB dac_retimer
xdac VDD VSS BIAS_EN BIAS_ENB IB_DACREF VREF HR HRB LR LRB SUMP SUMN VGP VCP VCN REFD IP IN dac
cwire_x1p X1P VSS 50f
cwire_x1n X1N VSS 50f
cwire_clkg CLKG VSS 20f
cwire_bias_en BIAS_EN VSS 30f
cwire_hold INT_HOLD VSS 30f
.ends
