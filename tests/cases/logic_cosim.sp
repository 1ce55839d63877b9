ELLIQ logic through d_cosim with a behavioural comparator

* clock and reset through 50 ohm with 100 ps edges
vclk clk_src 0 PULSE(0 1.2 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 PWL(0 0 22n 0 22.1n 1.2 810n 1.2 810.1n 0 832n 0 832.1n 1.2)
rrst rst_src rst_n 50
cpin_clk clk 0 5f
cpin_rst rst_n 0 5f

* logic, bit 0 of each vector is the last node of its list
abridge_in [cmp rst_n clk] [d_cmp d_rst_n d_clk] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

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
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)

* decoded code and select
bcode code 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/1.2
bsel_count sel_count 0 v=32 - (v(sel_b0) + v(sel_b1) + v(sel_b2) + v(sel_b3) + v(sel_b4) + v(sel_b5) + v(sel_b6) +
+ v(sel_b7) + v(sel_b8) + v(sel_b9) + v(sel_b10) + v(sel_b11) + v(sel_b12) + v(sel_b13) +
+ v(sel_b14) + v(sel_b15) + v(sel_b16) + v(sel_b17) + v(sel_b18) + v(sel_b19) +
+ v(sel_b20) + v(sel_b21) + v(sel_b22) + v(sel_b23) + v(sel_b24) + v(sel_b25) +
+ v(sel_b26) + v(sel_b27) + v(sel_b28) + v(sel_b29) + v(sel_b30) + v(sel_b31))/1.2
bsel_index sel_index 0 v=496 - (1*v(sel_b1) + 2*v(sel_b2) + 3*v(sel_b3) + 4*v(sel_b4) + 5*v(sel_b5) + 6*v(sel_b6) +
+ 7*v(sel_b7) + 8*v(sel_b8) + 9*v(sel_b9) + 10*v(sel_b10) + 11*v(sel_b11) +
+ 12*v(sel_b12) + 13*v(sel_b13) + 14*v(sel_b14) + 15*v(sel_b15) + 16*v(sel_b16) +
+ 17*v(sel_b17) + 18*v(sel_b18) + 19*v(sel_b19) + 20*v(sel_b20) + 21*v(sel_b21) +
+ 22*v(sel_b22) + 23*v(sel_b23) + 24*v(sel_b24) + 25*v(sel_b25) + 26*v(sel_b26) +
+ 27*v(sel_b27) + 28*v(sel_b28) + 29*v(sel_b29) + 30*v(sel_b30) + 31*v(sel_b31))/1.2

* Behavioural comparator. Each half holds the code seen while it was sampled,
* so the rounding decision compares the mean of c and c+1 with the balance.
vbalance balance 0 PWL(0 12.3 810n 12.3 820n 12.7)
btrack_i 0 held_i i=v(samp_i)/1.2*(v(code) - v(held_i))*1m
chold_i held_i 0 1p
rleak_i held_i 0 1g
btrack_q 0 held_q i=v(samp_q)/1.2*(v(code) - v(held_q))*1m
chold_q held_q 0 1p
rleak_q held_q 0 1g
bcmp cmp_src 0 v=1.2*u((v(held_i) + v(held_q))/2 - v(balance))
rcmp cmp_src cmp 50
cpin_cmp cmp 0 5f

.control
set num_threads=1
tran 20p 1650n 0 50p
meas tran done_first when v(done)=0.6 rise=1
meas tran done_second when v(done)=0.6 rise=2
meas tran code_first find v(code) at=805n
meas tran code_second find v(code) at=1640n
meas tran code_reset find v(code) at=820n
meas tran select_count find v(sel_count) at=805n
meas tran select_index find v(sel_index) at=805n
meas tran select_index_second find v(sel_index) at=1640n
meas tran en_reset find v(en) at=820n
meas tran en_done find v(en) at=805n
meas tran type2_done find v(type2) at=805n
meas tran type2_b_done find v(type2_b) at=805n
meas tran clear_in_reset find v(clear) at=20n
meas tran clear_b_in_reset find v(clear_b) at=20n
meas tran mux_i_in_reset find v(mux_i) at=20n
meas tran az_in_reset find v(az) at=20n
meas tran az_b_in_reset find v(az_b) at=20n
meas tran clear_reset find v(clear) at=820n
meas tran mux_i_reset find v(mux_i) at=820n
meas tran az_reset find v(az) at=820n
meas tran clear_first_fall when v(clear)=0.6 fall=1
meas tran clear_b_first_rise when v(clear_b)=0.6 rise=1 td=30n
meas tran az_first_fall when v(az)=0.6 fall=1
meas tran latch_first when v(latch)=0.6 rise=1
meas tran latch_first_fall when v(latch)=0.6 fall=1
meas tran samp_q_first when v(samp_q)=0.6 rise=1
meas tran latch_sixth when v(latch)=0.6 rise=6
meas tran latch_b_first when v(latch_b)=0.6 fall=1
meas tran mux_i_first_fall when v(mux_i)=0.6 fall=1
meas tran samp_i_first when v(samp_i)=0.6 rise=1
meas tran samp_i_b_first when v(samp_i_b)=0.6 fall=1
meas tran mux_q_first when v(mux_q)=0.6 rise=1
meas tran samp_q_b_first when v(samp_q_b)=0.6 fall=1
meas tran en_b_done find v(en_b) at=805n
.endc

.end
