.subckt detector vdd vss inp inn dum_p dum_n out ibias en_b

* bias mirror
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 20 uA reference diode

* transconductor
xccp inp basep cap_cmim w=8u l=8u ; 96 fF, corner near 300 MHz with rb
xccn inn basen cap_cmim w=8u l=8u
xrbp vdd basep vss rppd w=0.5u l=9.6u ; 5 kohm, base sits a few mV below vdd
xrbn vdd basen vss rppd w=0.5u l=9.6u
xq1 col1 basep emit1 vss npn13G2 nx=1
xq2 col2 basen emit2 vss npn13G2 nx=1
xrde emit1 emit2 vss rppd w=2u l=0.64u ; 100 ohm, near 2 re, gain at 8 GHz against linearity
xie1 emit1 ibias vss vss sg13_lv_nmos w=35u l=0.5u ng=7 ; 350 uA, 0.2 V headroom at slow
xie2 emit2 ibias vss vss sg13_lv_nmos w=35u l=0.5u ng=7
xrc1 vdd col1 vss rppd w=1u l=3.6u ; 1 kohm, vbc stays below 0.4 V forward
xrc2 vdd col2 vss rppd w=1u l=3.6u

* keep-alive current
* A long always-on device holds about 1.5 uA through each pair while the mirror is off,
* because the HBT thermal node stalls the simulator at zero current.
xka1 emit1 vdd vss vss sg13_lv_nmos w=0.15u l=20u
xka2 demit1 vdd vss vss sg13_lv_nmos w=0.15u l=20u

* dummy input, loaded like the real one
xdcp dum_p dbasep cap_cmim w=8u l=8u
xdcn dum_n dbasen cap_cmim w=8u l=8u
xdrbp vdd dbasep vss rppd w=0.5u l=9.6u
xdrbn vdd dbasen vss rppd w=0.5u l=9.6u
xdq1 dcol1 dbasep demit1 vss npn13G2 nx=1
xdq2 dcol2 dbasen demit2 vss npn13G2 nx=1
xdrde demit1 demit2 vss rppd w=2u l=0.64u
xdie1 demit1 ibias vss vss sg13_lv_nmos w=35u l=0.5u ng=7
xdie2 demit2 ibias vss vss sg13_lv_nmos w=35u l=0.5u ng=7
xdrc1 vdd dcol1 vss rppd w=1u l=3.6u
xdrc2 vdd dcol2 vss rppd w=1u l=3.6u
xdf1 vdd dcol1 dsrc vss sg13_lv_nmos w=4u l=0.13u ng=1 ; rectifier gate load
xdf2 vdd dcol2 dsrc vss sg13_lv_nmos w=4u l=0.13u ng=1
xdft dsrc ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xdrm1 dcol1 dmid vss rppd w=0.5u l=38u
xdrm2 dcol2 dmid vss rppd w=0.5u l=38u

* full-wave rectifier and replica
xf1 vdd col1 rect vss sg13_lv_nmos w=4u l=0.13u ng=1 ; weak inversion at 2.5 uA, light collector load
xf2 vdd col2 rect vss sg13_lv_nmos w=4u l=0.13u ng=1
xft rect ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xcrect rect vss cap_cmim w=7u l=7u ; 16 GHz ripple
xrm1 col1 mid vss rppd w=0.5u l=38u ; 20 kohm, collector midpoint
xrm2 col2 mid vss rppd w=0.5u l=38u
xf3 vdd mid ref vss sg13_lv_nmos w=4u l=0.13u ng=1
xf4 vdd mid ref vss sg13_lv_nmos w=4u l=0.13u ng=1
xfrt ref ibias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xcref ref vss cap_cmim w=7u l=7u

* pmos bias
xpbs pbias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xpbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* first gain stage
xt1 tail1 pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 80 uA
xg1a stage1a rect tail1 vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; weak inversion
xg1b stage1b ref tail1 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xr1a stage1a vss vss rppd w=0.5u l=13.3u ; 7 kohm
xr1b stage1b vss vss rppd w=0.5u l=13.3u

* output stage
* The output falls as the amplitude rises, so the comparator takes hold_q on its positive side.
xt2 tail2 pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; 200 uA
xg2a drain2a stage1a tail2 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xg2b out stage1b tail2 vdd sg13_lv_pmos w=40u l=0.13u ng=8
xm2a drain2a drain2a vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xm2b out drain2a vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* output load
* A divider sets the idle level, because a diode there would add its own 1/gm to the output resistance.
xrsw vdd en_b divider vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; opens the divider when disabled
xrtop divider out vss rppd w=1u l=28.4u ; 7.4 kohm plus the switch, with the lower leg 3.5 kohm and 0.55 V idle
xrbot out vss vss rppd w=1u l=24.6u ; 6.5 kohm

* wire estimates
cw1 col1 vss 3f
cw2 col2 vss 3f
cw3 dcol1 vss 3f
cw4 dcol2 vss 3f
cw5 out vss 5f

.ends detector
