.subckt comparator vdd vss inp inn az az_b latch latch_b out ibias

* bias
xpd ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA pulled by the bias cell
xpr vref ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA
xnr vref vref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; latch common mode near 0.65 V

* input switches
* The detector output falls with amplitude, so hold_q (inn) drives the side that sets out high.
* Both gates swap between a pair of equal switches at the end of auto-zero, so each hold sees the same charge.
xsa1 inn az gate_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsa2 inn az_b gate_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb1 inn az gate_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb2 inp az_b gate_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* preamp
xpt ptail ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; 200 uA
xpa pre_a gate_a ptail vdd sg13_lv_pmos w=10u l=0.25u ng=4
xpb pre_b gate_b ptail vdd sg13_lv_pmos w=10u l=0.25u ng=4
xra pre_a vss vss rppd w=1u l=18.5u ; 5 kohm, gain near 9
xrb pre_b vss vss rppd w=1u l=18.5u

* output offset storage
xcosp pre_b latch_p cap_cmim w=12u l=12u ; 216 fF, large against the latch gates
xcosn pre_a latch_n cap_cmim w=12u l=12u
xazp latch_p az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xazn latch_n az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* strongarm latch
xlt stail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xl1 node_p latch_p stail vss sg13_lv_nmos w=4u l=0.5u ng=2 ; large for low offset
xl2 node_n latch_n stail vss sg13_lv_nmos w=4u l=0.5u ng=2
xl3 on op node_p vss sg13_lv_nmos w=2u l=0.13u ng=1
xl4 op on node_n vss sg13_lv_nmos w=2u l=0.13u ng=1
xl5 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl6 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr1 on latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2 op latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr3 node_p latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr4 node_n latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sr latch
xs1 set_q on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 set_q reset_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs3 set_q on s_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xs4 s_mid reset_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs5 reset_q op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs6 reset_q set_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs7 reset_q op r_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xs8 r_mid set_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output buffer
xo1 out reset_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2 out reset_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire estimates
cwp latch_p vss 2f
cwn latch_n vss 2f
cwo out vss 5f

.ends comparator
