.subckt mux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n vss

* i phase
* 20 um switches about halve their noise power at the detector input against 10 um.
* Wider ones load the pins faster than they take noise away.
xip ip mux_i det_p vss sg13_lv_nmos w=20u l=0.13u ng=8 ; about 80 ohm at slow, 0.3 V common mode
xin in mux_i det_n vss sg13_lv_nmos w=20u l=0.13u ng=8
xqp_dummy qp mux_i dum_p vss sg13_lv_nmos w=20u l=0.13u ng=8
xqn_dummy qn mux_i dum_n vss sg13_lv_nmos w=20u l=0.13u ng=8

* q phase
xqp qp mux_q det_p vss sg13_lv_nmos w=20u l=0.13u ng=8
xqn qn mux_q det_n vss sg13_lv_nmos w=20u l=0.13u ng=8
xip_dummy ip mux_q dum_p vss sg13_lv_nmos w=20u l=0.13u ng=8
xin_dummy in mux_q dum_n vss sg13_lv_nmos w=20u l=0.13u ng=8


.ends mux
