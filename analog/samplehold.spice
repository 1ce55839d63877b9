.subckt samplehold in samp_i samp_i_b samp_q samp_q_b hold_i hold_q vdd vss

* switch gate drive
* The select edges of the two holds coincide, so each switch turns on through
* 10 kohm and off through a pull-down. One hold then opens before the other closes.
xrgi samp_i gate_i vss rppd w=0.5u l=19.2u ; 10 kohm, about 0.4 ns against the switch gate
xdgi gate_i samp_i_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrgq samp_q gate_q vss rppd w=0.5u l=19.2u
xdgq gate_q samp_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* i sample
xni in gate_i hold_i vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide because vgs is only 0.7 V at slow
xpi in samp_i_b hold_i vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdi hold_i samp_i_b hold_i vss sg13_lv_nmos w=8u l=0.13u ng=2 ; half-size dummy takes back the channel charge
xci hold_i vss cap_cmim w=25.8u l=25.8u ; 1 pF

* q sample
xnq in gate_q hold_q vss sg13_lv_nmos w=16u l=0.13u ng=4
xpq in samp_q_b hold_q vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdq hold_q samp_q_b hold_q vss sg13_lv_nmos w=8u l=0.13u ng=2
xcq hold_q vss cap_cmim w=25.8u l=25.8u

* wire estimates
cwi hold_i vss 5f
cwq hold_q vss 5f

.ends samplehold
