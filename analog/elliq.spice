.subckt elliq ifp ifn ip in qp qn ibias clk rst_n done code4 code3 code2 code1 code0 vdd vss

* filter and tuning
xfilter ifp ifn ip in qp qn gate type2 type2_b vss vdd filter
xdac vdd vss gate
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11
+ sel_b12 sel_b13 sel_b14 sel_b15 sel_b16 sel_b17 sel_b18 sel_b19 sel_b20 sel_b21 sel_b22
+ sel_b23 sel_b24 sel_b25 sel_b26 sel_b27 sel_b28 sel_b29 sel_b30 sel_b31 ip in qp qn ibias dac

* detector chain
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n vss mux
xbias vdd vss ibias en en_b idet icmp bias
xdetector vdd vss det_p det_n dum_p dum_n det_out idet en_b detector
xsamplehold det_out samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q level icmp vdd vss samplehold
xcomparator vdd vss hold_q hold_i az az_b latch latch_b cmp icmp level comparator

* wire estimates
cwire_ip ip vss 4f
cwire_in in vss 4f
cwire_qp qp vss 4f
cwire_qn qn vss 4f
cwire_gate gate vss 10f
cwire_det det_out vss 8f
cwire_cmp cmp vss 5f
cpin_clk clk vss 5f
cpin_rst rst_n vss 5f

* logic through bridges; vlnggen packs bit 0 of each vector last in the list
abridge_in [cmp rst_n clk] [d_cmp d_rst_n d_clk] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

alogic [d_cmp d_rst_n d_clk]
+ [d_clear_b d_clear d_en_b d_en d_latch_b d_latch d_az_b d_az d_samp_q_b d_samp_q d_samp_i_b d_samp_i
+ d_mux_q d_mux_i d_type2_b d_type2 d_done d_code4 d_code3 d_code2 d_code1 d_code0
+ d_sel_b31 d_sel_b30 d_sel_b29 d_sel_b28 d_sel_b27 d_sel_b26 d_sel_b25 d_sel_b24
+ d_sel_b23 d_sel_b22 d_sel_b21 d_sel_b20 d_sel_b19 d_sel_b18 d_sel_b17 d_sel_b16
+ d_sel_b15 d_sel_b14 d_sel_b13 d_sel_b12 d_sel_b11 d_sel_b10 d_sel_b9 d_sel_b8 d_sel_b7
+ d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0] elliq_logic
.model elliq_logic d_cosim simulation="build/logic/elliq_logic.so" delay=100p

abridge_out
+ [d_clear_b d_clear d_en_b d_en d_latch_b d_latch d_az_b d_az d_samp_q_b d_samp_q d_samp_i_b d_samp_i
+ d_mux_q d_mux_i d_type2_b d_type2 d_done d_code4 d_code3 d_code2 d_code1 d_code0
+ d_sel_b31 d_sel_b30 d_sel_b29 d_sel_b28 d_sel_b27 d_sel_b26 d_sel_b25 d_sel_b24
+ d_sel_b23 d_sel_b22 d_sel_b21 d_sel_b20 d_sel_b19 d_sel_b18 d_sel_b17 d_sel_b16
+ d_sel_b15 d_sel_b14 d_sel_b13 d_sel_b12 d_sel_b11 d_sel_b10 d_sel_b9 d_sel_b8 d_sel_b7
+ d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0]
+ [clear_b clear en_b en latch_b latch az_b az samp_q_b samp_q samp_i_b samp_i mux_q mux_i type2_b type2
+ done code4 code3 code2 code1 code0 sel_b31 sel_b30 sel_b29 sel_b28 sel_b27 sel_b26
+ sel_b25 sel_b24 sel_b23 sel_b22 sel_b21 sel_b20 sel_b19 sel_b18 sel_b17 sel_b16 sel_b15
+ sel_b14 sel_b13 sel_b12 sel_b11 sel_b10 sel_b9 sel_b8 sel_b7 sel_b6 sel_b5 sel_b4 sel_b3
+ sel_b2 sel_b1 sel_b0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends elliq
