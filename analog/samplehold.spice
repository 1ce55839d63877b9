.subckt samplehold in samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q vdd vss

* integrating resistor
* With the detector's 8 kohm and the 2 pF hold it gives a time constant near 45 ns, so each
* hold weights its whole phase nearly evenly and still reaches 0.8 of a step in a 70 ns phase.
xrint in integ vss rppd w=1u l=46u ; 12 kohm

* switch gate drive
* The select edges of the two holds coincide, so each switch turns on through
* 10 kohm and off through a pull-down or pull-up. One hold then opens before the
* other closes, and no charge passes from one hold to the other through integ.
xrgi samp_i gate_i vss rppd w=0.5u l=19.2u ; 10 kohm, about 0.4 ns against the switch gate
xdgi gate_i samp_i_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrgq samp_q gate_q vss rppd w=0.5u l=19.2u
xdgq gate_q samp_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrpi samp_i_b gate_pi vss rppd w=0.5u l=19.2u
xupi gate_pi samp_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrpq samp_q_b gate_pq vss rppd w=0.5u l=19.2u
xupq gate_pq samp_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* i sample
xni integ gate_i hold_i vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide because vgs is only 0.7 V at slow
xpi integ gate_pi hold_i vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; carries the switch when the holds pass 0.55 V at slow
xdi hold_i samp_i_b hold_i vss sg13_lv_nmos w=8u l=0.13u ng=2 ; half-size dummy takes back the channel charge
xci hold_i vss cap_cmim w=36.5u l=36.5u ; 2 pF

* q sample
xnq integ gate_q hold_q vss sg13_lv_nmos w=16u l=0.13u ng=4
xpq integ gate_pq hold_q vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdq hold_q samp_q_b hold_q vss sg13_lv_nmos w=8u l=0.13u ng=2
xcq hold_q vss cap_cmim w=36.5u l=36.5u

* clear
* Both holds are cleared to ground, where an nmos keeps its full gate drive at the
* low supply, so they start every decision equal whatever level the last one left.
xki hold_i clear vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xkq hold_q clear vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xkdi hold_i clear_b hold_i vss sg13_lv_nmos w=8u l=0.13u ng=2 ; half-size dummies
xkdq hold_q clear_b hold_q vss sg13_lv_nmos w=8u l=0.13u ng=2

* wire estimates
cwi hold_i vss 5f
cwq hold_q vss 5f
cwint integ vss 3f

.ends samplehold
