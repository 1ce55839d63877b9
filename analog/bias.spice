.subckt bias vdd vss ibias en en_b idet icmp

* reference diode
* Every mirror of the IP takes its gate from this diode, the DAC's too, so it
* stays on after done and its gate is never switched here.
xref0 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 ; 10 uA a unit, moderate inversion keeps the DAC sink saturated at 0.25 V
xref1 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1

* mirror gates, open when en is low
xpass_n ibias en ngate vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff_n ngate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* pmos reference for the detector
xnpref pref ngate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; 10 uA
xppref pref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=1
xoff_p pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* outputs
xpdet0 idet pref vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ; 20 uA into the detector
xpdet1 idet pref vdd vdd sg13_lv_pmos w=20u l=2u ng=1
xncmp icmp ngate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; 10 uA out of the comparator

* output clamps
* The clamps hold the mirror gates in the other cells at their off rails, so their own
* diodes cannot float into weak conduction.
xoff_det idet en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff_cmp icmp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends bias
