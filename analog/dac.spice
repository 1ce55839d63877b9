.subckt dac vdd vss gate sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sel_b16 sel_b17 sel_b18 sel_b19 sel_b20 sel_b21 sel_b22 sel_b23 sel_b24 sel_b25 sel_b26 sel_b27 sel_b28 sel_b29 sel_b30 sel_b31 ip in qp qn nbias

* common-mode sense of the i ports, same load on q
* Only the I ports take the sense's net current. In Type-I the Q ports reach the IF
* common mode through the filter's centre resistors alone, where a few microamps
* would move the balance by two codes once the mixers are open.
xsense_ip ip sense vss rppd w=1u l=9.6u ; 2.5 kohm, five times the heaviest mixer load
xsense_in in sense vss rppd w=1u l=9.6u
xload_qp qp qload vss rppd w=1u l=9.6u
xload_qn qn qload vss rppd w=1u l=9.6u
xcsense sense vss cap_cmim w=26u l=26u ; 1 pf holds the replica source while the gate charges

* replica of the triode
xrep0 base base sense vss sg13_lv_nmos w=4u l=0.13u ng=1 ; triode finger, 7.3 ua/um follows its mobility over temperature
xrep1 base base sense vss sg13_lv_nmos w=4u l=0.13u ng=1
xrep2 base base sense vss sg13_lv_nmos w=4u l=0.13u ng=1

* sink returns the replica and string current
xsink0 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1 ; 10 ua a unit, like the reference diode
xsink1 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink2 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink3 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink4 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink5 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink6 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink7 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1
xsink8 sense nbias vss vss sg13_lv_nmos w=8u l=4u ng=1

* replica feed, through the offset resistor
xnfeed0 feedcas nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; narrow, so the feed rises with temperature
xnfeed1 feedcas nbias vss vss sg13_lv_nmos w=4u l=4u ng=1
xcfeed feedgate base feedcas vss sg13_lv_nmos w=8u l=0.5u ng=1 ; cascode on the replica gate holds the mirror off the supply
xpfeedref feedgate feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed0 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10 ; 10 x 8.8 ua, weak inversion keeps it saturated with 0.15 v at the slow corner
xpfeed1 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed2 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed3 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed4 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed5 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed6 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed7 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed8 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10
xpfeed9 tap0 feedgate vdd vdd sg13_lv_pmos w=100u l=4u ng=10

* string feed
* Wide devices in weak inversion keep the string current within 0.2 %/mV with 70 mV
* across the feed, which is all that the slow corner at -20 C leaves above the top tap.
xnstring0 stringcas nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 8.8 ua
xnstring1 stringcas nbias vss vss sg13_lv_nmos w=4u l=4u ng=1
xcstring stringgate base stringcas vss sg13_lv_nmos w=8u l=0.5u ng=1
* The cascodes take their gate from the replica, so a weak pull-up starts the feeds.
xstart base vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; 0.1 to 0.3 ua
xpstringref stringgate stringgate vdd vdd sg13_lv_pmos w=400u l=1u ng=40
xpstring top stringgate vdd vdd sg13_lv_pmos w=150u l=1u ng=15 ; 3.3 ua keeps 20 kohm at res bcs

* string
xroff tap0 base vss rppd w=4u l=5.55u ; 370 ohm on the feed current lifts tap0 30 mv at low impedance
xrs1 tap1 tap0 vss rppd w=2u l=4.27u ; steps grow toward the top, where the balance slope is lowest
xrs2 tap2 tap1 vss rppd w=2u l=4.32u
xrs3 tap3 tap2 vss rppd w=2u l=4.35u
xrs4 tap4 tap3 vss rppd w=2u l=4.38u
xrs5 tap5 tap4 vss rppd w=2u l=4.42u
xrs6 tap6 tap5 vss rppd w=2u l=4.46u
xrs7 tap7 tap6 vss rppd w=2u l=4.50u
xrs8 tap8 tap7 vss rppd w=2u l=4.55u
xrs9 tap9 tap8 vss rppd w=2u l=4.58u
xrs10 tap10 tap9 vss rppd w=2u l=4.64u
xrs11 tap11 tap10 vss rppd w=2u l=4.70u
xrs12 tap12 tap11 vss rppd w=2u l=4.76u
xrs13 tap13 tap12 vss rppd w=2u l=4.83u
xrs14 tap14 tap13 vss rppd w=2u l=4.91u
xrs15 tap15 tap14 vss rppd w=2u l=4.99u
xrs16 tap16 tap15 vss rppd w=2u l=5.13u
xrs17 tap17 tap16 vss rppd w=2u l=5.30u
xrs18 tap18 tap17 vss rppd w=2u l=5.48u
xrs19 tap19 tap18 vss rppd w=2u l=5.65u
xrs20 tap20 tap19 vss rppd w=2u l=5.85u
xrs21 tap21 tap20 vss rppd w=2u l=6.05u
xrs22 tap22 tap21 vss rppd w=2u l=6.28u
xrs23 tap23 tap22 vss rppd w=2u l=6.52u
xrs24 tap24 tap23 vss rppd w=2u l=6.70u
xrs25 tap25 tap24 vss rppd w=2u l=6.89u
xrs26 tap26 tap25 vss rppd w=2u l=7.11u
xrs27 tap27 tap26 vss rppd w=2u l=7.32u
xrs28 tap28 tap27 vss rppd w=2u l=7.56u
xrs29 tap29 tap28 vss rppd w=2u l=7.80u
xrs30 tap30 tap29 vss rppd w=2u l=8.07u
xrs31 top tap30 vss rppd w=2u l=8.35u

* one-hot select
xsel0 tap0 sel_b0 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; taps sit above 0.75 v, so pmos alone passes them
xsel1 tap1 sel_b1 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel2 tap2 sel_b2 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel3 tap3 sel_b3 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel4 tap4 sel_b4 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel5 tap5 sel_b5 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel6 tap6 sel_b6 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel7 tap7 sel_b7 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel8 tap8 sel_b8 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel9 tap9 sel_b9 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel10 tap10 sel_b10 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel11 tap11 sel_b11 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel12 tap12 sel_b12 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel13 tap13 sel_b13 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel14 tap14 sel_b14 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel15 tap15 sel_b15 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel16 tap16 sel_b16 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel17 tap17 sel_b17 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel18 tap18 sel_b18 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel19 tap19 sel_b19 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel20 tap20 sel_b20 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel21 tap21 sel_b21 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel22 tap22 sel_b22 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel23 tap23 sel_b23 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel24 tap24 sel_b24 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel25 tap25 sel_b25 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel26 tap26 sel_b26 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel27 tap27 sel_b27 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel28 tap28 sel_b28 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel29 tap29 sel_b29 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel30 tap30 sel_b30 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsel31 top sel_b31 gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends dac
