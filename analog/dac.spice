.subckt dac vdd vss gate sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sel_b16 sel_b17 sel_b18 sel_b19 sel_b20 sel_b21 sel_b22 sel_b23 sel_b24 sel_b25 sel_b26 sel_b27 sel_b28 sel_b29 sel_b30 sel_b31 iref vref

* replica stack on the pin current
xml vref vref vss vss sg13_lv_nmos w=5u l=2.5u ng=1 ; moderate inversion, area for 1.2 mv sigma
xmu base base vref vss sg13_lv_nmos w=12u l=1.5u ng=1 ; lifted source like the triode, tracks it over temperature

* string
* the ibias pin feeds the top tap directly, so no tap follows vdd and no mirror adds mismatch
xroff tap0 base vss rppd w=1u l=10.46u ; puts the slow corner near code 5
xrs1 tap1 tap0 vss rppd w=2u l=0.67u ; steps under 0.18 db at every corner near its balance
xrs2 tap2 tap1 vss rppd w=2u l=0.70u
xrs3 tap3 tap2 vss rppd w=2u l=0.71u
xrs4 tap4 tap3 vss rppd w=2u l=0.73u
xrs5 tap5 tap4 vss rppd w=2u l=0.75u
xrs6 tap6 tap5 vss rppd w=2u l=0.77u
xrs7 tap7 tap6 vss rppd w=2u l=0.80u
xrs8 tap8 tap7 vss rppd w=2u l=0.81u
xrs9 tap9 tap8 vss rppd w=2u l=0.85u
xrs10 tap10 tap9 vss rppd w=2u l=0.81u
xrs11 tap11 tap10 vss rppd w=2u l=0.72u
xrs12 tap12 tap11 vss rppd w=2u l=0.74u
xrs13 tap13 tap12 vss rppd w=2u l=0.68u
xrs14 tap14 tap13 vss rppd w=2u l=0.71u
xrs15 tap15 tap14 vss rppd w=2u l=0.72u
xrs16 tap16 tap15 vss rppd w=2u l=0.74u
xrs17 tap17 tap16 vss rppd w=2u l=0.76u
xrs18 tap18 tap17 vss rppd w=2u l=0.78u
xrs19 tap19 tap18 vss rppd w=2u l=0.80u
xrs20 tap20 tap19 vss rppd w=2u l=0.82u
xrs21 tap21 tap20 vss rppd w=2u l=0.84u
xrs22 tap22 tap21 vss rppd w=2u l=0.69u
xrs23 tap23 tap22 vss rppd w=2u l=0.69u
xrs24 tap24 tap23 vss rppd w=2u l=0.71u
xrs25 tap25 tap24 vss rppd w=2u l=0.73u
xrs26 tap26 tap25 vss rppd w=2u l=0.74u
xrs27 tap27 tap26 vss rppd w=2u l=0.76u
xrs28 tap28 tap27 vss rppd w=2u l=0.78u
xrs29 tap29 tap28 vss rppd w=2u l=0.80u
xrs30 tap30 tap29 vss rppd w=2u l=0.82u
xrs31 iref tap30 vss rppd w=2u l=0.84u

* one-hot select
xp0 tap0 sel_b0 gate vdd sg13_lv_pmos w=4u l=0.13u ; taps sit above 0.75 v, so pmos alone passes them
xp1 tap1 sel_b1 gate vdd sg13_lv_pmos w=4u l=0.13u
xp2 tap2 sel_b2 gate vdd sg13_lv_pmos w=4u l=0.13u
xp3 tap3 sel_b3 gate vdd sg13_lv_pmos w=4u l=0.13u
xp4 tap4 sel_b4 gate vdd sg13_lv_pmos w=4u l=0.13u
xp5 tap5 sel_b5 gate vdd sg13_lv_pmos w=4u l=0.13u
xp6 tap6 sel_b6 gate vdd sg13_lv_pmos w=4u l=0.13u
xp7 tap7 sel_b7 gate vdd sg13_lv_pmos w=4u l=0.13u
xp8 tap8 sel_b8 gate vdd sg13_lv_pmos w=4u l=0.13u
xp9 tap9 sel_b9 gate vdd sg13_lv_pmos w=4u l=0.13u
xp10 tap10 sel_b10 gate vdd sg13_lv_pmos w=4u l=0.13u
xp11 tap11 sel_b11 gate vdd sg13_lv_pmos w=4u l=0.13u
xp12 tap12 sel_b12 gate vdd sg13_lv_pmos w=4u l=0.13u
xp13 tap13 sel_b13 gate vdd sg13_lv_pmos w=4u l=0.13u
xp14 tap14 sel_b14 gate vdd sg13_lv_pmos w=4u l=0.13u
xp15 tap15 sel_b15 gate vdd sg13_lv_pmos w=4u l=0.13u
xp16 tap16 sel_b16 gate vdd sg13_lv_pmos w=4u l=0.13u
xp17 tap17 sel_b17 gate vdd sg13_lv_pmos w=4u l=0.13u
xp18 tap18 sel_b18 gate vdd sg13_lv_pmos w=4u l=0.13u
xp19 tap19 sel_b19 gate vdd sg13_lv_pmos w=4u l=0.13u
xp20 tap20 sel_b20 gate vdd sg13_lv_pmos w=4u l=0.13u
xp21 tap21 sel_b21 gate vdd sg13_lv_pmos w=4u l=0.13u
xp22 tap22 sel_b22 gate vdd sg13_lv_pmos w=4u l=0.13u
xp23 tap23 sel_b23 gate vdd sg13_lv_pmos w=4u l=0.13u
xp24 tap24 sel_b24 gate vdd sg13_lv_pmos w=4u l=0.13u
xp25 tap25 sel_b25 gate vdd sg13_lv_pmos w=4u l=0.13u
xp26 tap26 sel_b26 gate vdd sg13_lv_pmos w=4u l=0.13u
xp27 tap27 sel_b27 gate vdd sg13_lv_pmos w=4u l=0.13u
xp28 tap28 sel_b28 gate vdd sg13_lv_pmos w=4u l=0.13u
xp29 tap29 sel_b29 gate vdd sg13_lv_pmos w=4u l=0.13u
xp30 tap30 sel_b30 gate vdd sg13_lv_pmos w=4u l=0.13u
xp31 iref sel_b31 gate vdd sg13_lv_pmos w=4u l=0.13u
.ends dac
