ELLIQ bias currents against the mixers' common mode, and the power left after done

vvdd vdd 0 {vdd}

xfilter ifp ifn ip in qp qn gate type2 type2_b 0 vdd filter
xdac vdd 0 gate sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ip in qp qn ibias dac
xbias vdd 0 ibias en en_b idet icmp bias
ven en 0 {vdd}
ven_b en_b 0 0

* detector and comparator reference diodes through ammeters
videt idet idet_load 0
xdetdiode idet_load idet_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vicmp icmp_load icmp 0
xcmpdiode icmp_load icmp_load vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* bias pin source, a pmos mirror of the bench reference on its own supply
vpin_supply pin_supply 0 {vdd}
ireference pin_reference 0 20u
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1

* Type-I, IF port at its common mode through the 100 ohm source
vtype2 type2 0 0
vtype2_b type2_b 0 {vdd}
vifcm ifcm 0 0.3
rsource_p ifcm ifp 50
rsource_n ifcm ifn 50

* code 16 held
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 {vdd}
vsel5 sel5 0 {vdd}
vsel6 sel6 0 {vdd}
vsel7 sel7 0 {vdd}
vsel8 sel8 0 {vdd}
vsel9 sel9 0 {vdd}
vsel10 sel10 0 {vdd}
vsel11 sel11 0 {vdd}
vsel12 sel12 0 {vdd}
vsel13 sel13 0 {vdd}
vsel14 sel14 0 {vdd}
vsel15 sel15 0 {vdd}
vsel16 sel16 0 0
vsel17 sel17 0 {vdd}
vsel18 sel18 0 {vdd}
vsel19 sel19 0 {vdd}
vsel20 sel20 0 {vdd}
vsel21 sel21 0 {vdd}
vsel22 sel22 0 {vdd}
vsel23 sel23 0 {vdd}
vsel24 sel24 0 {vdd}
vsel25 sel25 0 {vdd}
vsel26 sel26 0 {vdd}
vsel27 sel27 0 {vdd}
vsel28 sel28 0 {vdd}
vsel29 sel29 0 {vdd}
vsel30 sel30 0 {vdd}
vsel31 sel31 0 {vdd}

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

.control
let vdd_now = @vvdd[dc]
set vdd_case = "$&vdd_now"

* calibrating, mixers' common mode at 0.25, 0.30 and 0.35 V
alter vmixcm dc = 0.25
alter vifcm dc = 0.25
op
let idet_ua = i(videt) * 1e6
let icmp_ua = i(vicmp) * 1e6
print idet_ua icmp_ua
alter vmixcm dc = 0.3
alter vifcm dc = 0.3
op
let idet_ua = i(videt) * 1e6
let icmp_ua = i(vicmp) * 1e6
let supply_cal_uw = -i(vvdd) * $vdd_case * 1e6
print idet_ua icmp_ua supply_cal_uw
alter vmixcm dc = 0.35
alter vifcm dc = 0.35
op
let idet_ua = i(videt) * 1e6
let icmp_ua = i(vicmp) * 1e6
print idet_ua icmp_ua

* after done, en low, common mode back at 0.3 V
alter vmixcm dc = 0.3
alter vifcm dc = 0.3
alter ven dc = 0
alter ven_b dc = $vdd_case
op
let idet_off_ua = i(videt) * 1e6
let icmp_off_ua = i(vicmp) * 1e6
let dac_done_uw = (-i(vvdd) * $vdd_case + v(ibias) * 20e-6) * 1e6
print idet_off_ua icmp_off_ua dac_done_uw
.endc
.end
