.subckt detector vdd vss inp inn dum_p dum_n out ibias en_b

* bias mirror
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 20 uA reference diode

* input pair
xccp inp basep cap_cmim w=8u l=8u ; 96 fF, corner near 300 MHz with rb
xccn inn basen cap_cmim w=8u l=8u
xrbp vdd basep vss rppd w=0.5u l=19.2u ; 10 kohm, quiet against the pair, base sits 10 mV below vdd
xrbn vdd basen vss rppd w=0.5u l=19.2u
xq1 col1 basep emit1 vss npn13G2 nx=2 ; two emitters halve rb, the largest input noise
xq2 col2 basen emit2 vss npn13G2 nx=2
xrde emit1 emit2 vss rppd w=4u l=0.46u ; 30 ohm, linear to the 20 mV pair at the 100 mV tone
xie1 emit1 ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10 ; 500 uA, 0.2 V headroom at slow
xie2 emit2 ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10
xrc1 vdd col1 vss rppd w=1u l=2.5u ; 700 ohm, vbc stays below 0.4 V forward
xrc2 vdd col2 vss rppd w=1u l=2.5u

* keep-alive current
* A long always-on device holds about 1.5 uA through each pair while the mirror is off,
* because the HBT thermal node stalls the simulator at zero current.
xka1 emit1 vdd vss vss sg13_lv_nmos w=0.15u l=20u
xka2 demit1 vdd vss vss sg13_lv_nmos w=0.15u l=20u
xka3 emit3 vdd vss vss sg13_lv_nmos w=0.15u l=20u

* dummy input, loaded like the real one
xdcp dum_p dbasep cap_cmim w=8u l=8u
xdcn dum_n dbasen cap_cmim w=8u l=8u
xdrbp vdd dbasep vss rppd w=0.5u l=19.2u
xdrbn vdd dbasen vss rppd w=0.5u l=19.2u
xdq1 dcol1 dbasep demit1 vss npn13G2 nx=2
xdq2 dcol2 dbasen demit2 vss npn13G2 nx=2
xdrde demit1 demit2 vss rppd w=4u l=0.46u
xdie1 demit1 ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10
xdie2 demit2 ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10
xdrc1 vdd dcol1 vss rppd w=1u l=2.5u
xdrc2 vdd dcol2 vss rppd w=1u l=2.5u
* second stage input, matched at 8 GHz to 2.4 fF and 2 uS at the pins (tt)
xdl1 dcol1 dload1 cap_cmim w=8u l=8u
xdl2 dcol2 dload2 cap_cmim w=8u l=8u
xdr1 dload1 vss vss rppd w=1u l=1.9u ; about the base resistance of the second pair
xdr2 dload2 vss vss rppd w=1u l=1.9u
xdc1 dload1 vss cap_cmim w=4u l=4u
xdc2 dload2 vss cap_cmim w=4u l=4u

* second rf stage
* It lifts the rectifier input to about 50 mV a side at the lowest pair level,
* out of the square-law region where the baseband noise swamped the decision.
xcc3 col1 base3 cap_cmim w=8u l=8u
xcc4 col2 base4 cap_cmim w=8u l=8u
xrb3 vdd base3 vss rppd w=0.5u l=9.6u
xrb4 vdd base4 vss rppd w=0.5u l=9.6u
xq3 col3 base3 emit3 vss npn13G2 nx=1
xq4 col4 base4 emit3 vss npn13G2 nx=1
xie3 emit3 ibias vss vss sg13_lv_nmos w=45u l=0.5u ng=9 ; 450 uA
xrc3 vdd col3 vss rppd w=1u l=4.3u ; 1.2 kohm
xrc4 vdd col4 vss rppd w=1u l=4.3u

* full-wave rectifier and replica
xf1 vdd col3 rect vss sg13_lv_nmos w=8u l=0.13u ng=2 ; weak inversion at 2.5 uA
xf2 vdd col4 rect vss sg13_lv_nmos w=8u l=0.13u ng=2
xft rect ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 ; long for low noise current
xcrect rect vss cap_cmim w=7u l=7u ; 16 GHz ripple
xrm1 col3 mid vss rppd w=1u l=15u ; 4 kohm, quiet against the followers
xrm2 col4 mid vss rppd w=1u l=15u
xf3 vdd mid ref vss sg13_lv_nmos w=8u l=0.13u ng=2
xf4 vdd mid ref vss sg13_lv_nmos w=8u l=0.13u ng=2
xfrt ref ibias vss vss sg13_lv_nmos w=2u l=2u ng=1
xcref ref vss cap_cmim w=7u l=7u

* pmos bias
xpbs pbias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xpbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* output stage
xt2 tail2 pbias vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ; 240 uA
xg2a drain2a rect tail2 vdd sg13_lv_pmos w=120u l=0.5u ng=24 ; weak inversion, 0.5 um against flicker noise
xg2b out ref tail2 vdd sg13_lv_pmos w=120u l=0.5u ng=24
xm2a drain2a drain2a vss vss sg13_lv_nmos w=30u l=1u ng=6 ; saturated down to 0.25 V at slow
xm2b out drain2a vss vss sg13_lv_nmos w=30u l=1u ng=6

* output load
* A divider sets the idle level, because a diode there would add its own 1/gm to the output resistance.
xrsw vdd en_b divider vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; opens the divider when disabled
xrtop divider out vss rppd w=1u l=120u ; 31 kohm plus the switch
xrbot out vss vss rppd w=1u l=40u ; 10.4 kohm, 7.8 kohm at the output and a quarter of vdd idle

* wire estimates
cw1 col1 vss 3f
cw2 col2 vss 3f
cw3 dcol1 vss 3f
cw4 dcol2 vss 3f
cw6 col3 vss 3f
cw7 col4 vss 3f
cw5 out vss 5f

.ends detector
