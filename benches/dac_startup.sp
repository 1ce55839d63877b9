ELLIQ DAC start-up from a supply ramp

vvdd vdd 0 pwl(0 0 100n {vdd})

xfilter ifp ifn ip in qp qn gate type2 type2_b 0 vdd filter
xdac vdd 0 gate sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ip in qp qn ibias dac
xbias vdd 0 ibias en en_b idet icmp bias
ven en 0 0
ven_b en_b 0 pwl(0 0 100n {vdd})

* detector and comparator reference diodes through ammeters
videt idet idet_load 0
xdetdiode idet_load idet_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vicmp icmp_load icmp 0
xcmpdiode icmp_load icmp_load vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* bias pin source, a pmos mirror of the bench reference on its own supply
vpin_supply pin_supply 0 pwl(0 0 100n {vdd})
ireference pin_reference 0 20u
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1

* Type-I, IF port at its common mode through the 100 ohm source
vtype2 type2 0 0
vtype2_b type2_b 0 {vdd}
vifcm ifcm 0 0.3
rsource_p ifcm ifp 50
rsource_n ifcm ifn 50

* code 16 held, selects follow the supply
vsel0 sel0 0 pwl(0 0 100n {vdd})
vsel1 sel1 0 pwl(0 0 100n {vdd})
vsel2 sel2 0 pwl(0 0 100n {vdd})
vsel3 sel3 0 pwl(0 0 100n {vdd})
vsel4 sel4 0 pwl(0 0 100n {vdd})
vsel5 sel5 0 pwl(0 0 100n {vdd})
vsel6 sel6 0 pwl(0 0 100n {vdd})
vsel7 sel7 0 pwl(0 0 100n {vdd})
vsel8 sel8 0 pwl(0 0 100n {vdd})
vsel9 sel9 0 pwl(0 0 100n {vdd})
vsel10 sel10 0 pwl(0 0 100n {vdd})
vsel11 sel11 0 pwl(0 0 100n {vdd})
vsel12 sel12 0 pwl(0 0 100n {vdd})
vsel13 sel13 0 pwl(0 0 100n {vdd})
vsel14 sel14 0 pwl(0 0 100n {vdd})
vsel15 sel15 0 pwl(0 0 100n {vdd})
vsel16 sel16 0 0
vsel17 sel17 0 pwl(0 0 100n {vdd})
vsel18 sel18 0 pwl(0 0 100n {vdd})
vsel19 sel19 0 pwl(0 0 100n {vdd})
vsel20 sel20 0 pwl(0 0 100n {vdd})
vsel21 sel21 0 pwl(0 0 100n {vdd})
vsel22 sel22 0 pwl(0 0 100n {vdd})
vsel23 sel23 0 pwl(0 0 100n {vdd})
vsel24 sel24 0 pwl(0 0 100n {vdd})
vsel25 sel25 0 pwl(0 0 100n {vdd})
vsel26 sel26 0 pwl(0 0 100n {vdd})
vsel27 sel27 0 pwl(0 0 100n {vdd})
vsel28 sel28 0 pwl(0 0 100n {vdd})
vsel29 sel29 0 pwl(0 0 100n {vdd})
vsel30 sel30 0 pwl(0 0 100n {vdd})
vsel31 sel31 0 pwl(0 0 100n {vdd})

* mixer ports
rmix_ip ip mixcm 500
cmix_ip ip 0 40f
rmix_in in mixcm 500
cmix_in in 0 40f
rmix_qp qp mixcm 500
cmix_qp qp 0 40f
rmix_qn qn mixcm 500
cmix_qn qn 0 40f
vmixcm mixcm 0 0.3

.options method=gear reltol=1e-4
.control
* Every node starts at 0 V, so the replica, the cascodes and the feeds must
* start from the pull-up alone.
tran 1n 10u 0 20n uic
meas tran base_end find v(xdac.base) at=10u
meas tran base_late find v(xdac.base) at=8u
let target = base_end - 0.001
meas tran start_time when v(xdac.base)=target rise=1
let startup_us = start_time * 1e6
let base_drift_mv = abs(base_end - base_late) * 1000
print startup_us base_drift_mv
.endc
.end
