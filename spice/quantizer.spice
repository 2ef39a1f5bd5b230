* Three-level quantizer
* Comparator H decides y > +Vth and comparator L decides y > -Vth, so the threshold
* taps are crossed between them.

.subckt quantizer VDD VSS BIAS_EN BIAS_ENB IB_H IB_L VREF CLKG X1P X1N X2P X2N H HB L LB

* feed-forward adder
xadder VSS VREF X1P X1N X2P X2N YP YN adder

* threshold ladder
xladder VDD VSS BIAS_EN BIAS_ENB VREF TH TL threshold_ladder

* comparators
xhigh VDD VSS BIAS_EN BIAS_ENB IB_H CLKG YP YN TH TL H HB comparator
xlow VDD VSS BIAS_EN BIAS_ENB IB_L CLKG YP YN TL TH L LB comparator

* estimated wire loads
cwire_yp YP VSS 20f
cwire_yn YN VSS 20f
cwire_h H VSS 10f
cwire_l L VSS 10f
.ends
