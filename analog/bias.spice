.subckt bias vdd vss ibias en en_b idet icmp

* mirror gate
* The reference diode is the DAC's lower stack device, which carries the pin current
* after done too, so the mirrors take its gate through a switch instead of shorting it.
xpass ibias en gate vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff0 gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* pmos reference
xm1 pref gate vss vss sg13_lv_nmos w=5u l=2.5u ng=1 ; 20 uA, same size as the reference diode
xp0 pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xoff1 pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* outputs
xpdet idet pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 20 uA into the detector
xncmp icmp gate vss vss sg13_lv_nmos w=2.5u l=2.5u ng=1 ; 10 uA out of the comparator

* output clamps
* The clamps hold the mirror gates in the other cells at their off rails, so their own
* diodes cannot float into weak conduction.
xoff2 idet en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff3 icmp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends bias
