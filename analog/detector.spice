.subckt detector vdd vss inp inn dum_p dum_n out ibias en_b

* bias mirror
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 20 uA reference diode

* local enable
xenp en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenn en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pmos reference
xpbs pbias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xpbd pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* ptat current
* Two widlar cells in cascade, each a unit npn13G2 against eight, so the second
* runs on a reference that already rises with temperature and its output is
* within a few percent of proportional to absolute temperature at every corner.
* Self-heating is left out of these devices, because it carries a few microwatts
* here and its thermal node stopped the operating point at the slow corner.
xpw1 ref1 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; 20 uA
xqa1 ref1 ref1 vss vss npn13G2 nx=1 selft=0
xqb1 ptat1 ref1 emit_w1 vss npn13G2 nx=8 selft=0
xrw1 emit_w1 vss vss rppd w=1u l=27u
xka_w1 ref1 vss vdd vdd sg13_lv_pmos w=0.15u l=80u
xpd1 ptat1 ptat1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xoff1 ptat1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpw2 ref2 ptat1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xqa2 ref2 ref2 vss vss npn13G2 nx=1 selft=0
xqb2 ptat ref2 emit_w2 vss npn13G2 nx=8 selft=0
xrw2 emit_w2 vss vss rppd w=1u l=20u
xka_w2 ref2 vss vdd vdd sg13_lv_pmos w=0.15u l=80u
xpd2 ptat ptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 11 uA at tt
xoff2 ptat en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* base level
* The bases sit on vdd through 5 kohm until a vbe and an nmos threshold above
* ground take over. That happens hot and at the high supply, where the tails
* have room to spare, so the collectors keep their base-collector junctions
* within about 0.35 V forward at 1.08 V and 85 C, while at 1.08 V and -20 C
* the bases stay near vdd for the tails.
xbsw base_feed en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrbf base_feed vbase vss rppd w=1u l=19.2u
xka_b vbase vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xqcl vbase vbase clamp vss npn13G2 nx=1 selft=0
xncl clamp clamp vss vss sg13_lv_nmos w=1.5u l=1u ng=1
xcbl vbase vss cap_cmim w=12u l=12u

* rf tail reference
xpnt ntail ptat vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmnt ntail ntail vss vss sg13_lv_nmos w=2u l=1u ng=1
xntoff ntail en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* input pair
xccp inp basep cap_cmim w=11u l=11u ; 180 fF, most of the pin signal reaches the base
xccn inn basen cap_cmim w=11u l=11u
xrbp vbase basep vss rppd w=0.5u l=19.2u
xrbn vbase basen vss rppd w=0.5u l=19.2u
xq1 col1 basep emit1 vss npn13G2 nx=2
xq2 col2 basen emit2 vss npn13G2 nx=2
xrde emit1 emit2 vss rppd w=24u l=0.46u ; 5 ohm, the input pair's re linearizes it
xie1 emit1 ntail vss vss sg13_lv_nmos w=52u l=1u ng=10 ; 600 uA at tt
xie2 emit2 ntail vss vss sg13_lv_nmos w=52u l=1u ng=10
xrc1 vdd col1 vss rppd w=1u l=2.5u ; 700 ohm
xrc2 vdd col2 vss rppd w=1u l=2.5u

* keep-alive current
xka1 emit1 vdd vss vss sg13_lv_nmos w=0.15u l=20u
xka3 emit3 vdd vss vss sg13_lv_nmos w=0.15u l=20u

* dummy input
* A passive copy of the input's differential admittance at 8 GHz (about 30 fF
* and 0.7 mS a side), so the parked pair is loaded like the selected one.
xdcp dum_p dbasep cap_cmim w=8u l=8u
xdcn dum_n dbasen cap_cmim w=8u l=8u
xdrbp vbase dbasep vss rppd w=0.5u l=19.2u
xdrbn vbase dbasen vss rppd w=0.5u l=19.2u
xdr dbasep dmid vss rppd w=2u l=5u
xdc dmid dbasen cap_cmim w=4.1u l=4.1u
xdgp dbasep vss cap_cmim w=2.2u l=2.2u ; common-mode part of the pair's input
xdgn dbasen vss cap_cmim w=2.2u l=2.2u

* second rf stage
xcc3 col1 base3 cap_cmim w=12u l=12u
xcc4 col2 base4 cap_cmim w=12u l=12u
xrb3 vbase base3 vss rppd w=0.5u l=9.6u
xrb4 vbase base4 vss rppd w=0.5u l=9.6u
xq3 col3 base3 emit3 vss npn13G2 nx=1
xq4 col4 base4 emit3 vss npn13G2 nx=1
xie3 emit3 ntail vss vss sg13_lv_nmos w=68u l=1u ng=12 ; 800 uA at tt
xrc3 vdd col3 vss rppd w=1u l=3.2u ; 900 ohm
xrc4 vdd col4 vss rppd w=1u l=3.2u

* full-wave rectifier and replica
xf1 vdd col3 rect vss sg13_lv_nmos w=4u l=0.13u ng=1 ; narrow against the collector load at 8 GHz
xf2 vdd col4 rect vss sg13_lv_nmos w=4u l=0.13u ng=1
xft rect ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ; long for low noise current
xcrect rect vss cap_cmim w=7u l=7u ; 16 GHz ripple
xrm1 col3 mid vss rppd w=1u l=15u ; 4 kohm, quiet against the followers
xrm2 col4 mid vss rppd w=1u l=15u
xf3 vdd mid ref vss sg13_lv_nmos w=4u l=0.13u ng=1
xf4 vdd mid ref vss sg13_lv_nmos w=4u l=0.13u ng=1
xfrt ref ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcref ref vss cap_cmim w=7u l=7u

* output stage
xt2a tail2a ptat vdd vdd sg13_lv_pmos w=48u l=1u ng=12 ; 125 uA a side at tt
xt2b tail2b ptat vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xrs2 tail2a tail2b vss rppd w=1u l=0.5u
xg2a drain2a rect tail2a vdd sg13_lv_pmos w=120u l=0.5u ng=24
xg2b out ref tail2b vdd sg13_lv_pmos w=120u l=0.5u ng=24
xm2a drain2a drain2a vss vss sg13_lv_nmos w=30u l=1u ng=6
xm2b out drain2a vss vss sg13_lv_nmos w=30u l=1u ng=6

* output load
* A divider sets the idle level, because a diode there would add its own 1/gm to the output resistance.
xrsw vdd en_b divider vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; opens the divider when disabled
xrtop divider out vss rppd w=1u l=120u
xrbot out vss vss rppd w=1u l=40u

* wire estimates
cw1 col1 vss 3f
cw2 col2 vss 3f
cw6 col3 vss 3f
cw7 col4 vss 3f
cw5 out vss 5f

.ends detector
