.subckt filter ifp ifn ip in qp qn gate type2 type2_b vss vdd

* branch 1
xr1 a1 t1 vss rppd w=12u l=0.5u ; small share keeps the midpoint lag low
xm10 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 8 instances, each draws its own mismatch
xm11 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xm12 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xm13 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xm14 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xm15 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xm16 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xm17 t1 gate ip vss sg13_lv_nmos w=8u l=0.13u ng=2
xc1 a1 qp cap_cmim w=11.5u l=11.5u ; 198 fF, wrc = 1 at 8 ghz near 100 ohm
xcb1 a1 ip cap_cmim w=2.58u l=2.58u ; 10 fF, with the drawn port to tap coupling its lead cancels the triode lag

* branch 2
xr2 a2 t2 vss rppd w=12u l=0.5u
xm20 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm21 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm22 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm23 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm24 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm25 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm26 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xm27 t2 gate qp vss sg13_lv_nmos w=8u l=0.13u ng=2
xc2 a2 in cap_cmim w=11.5u l=11.5u
xcb2 a2 qp cap_cmim w=2.58u l=2.58u

* branch 3
xr3 a3 t3 vss rppd w=12u l=0.5u
xm30 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm31 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm32 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm33 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm34 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm35 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm36 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xm37 t3 gate in vss sg13_lv_nmos w=8u l=0.13u ng=2
xc3 a3 qn cap_cmim w=11.5u l=11.5u
xcb3 a3 in cap_cmim w=2.58u l=2.58u

* branch 4
xr4 a4 t4 vss rppd w=12u l=0.5u
xm40 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm41 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm42 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm43 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm44 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm45 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm46 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xm47 t4 gate qn vss sg13_lv_nmos w=8u l=0.13u ng=2
xc4 a4 ip cap_cmim w=11.5u l=11.5u
xcb4 a4 qn cap_cmim w=2.58u l=2.58u

* mode switches
xsa1 a1 vdd ifp vss sg13_lv_nmos w=40u l=0.13u ng=8 ; tied on, matches the a2 and a4 loading
xka1 a1 vss centre vss sg13_lv_nmos w=40u l=0.13u ng=8
xsa2 a2 type2 ifp vss sg13_lv_nmos w=40u l=0.13u ng=8
xka2 a2 type2_b centre vss sg13_lv_nmos w=40u l=0.13u ng=8
xsa3 a3 vdd ifn vss sg13_lv_nmos w=40u l=0.13u ng=8
xka3 a3 vss centre vss sg13_lv_nmos w=40u l=0.13u ng=8
xsa4 a4 type2 ifn vss sg13_lv_nmos w=40u l=0.13u ng=8
xka4 a4 type2_b centre vss sg13_lv_nmos w=40u l=0.13u ng=8

* centre bias
xrcp ifp centre vss rppd w=0.5u l=38u
xrcn ifn centre vss rppd w=0.5u l=38u

* gate decoupling
xcg gate vss cap_cmim w=6u l=6u

.ends filter
