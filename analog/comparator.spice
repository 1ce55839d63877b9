.subckt comparator vdd vss inp inn az az_b latch latch_b out ibias reference

* bias
xpd ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 10 uA pulled by the bias cell, also the follower's mirror gate
xpn nbias ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 5 uA
xnd nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1

* gate level
* gate_bias is a replica of one preamp input at a fifteenth of its current, standing 59 kohm
* below vdd, so the tail keeps at least 0.24 V across it at 1.08 V. It lies from 0.23 V at
* slow to 0.57 V at fast, and the series caps keep it apart from the hold level.
xns gate_bias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 5 uA
* The feed opens with the bias after done, or the 1 pF would charge through the diode for
* hundreds of nanoseconds and add about 5 uW to the power after done.
xgsw gate_feed ibias vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; a few tens of mV in triode
xrg gate_feed gate_source vss rppd w=0.5u l=113u ; 59 kohm
xpg gate_bias gate_bias gate_source vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; two thirds of the pair current density, same well bias
xcv gate_bias vss cap_cmim w=25.8u l=25.8u ; 1 pF

* reset level
* vref is a replica of one second-stage input at a quarter of its current, on 50 kohm, so it
* follows that pair's gate-source voltage and the second-stage tail keeps at least 0.23 V.
xpr vref ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 5 uA
xnr vref vref reset_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; pair density
xrr reset_source vss vss rppd w=0.5u l=96u ; 50 kohm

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
* stays well under the signal. At 4 um they still made a quarter of the comparator noise.
xsa2 inn az_b top_a vss sg13_lv_nmos w=16u l=0.13u ng=2
xsb2 inp az_b top_b vss sg13_lv_nmos w=16u l=0.13u ng=2
xsa2p inn az top_a vdd sg13_lv_pmos w=16u l=0.13u ng=2
xsb2p inp az top_b vdd sg13_lv_pmos w=16u l=0.13u ng=2
xcina top_a gate_a cap_cmim w=25.8u l=25.8u ; 1 pF, about ten times the pair gate
xcinb top_b gate_b cap_cmim w=25.8u l=25.8u

* gate keepers
* Each node that floats in the compare phase leaks to its reset level through two 10 um long
* devices of a few Mohm. Without them gate leakage alone set these nodes in any operating
* point, and the noise testbench saw the preamp gates near 0.78 V and its tail starved.
xka gate_bias vdd keep_a vss sg13_lv_nmos w=0.15u l=10u ng=1
xka2 keep_a vdd gate_a vss sg13_lv_nmos w=0.15u l=10u ng=1
xkb gate_bias vdd keep_b vss sg13_lv_nmos w=0.15u l=10u ng=1
xkb2 keep_b vdd gate_b vss sg13_lv_nmos w=0.15u l=10u ng=1

* preamp
xpt ptail ibias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; 150 uA, the pair makes most of the comparator noise
xpa pre_a gate_a ptail vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; moderate inversion
xpb pre_b gate_b ptail vdd sg13_lv_pmos w=80u l=0.13u ng=16
xra pre_a vss vss rppd w=1u l=22.7u ; 6 kohm, drains near 0.45 V
xrb pre_b vss vss rppd w=1u l=22.7u

* first offset storage
xcos1p pre_b stage2_p cap_cmim w=14u l=14u ; 294 fF, keeps 90 % of the swing
xcos1n pre_a stage2_n cap_cmim w=14u l=14u
* The reset level sits near 0.7 V, where an nmos alone barely conducts at 1.08 V, so the resets are transmission gates.
xaz1p stage2_p az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz1n stage2_n az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz1pp stage2_p az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xaz1np stage2_n az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1

* stage two keepers
xk1p vref vss keep_stage2_p vdd sg13_lv_pmos w=0.15u l=10u ng=1
xk1p2 keep_stage2_p vss stage2_p vdd sg13_lv_pmos w=0.15u l=10u ng=1
xk1n vref vss keep_stage2_n vdd sg13_lv_pmos w=0.15u l=10u ng=1
xk1n2 keep_stage2_n vss stage2_n vdd sg13_lv_pmos w=0.15u l=10u ng=1

* second stage
xnt ntail nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 ; 40 uA, wide for a low saturation voltage
xna drain2_n stage2_p ntail vss sg13_lv_nmos w=10u l=0.13u ng=2 ; weak inversion
xnb drain2_p stage2_n ntail vss sg13_lv_nmos w=10u l=0.13u ng=2
xrna vdd drain2_n vss rppd w=0.5u l=46u ; 24 kohm, drains above 0.45 V at 1.08 V
xrnb vdd drain2_p vss rppd w=0.5u l=46u
* The caps narrow the band at the latch inputs, which halves the noise power there, and
* still let a step settle to 0.88 of its final value in the 5 ns before the strobe at ss, 85 C.
xcl2p drain2_p vss cap_cmim w=9.7u l=9.7u ; 141 fF
xcl2n drain2_n vss cap_cmim w=9.7u l=9.7u

* second offset storage
xcos2p drain2_p latch_p cap_cmim w=14u l=14u ; 294 fF, large against the latch gates
xcos2n drain2_n latch_n cap_cmim w=14u l=14u
* The latch inputs hang on 24 kohm through the storage caps, so they get a fixed load to ground.
* Without it the kickback of the input pair reversed a 5 mV input in the first 0.2 ns.
xckp latch_p vss cap_cmim w=6.3u l=6.3u ; 60 fF
xckn latch_n vss cap_cmim w=6.3u l=6.3u
xaz2p latch_p az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz2n latch_n az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaz2pp latch_p az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
xaz2np latch_n az_b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch input keepers
xk2p vref vss keep_latch_p vdd sg13_lv_pmos w=0.15u l=10u ng=1
xk2p2 keep_latch_p vss latch_p vdd sg13_lv_pmos w=0.15u l=10u ng=1
xk2n vref vss keep_latch_n vdd sg13_lv_pmos w=0.15u l=10u ng=1
xk2n2 keep_latch_n vss latch_n vdd sg13_lv_pmos w=0.15u l=10u ng=1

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
