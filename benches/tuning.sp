ELLIQ tuning range, Type-I AC at 8 GHz over the 32 codes

vvdd vdd 0 {vdd}

* calibration tone, 100 ohm differential source
vcm cm 0 0.3
vtp tp cm dc 0 ac 0.5
vtn tn cm dc 0 ac 0.5 180
rsp tp ifp 50
rsn tn ifn 50

xfilter ifp ifn ip in qp qn gate type2 type2_b 0 vdd filter
xdac vdd 0 gate sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ip in qp qn ibias dac
xbias vdd 0 ibias en en_b idet icmp bias
ven en 0 {vdd}
ven_b en_b 0 0

* detector and comparator bias loads
xdetdiode idet idet 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xcmpdiode icmp icmp vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* bias pin source, a pmos mirror of the bench reference on its own supply
vpin_supply pin_supply 0 {vdd}
ireference pin_reference 0 20u
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1

* Type-I
vtype2 type2 0 0
vtype2_b type2_b 0 {vdd}

* one-hot select, all off until the loop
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
vsel16 sel16 0 {vdd}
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

* mixer ports during calibration
rmix_ip ip mixcm 500
cmix_ip ip 0 40f
rmix_in in mixcm 500
cmix_in in 0 40f
rmix_qp qp mixcm 500
cmix_qp qp 0 40f
rmix_qn qn mixcm 500
cmix_qn qn 0 40f
vmixcm mixcm 0 0.3

* mux and detector input on both pairs, 92 to 102 fF a pin at 8 GHz in either phase
* (pin load testbench, extracted mux, locked corners)
cdet_ip ip 0 100f
cdet_in in 0 100f
cdet_qp qp 0 100f
cdet_qn qn 0 100f

* run temperature, read back by the control block
btemp tsense 0 v=temper

.control
op
let temp_now = v(tsense)
let vdd_now = @vvdd[dc]
set temp_case = "$&temp_now"
set vdd_case = "$&vdd_now"

* string from the replica to its top
let string_ohm = @n.xdac.xroff.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs1.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs2.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs3.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs4.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs5.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs6.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs7.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs8.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs9.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs10.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs11.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs12.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs13.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs14.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs15.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs16.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs17.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs18.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs19.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs20.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs21.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs22.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs23.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs24.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs25.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs26.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs27.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs28.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs29.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs30.nr1[r0]
let string_ohm = string_ohm + @n.xdac.xrs31.nr1[r0]
let string_kohm = string_ohm / 1000
let tap_bottom_v = v(xdac.tap0)
let tap_top_v = v(xdac.top)
let sense_offset_mv = (v(xdac.sense) - v(mixcm)) * 1000
print string_kohm tap_bottom_v tap_top_v sense_offset_mv
setplot new
set results = $curplot

* Type-I imbalance over the codes
let imbalance = vector(32)
let k = 0
while k < 32
  alter vsel$&k dc = 0
  ac lin 1 8e9 8e9
  let x = db(v(ip) - v(in)) - db(v(qp) - v(qn))
  set acplot = $curplot
  setplot $results
  let imbalance[k] = {$acplot}.x
  let shown = imbalance[k]
  alter vsel$&k dc = $vdd_case
  echo "code $&k imbalance $&shown dB"
  let k = k + 1
end

* first crossing, imbalance rises with code
let balance_code = -1
if imbalance[31] < 0
  let balance_code = 32
end
let j = 0
while j < 31
  if balance_code < 0
    if imbalance[j] <= 0
      if imbalance[j + 1] > 0
        let balance_code = j - imbalance[j] / (imbalance[j + 1] - imbalance[j])
      end
    end
  end
  let j = j + 1
end

* spare codes beyond the bracketing pair
let spare_low = 0
let spare_high = 0
if balance_code >= 0
  let spare_low = floor(balance_code)
end
if balance_code <= 31
  let spare_high = 31 - ceil(balance_code)
end
if balance_code < 0
  let spare_high = 31
end
if balance_code > 31
  let spare_low = 31
end

* largest step within two codes of balance
let step_max_db = 0
let nearest = floor(balance_code + 0.5)
if nearest < 0
  let nearest = 0
end
if nearest > 31
  let nearest = 31
end
let j = floor(balance_code) - 2
while j <= floor(balance_code) + 2
  if j >= 0
    if j <= 30
      let step = abs(imbalance[j + 1] - imbalance[j])
      if step > step_max_db
        let step_max_db = step
      end
    end
  end
  let j = j + 1
end
print balance_code spare_low spare_high step_max_db

* sensitivities at the nearest code
alter vsel$&nearest dc = 0
let held = imbalance[nearest]
let changes = vector(5)
let case = 0
while case < 5
  if case = 0
    let t_hot = $temp_case + 10
    option temp = $&t_hot
  end
  if case = 1
    option temp = $temp_case
    alter vcm dc = 0.305
    alter vmixcm dc = 0.305
  end
  if case = 2
    alter vcm dc = 0.295
    alter vmixcm dc = 0.295
  end
  if case = 3
    alter vcm dc = 0.3
    alter vmixcm dc = 0.3
    let v_high = $vdd_case + 0.005
    alter vvdd dc = $&v_high
  end
  if case = 4
    let v_low = $vdd_case - 0.005
    alter vvdd dc = $&v_low
  end
  ac lin 1 8e9 8e9
  let x = db(v(ip) - v(in)) - db(v(qp) - v(qn))
  set acplot = $curplot
  setplot $results
  let changes[case] = {$acplot}.x - held
  let case = case + 1
end
let drift_db_per_10k = changes[0]
let cm_db_per_5mv = max(abs(changes[1]), abs(changes[2]))
let cm_mv_for_0p1db = 0.5 / max(cm_db_per_5mv, 1e-6)
let vdd_db_per_5mv = max(abs(changes[3]), abs(changes[4]))
print drift_db_per_10k cm_db_per_5mv cm_mv_for_0p1db vdd_db_per_5mv
.endc
.end
