.subckt bias vdd vss ibias en en_b idet icmp

* reference diode
xd0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 20 uA from the pin
xoff0 ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; takes the pin current while off

* pmos reference
xm1 pref ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 20 uA
xp0 pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xoff1 pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* outputs
xpdet idet pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 20 uA into the detector
xncmp icmp ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA out of the comparator

.ends bias
