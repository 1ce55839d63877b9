.subckt samplehold in samp_i samp_i_b samp_q samp_q_b hold_i hold_q vdd vss

* i sample
xni in samp_i hold_i vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide because vgs is only 0.7 V at slow
xpi in samp_i_b hold_i vdd sg13_lv_pmos w=2u l=0.13u ng=1
xci hold_i vss cap_cmim w=25.8u l=25.8u ; 1 pF

* q sample
xnq in samp_q hold_q vss sg13_lv_nmos w=16u l=0.13u ng=4
xpq in samp_q_b hold_q vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcq hold_q vss cap_cmim w=25.8u l=25.8u

* wire estimates
cwi hold_i vss 5f
cwq hold_q vss 5f

.ends samplehold
