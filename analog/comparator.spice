.subckt comparator vdd vss inp inn az az_b latch latch_b out ibias reference

* bias
xpd ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 10 uA pulled by the bias cell
xpr vref ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 10 uA
xnr vref vref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; reset level near 0.7 V and second stage bias

* gate level
* The gates work near 0.4 V whatever the hold level, because the pmos pair loses its gain
* above 0.55 V at slow, and at the 100 mV tone the holds reach 0.75 V.
xpv gate_bias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 10 uA
xrv gate_bias vss vss rppd w=0.5u l=70u ; 36 kohm
xcv gate_bias vss cap_cmim w=25.8u l=25.8u ; 1 pF

* input switches and series caps
* The detector output rises with amplitude, so hold_i (inn) drives the side that sets out high.
* During auto-zero the gates sit on gate_bias and the cap tops on the reference, the samplehold's
* follower copy of the detector output, which the caps therefore never load. In the compare phase
* each top moves to its hold, so each gate carries only its hold's distance from the reference
* at the end of auto-zero, whatever the hold level.
xga1 gate_bias az gate_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xgb1 gate_bias az gate_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xsa1 reference az top_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb1 reference az top_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xsa1p reference az_b top_a vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsb1p reference az_b top_b vdd sg13_lv_pmos w=1u l=0.13u ng=1
* The hold switches are transmission gates wide enough that their kT/C
* stays well under the signal, because at 0.5 um they were the largest decision noise.
xsa2 inn az_b top_a vss sg13_lv_nmos w=4u l=0.13u ng=1
xsb2 inp az_b top_b vss sg13_lv_nmos w=4u l=0.13u ng=1
xsa2p inn az top_a vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsb2p inp az top_b vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcina top_a gate_a cap_cmim w=25.8u l=25.8u ; 1 pF, about ten times the pair gate
xcinb top_b gate_b cap_cmim w=25.8u l=25.8u

* preamp
* The pair runs deep in weak inversion into loads that keep its drains near 0.45 V, so it keeps
* its gain from 0 to 0.55 V at slow (1.08 V, -20 C) and from 0.15 to 0.7 V at fast.
xpt ptail ibias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; 100 uA
xpa pre_a gate_a ptail vdd sg13_lv_pmos w=80u l=0.13u ng=16
xpb pre_b gate_b ptail vdd sg13_lv_pmos w=80u l=0.13u ng=16
xra pre_a vss vss rppd w=1u l=34u ; 9 kohm
xrb pre_b vss vss rppd w=1u l=34u

* first offset storage
xcos1p pre_b stage2_p cap_cmim w=14u l=14u ; 294 fF, keeps 90 % of the swing
xcos1n pre_a stage2_n cap_cmim w=14u l=14u
* The reset level sits near 0.7 V, where an nmos alone barely conducts at 1.08 V, so the resets are transmission gates.
xaz1p stage2_p az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz1n stage2_n az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz1pp stage2_p az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xaz1np stage2_n az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1

* second stage
xnt ntail vref vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 40 uA from the vref diode
xna drain2_n stage2_p ntail vss sg13_lv_nmos w=10u l=0.13u ng=2 ; weak inversion
xnb drain2_p stage2_n ntail vss sg13_lv_nmos w=10u l=0.13u ng=2
xrna vdd drain2_n vss rppd w=0.5u l=57.7u ; 30 kohm, gain near 7
xrnb vdd drain2_p vss rppd w=0.5u l=57.7u

* second offset storage
xcos2p drain2_p latch_p cap_cmim w=14u l=14u ; 294 fF, large against the latch gates
xcos2n drain2_n latch_n cap_cmim w=14u l=14u
* The latch inputs hang on 30 kohm through the storage caps, so they get a fixed load to ground.
* Without it the kickback of the input pair reversed a 5 mV input in the first 0.2 ns.
xckp latch_p vss cap_cmim w=6.3u l=6.3u ; 60 fF
xckn latch_n vss cap_cmim w=6.3u l=6.3u
xaz2p latch_p az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz2n latch_n az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz2pp latch_p az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xaz2np latch_n az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1

* strongarm latch
xlt stail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xl1 node_p latch_p stail vss sg13_lv_nmos w=8u l=1u ng=2 ; large for low offset
xl2 node_n latch_n stail vss sg13_lv_nmos w=8u l=1u ng=2
xl3 on op node_p vss sg13_lv_nmos w=4u l=0.3u ng=2 ; long for matching
xl4 op on node_n vss sg13_lv_nmos w=4u l=0.3u ng=2
xl5 on op vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
xl6 op on vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
xr1 on latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr2 op latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr3 node_p latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr4 node_n latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output inverters
* The latch outputs drive inverters, not the sr latch, because the sr latch gates load them by its previous state.
xi1 set on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2 set on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi3 reset op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi4 reset op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* sr latch
xs1 q_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2 q q_b q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs4 q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5 qb_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs6 q_b q qb_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs7 q_b set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs8 q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output buffer
xo1 out q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2 out q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire estimates
cwp latch_p vss 2f
cwn latch_n vss 2f
cws2p stage2_p vss 2f
cws2n stage2_n vss 2f
cwo out vss 5f
cwta top_a vss 3f
cwtb top_b vss 3f

.ends comparator
