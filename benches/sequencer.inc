* Sequencer in d_cosim between kit buffers
* Expects nodes vdd, en_in, clkg, high, low; drives bias_en, int_hold, valid, code1, code0.
* Verilator is two-state and ignores an UNKNOWN input, so the bridges have one threshold.

.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq_in [low high en_in clkg] [low_d high_d en_d clkg_d] seq_in

* Vectors run from the most significant bit: din[3:0] = {l, h, en, clk} and
* dout[4:0] = {valid, code[1:0], int_hold, bias_en}.
.model seq_logic d_cosim simulation="$ROOT/build/cosim/breve_seq_cosim.so" delay=300p
aseq [low_d high_d en_d clkg_d] [valid_d code1_d code0_d int_hold_d bias_en_d] seq_logic

.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
aseq_out [valid_d code1_d code0_d int_hold_d bias_en_d]
+ [valid_drive code1_drive code0_drive int_hold_drive bias_en_drive] seq_out

* output and control buffers
xbuf_valid valid_drive 0 0 vdd vdd valid sky130_fd_sc_hd__buf_1
xbuf_code1 code1_drive 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf_code0 code0_drive 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbuf_hold int_hold_drive 0 0 vdd vdd int_hold sky130_fd_sc_hd__buf_2
xbuf_bias bias_en_drive 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* pin loads
cvalid valid 0 50f
ccode1 code1 0 50f
ccode0 code0 0 50f
