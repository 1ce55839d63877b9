.subckt mux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n vss

* i phase
xip ip mux_i det_p vss sg13_lv_nmos w=10u l=0.13u ng=4 ; about 160 ohm at slow, 0.3 V common mode
xin in mux_i det_n vss sg13_lv_nmos w=10u l=0.13u ng=4
xqp_dummy qp mux_i dum_p vss sg13_lv_nmos w=10u l=0.13u ng=4
xqn_dummy qn mux_i dum_n vss sg13_lv_nmos w=10u l=0.13u ng=4

* q phase
xqp qp mux_q det_p vss sg13_lv_nmos w=10u l=0.13u ng=4
xqn qn mux_q det_n vss sg13_lv_nmos w=10u l=0.13u ng=4
xip_dummy ip mux_q dum_p vss sg13_lv_nmos w=10u l=0.13u ng=4
xin_dummy in mux_q dum_n vss sg13_lv_nmos w=10u l=0.13u ng=4


.ends mux
