ELLIQ DAC settling on the filter's triode gates, SAR code sequence

vvdd vdd 0 {vdd}

xfilter ifp ifn ip in qp qn gate type2 type2_b 0 vdd filter
xdac vdd 0 gate sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sel_b16 sel_b17 sel_b18 sel_b19 sel_b20 sel_b21 sel_b22 sel_b23 sel_b24 sel_b25 sel_b26 sel_b27 sel_b28 sel_b29 sel_b30 sel_b31 ip in qp qn ibias dac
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

* Type-I, IF port at its common mode through the 100 ohm source
vtype2 type2 0 0
vtype2_b type2_b 0 {vdd}
vifcm ifcm 0 0.3
rsource_p ifcm ifp 50
rsource_n ifcm ifn 50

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

* detector input estimate on both pairs
cdet_ip ip 0 25f
cdet_in in 0 25f
cdet_qp qp 0 25f
cdet_qn qn 0 25f

* select drivers, inverters sized like the logic's output cells
.subckt select_driver in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends select_driver

* selects start off, so the gate starts uncharged, and reset selects code 16
* The sequence gives start-up and the first two jumps 3, 3 and 2 cycles before the I phase
* and the others none. The SAR gives the jumps 3 and 2 clear cycles and every other decision
* 1, with code 16 held through reset, so this sequence is the harder one.
* Two searches run, one up from 16 and one down.
vselect0 select0 0 pwl(0 0)
xdriver0 select0 sel_b0 vdd 0 select_driver
vselect1 select1 0 pwl(0 0)
xdriver1 select1 sel_b1 vdd 0 select_driver
vselect2 select2 0 pwl(0 0)
xdriver2 select2 sel_b2 vdd 0 select_driver
vselect3 select3 0 pwl(0 0)
xdriver3 select3 sel_b3 vdd 0 select_driver
vselect4 select4 0 pwl(0 0 9.051e-07 0 9.052e-07 {vdd} 1.0151e-06 {vdd} 1.0152e-06 0)
xdriver4 select4 sel_b4 vdd 0 select_driver
vselect5 select5 0 pwl(0 0 1.1051e-06 0 1.1052e-06 {vdd} 1.1951e-06 {vdd} 1.1952e-06 0)
xdriver5 select5 sel_b5 vdd 0 select_driver
vselect6 select6 0 pwl(0 0 1.0151e-06 0 1.0152e-06 {vdd} 1.1051e-06 {vdd} 1.1052e-06 0 1.1951e-06 0 1.1952e-06 {vdd})
xdriver6 select6 sel_b6 vdd 0 select_driver
vselect7 select7 0 pwl(0 0)
xdriver7 select7 sel_b7 vdd 0 select_driver
vselect8 select8 0 pwl(0 0 7.851e-07 0 7.852e-07 {vdd} 9.051e-07 {vdd} 9.052e-07 0)
xdriver8 select8 sel_b8 vdd 0 select_driver
vselect9 select9 0 pwl(0 0)
xdriver9 select9 sel_b9 vdd 0 select_driver
vselect10 select10 0 pwl(0 0)
xdriver10 select10 sel_b10 vdd 0 select_driver
vselect11 select11 0 pwl(0 0)
xdriver11 select11 sel_b11 vdd 0 select_driver
vselect12 select12 0 pwl(0 0)
xdriver12 select12 sel_b12 vdd 0 select_driver
vselect13 select13 0 pwl(0 0)
xdriver13 select13 sel_b13 vdd 0 select_driver
vselect14 select14 0 pwl(0 0)
xdriver14 select14 sel_b14 vdd 0 select_driver
vselect15 select15 0 pwl(0 0)
xdriver15 select15 sel_b15 vdd 0 select_driver
vselect16 select16 0 pwl(0 0 1e-10 0 2e-10 {vdd} 1.651e-07 {vdd} 1.652e-07 0 6.651e-07 0 6.652e-07 {vdd} 7.851e-07 {vdd} 7.852e-07 0)
xdriver16 select16 sel_b16 vdd 0 select_driver
vselect17 select17 0 pwl(0 0)
xdriver17 select17 sel_b17 vdd 0 select_driver
vselect18 select18 0 pwl(0 0)
xdriver18 select18 sel_b18 vdd 0 select_driver
vselect19 select19 0 pwl(0 0)
xdriver19 select19 sel_b19 vdd 0 select_driver
vselect20 select20 0 pwl(0 0)
xdriver20 select20 sel_b20 vdd 0 select_driver
vselect21 select21 0 pwl(0 0)
xdriver21 select21 sel_b21 vdd 0 select_driver
vselect22 select22 0 pwl(0 0)
xdriver22 select22 sel_b22 vdd 0 select_driver
vselect23 select23 0 pwl(0 0)
xdriver23 select23 sel_b23 vdd 0 select_driver
vselect24 select24 0 pwl(0 0 1.651e-07 0 1.652e-07 {vdd} 2.851e-07 {vdd} 2.852e-07 0)
xdriver24 select24 sel_b24 vdd 0 select_driver
vselect25 select25 0 pwl(0 0)
xdriver25 select25 sel_b25 vdd 0 select_driver
vselect26 select26 0 pwl(0 0 3.951e-07 0 3.952e-07 {vdd} 4.851e-07 {vdd} 4.852e-07 0)
xdriver26 select26 sel_b26 vdd 0 select_driver
vselect27 select27 0 pwl(0 0 4.851e-07 0 4.852e-07 {vdd} 5.751e-07 {vdd} 5.752e-07 0)
xdriver27 select27 sel_b27 vdd 0 select_driver
vselect28 select28 0 pwl(0 0 2.851e-07 0 2.852e-07 {vdd} 3.951e-07 {vdd} 3.952e-07 0 5.751e-07 0 5.752e-07 {vdd} 6.651e-07 {vdd} 6.652e-07 0)
xdriver28 select28 sel_b28 vdd 0 select_driver
vselect29 select29 0 pwl(0 0)
xdriver29 select29 sel_b29 vdd 0 select_driver
vselect30 select30 0 pwl(0 0)
xdriver30 select30 sel_b30 vdd 0 select_driver
vselect31 select31 0 pwl(0 0)
xdriver31 select31 sel_b31 vdd 0 select_driver
cwire_gate gate 0 10f
.ic v(gate)=0

.options method=gear reltol=1e-4
.control
op
set opplot = $curplot
setplot new
set results = $curplot

* settled taps, which carry no current to the gate
let taps = vector(32)
let taps[0] = {$opplot}.v(xdac.tap0)
let taps[1] = {$opplot}.v(xdac.tap1)
let taps[2] = {$opplot}.v(xdac.tap2)
let taps[3] = {$opplot}.v(xdac.tap3)
let taps[4] = {$opplot}.v(xdac.tap4)
let taps[5] = {$opplot}.v(xdac.tap5)
let taps[6] = {$opplot}.v(xdac.tap6)
let taps[7] = {$opplot}.v(xdac.tap7)
let taps[8] = {$opplot}.v(xdac.tap8)
let taps[9] = {$opplot}.v(xdac.tap9)
let taps[10] = {$opplot}.v(xdac.tap10)
let taps[11] = {$opplot}.v(xdac.tap11)
let taps[12] = {$opplot}.v(xdac.tap12)
let taps[13] = {$opplot}.v(xdac.tap13)
let taps[14] = {$opplot}.v(xdac.tap14)
let taps[15] = {$opplot}.v(xdac.tap15)
let taps[16] = {$opplot}.v(xdac.tap16)
let taps[17] = {$opplot}.v(xdac.tap17)
let taps[18] = {$opplot}.v(xdac.tap18)
let taps[19] = {$opplot}.v(xdac.tap19)
let taps[20] = {$opplot}.v(xdac.tap20)
let taps[21] = {$opplot}.v(xdac.tap21)
let taps[22] = {$opplot}.v(xdac.tap22)
let taps[23] = {$opplot}.v(xdac.tap23)
let taps[24] = {$opplot}.v(xdac.tap24)
let taps[25] = {$opplot}.v(xdac.tap25)
let taps[26] = {$opplot}.v(xdac.tap26)
let taps[27] = {$opplot}.v(xdac.tap27)
let taps[28] = {$opplot}.v(xdac.tap28)
let taps[29] = {$opplot}.v(xdac.tap29)
let taps[30] = {$opplot}.v(xdac.tap30)
let taps[31] = {$opplot}.v(xdac.top)
tran 50p 1.285e-06 0 200p
set tranplot = $curplot
setplot $results
let gate_error_lsb = 0

setplot $tranplot
meas tran gate0 find v(gate) at=1.15e-07
meas tran gate1 find v(gate) at=2.35e-07
meas tran gate2 find v(gate) at=3.45e-07
meas tran gate3 find v(gate) at=4.35e-07
meas tran gate4 find v(gate) at=5.25e-07
meas tran gate5 find v(gate) at=6.15e-07
meas tran gate6 find v(gate) at=7.35e-07
meas tran gate7 find v(gate) at=8.55e-07
meas tran gate8 find v(gate) at=9.65e-07
meas tran gate9 find v(gate) at=1.055e-06
meas tran gate10 find v(gate) at=1.145e-06
meas tran gate11 find v(gate) at=1.235e-06
setplot $results
let step = (taps[17] - taps[15]) / 2
let error = abs({$tranplot}.gate0 - taps[16]) / step
echo "code 16 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[25] - taps[23]) / 2
let error = abs({$tranplot}.gate1 - taps[24]) / step
echo "code 24 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[29] - taps[27]) / 2
let error = abs({$tranplot}.gate2 - taps[28]) / step
echo "code 28 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[27] - taps[25]) / 2
let error = abs({$tranplot}.gate3 - taps[26]) / step
echo "code 26 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[28] - taps[26]) / 2
let error = abs({$tranplot}.gate4 - taps[27]) / step
echo "code 27 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[29] - taps[27]) / 2
let error = abs({$tranplot}.gate5 - taps[28]) / step
echo "code 28 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[17] - taps[15]) / 2
let error = abs({$tranplot}.gate6 - taps[16]) / step
echo "code 16 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[9] - taps[7]) / 2
let error = abs({$tranplot}.gate7 - taps[8]) / step
echo "code 8 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[5] - taps[3]) / 2
let error = abs({$tranplot}.gate8 - taps[4]) / step
echo "code 4 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[7] - taps[5]) / 2
let error = abs({$tranplot}.gate9 - taps[6]) / step
echo "code 6 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[6] - taps[4]) / 2
let error = abs({$tranplot}.gate10 - taps[5]) / step
echo "code 5 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
let step = (taps[7] - taps[5]) / 2
let error = abs({$tranplot}.gate11 - taps[6]) / step
echo "code 6 error $&error lsb"
if error > gate_error_lsb
  let gate_error_lsb = error
end
print gate_error_lsb
.endc
.end
