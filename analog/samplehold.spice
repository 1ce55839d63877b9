.subckt samplehold in samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q level ibias vdd vss

* integrating resistors
* With the detector's output and the 2 pF hold each gives a time constant near 56 ns at tt
* (47 ns at fast, 67 ns at slow), so a hold reaches 0.71 of a step in a 70 ns phase. The
* longer integration weights the phase more evenly and takes 5 to 6 % off the decision noise
* that 12 kohm gave.
* Each hold has its own resistor, because the I switch opens on the edge where the Q switch
* closes, and a shared node handed the opening switch's kick to the Q hold.
xrint in integ_i vss rppd w=1u l=80.5u ; 21 kohm
xrinq in integ_q vss rppd w=1u l=80.5u

* switch gate drive
* The select edges of the two holds coincide, so each switch turns on through
* 10 kohm and off through a pull-down or pull-up. One hold then opens before the
* other closes.
xrgi samp_i gate_i vss rppd w=0.5u l=19.2u ; 10 kohm, about 0.4 ns against the switch gate
xdgi gate_i samp_i_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrgq samp_q gate_q vss rppd w=0.5u l=19.2u
xdgq gate_q samp_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrpi samp_i_b gate_pi vss rppd w=0.5u l=19.2u
xupi gate_pi samp_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrpq samp_q_b gate_pq vss rppd w=0.5u l=19.2u
xupq gate_pq samp_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* i sample
* Half-size dummies on both sides of each switch half take back its channel charge.
xni integ_i gate_i hold_i vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide because vgs is only 0.7 V at slow
xpi integ_i gate_pi hold_i vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; carries the switch when the holds pass 0.55 V at slow
xdi hold_i samp_i_b hold_i vss sg13_lv_nmos w=8u l=0.13u ng=2
xdpi hold_i samp_i hold_i vdd sg13_lv_pmos w=4u l=0.13u ng=1
xei integ_i samp_i_b integ_i vss sg13_lv_nmos w=8u l=0.13u ng=2
xepi integ_i samp_i integ_i vdd sg13_lv_pmos w=4u l=0.13u ng=1
xci hold_i vss cap_cmim w=36.5u l=36.5u ; 2 pF

* q sample
xnq integ_q gate_q hold_q vss sg13_lv_nmos w=16u l=0.13u ng=4
xpq integ_q gate_pq hold_q vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdq hold_q samp_q_b hold_q vss sg13_lv_nmos w=8u l=0.13u ng=2
xdpq hold_q samp_q hold_q vdd sg13_lv_pmos w=4u l=0.13u ng=1
xeq integ_q samp_q_b integ_q vss sg13_lv_nmos w=8u l=0.13u ng=2
xepq integ_q samp_q integ_q vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcq hold_q vss cap_cmim w=36.5u l=36.5u

* clear
* The holds are shorted together and onto a copy of the detector output, so each phase
* starts at the detector output's own level. A connecting hold then draws almost no
* current from the detector output, whose recent load would otherwise differ between
* the I phase (after the clear) and the Q phase (after the I phase).
xken hold_i clear hold_q vss sg13_lv_nmos w=32u l=0.13u ng=8 ; about 2 kohm at 0.55 V, 1.08 V and -20 C
xkep hold_i clear_b hold_q vdd sg13_lv_pmos w=32u l=0.13u ng=8
xki hold_i clear level vss sg13_lv_nmos w=16u l=0.13u ng=4
xkpi hold_i clear_b level vdd sg13_lv_pmos w=16u l=0.13u ng=4
xkq hold_q clear level vss sg13_lv_nmos w=16u l=0.13u ng=4
xkpq hold_q clear_b level vdd sg13_lv_pmos w=16u l=0.13u ng=4
xkdi hold_i clear_b hold_i vss sg13_lv_nmos w=8u l=0.13u ng=2 ; half-size dummies
xkdq hold_q clear_b hold_q vss sg13_lv_nmos w=8u l=0.13u ng=2
xkpdi hold_i clear hold_i vdd sg13_lv_pmos w=8u l=0.13u ng=2
xkpdq hold_q clear hold_q vdd sg13_lv_pmos w=8u l=0.13u ng=2

* level follower
* An nmos and a pmos pair in parallel follow the detector output from 0.25 to 0.8 V
* at 1.08 V. Its offset only moves the level of both holds and both comparator caps.
xlpt ptail ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 5 uA from the comparator's bias diode
xlp1 pmirror in ptail ptail sg13_lv_pmos w=8u l=1u ng=2 ; own well, no body effect
xlp2 level level ptail ptail sg13_lv_pmos w=8u l=1u ng=2
xlpm1 pmirror pmirror vss vss sg13_lv_nmos w=2u l=1u ng=1
xlpm2 level pmirror vss vss sg13_lv_nmos w=2u l=1u ng=1
xlnb nbias ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 5 uA
xlnd nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
xlnt ntail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
xln1 nmirror in ntail vss sg13_lv_nmos w=8u l=1u ng=2
xln2 level level ntail vss sg13_lv_nmos w=8u l=1u ng=2
xlnm1 nmirror nmirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xlnm2 level nmirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* wire estimates
cwi hold_i vss 5f
cwq hold_q vss 5f
cwinti integ_i vss 3f
cwintq integ_q vss 3f
cwl level vss 5f

.ends samplehold
