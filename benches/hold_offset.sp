ELLIQ hold offset from switch charge, holds and comparator on a quiet detector output

vvdd vdd 0 {vdd}

* bias pin source and the bias cell, calibrating
ireference pin_reference 0 20u
vpin_supply pin_supply 0 {vdd}
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xbias vdd 0 ibias en en_b idet icmp bias
ven en 0 {vdd}
ven_b en_b 0 0
xdetdiode idet idet 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* detector output without a tone, through its own 8 kohm, at its level at the lowest pair level
vdetector quiet 0 0.45
rdetector quiet in 8k

* four decisions as the logic drives them, through 100 ohm with 100 ps edges
* Two 7-cycle decisions and two 4-cycle ones, each a clear cycle, an I phase, a Q
* phase and a compare cycle. The second of each pair is read, after one like it.
vclear clear_drive 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 420n 0 420.1n {vdd} 430n {vdd} 430.1n 0)
rclear clear_drive clear 100
vclear_b clear_b_drive 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 320n {vdd} 320.1n 0 330n 0 330.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd})
rclear_b clear_b_drive clear_b 100
vsamp_i samp_i_drive 0 pwl(0 0 10n 0 10.1n {vdd} 80n {vdd} 80.1n 0 170n 0 170.1n {vdd} 240n {vdd} 240.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 430n 0 430.1n {vdd} 470n {vdd} 470.1n 0)
rsamp_i samp_i_drive samp_i 100
vsamp_i_b samp_i_b_drive 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 80n 0 80.1n {vdd} 170n {vdd} 170.1n 0 240n 0 240.1n {vdd} 330n {vdd} 330.1n 0 370n 0 370.1n {vdd} 430n {vdd} 430.1n 0 470n 0 470.1n {vdd})
rsamp_i_b samp_i_b_drive samp_i_b 100
vsamp_q samp_q_drive 0 pwl(0 0 80n 0 80.1n {vdd} 150n {vdd} 150.1n 0 240n 0 240.1n {vdd} 310n {vdd} 310.1n 0 370n 0 370.1n {vdd} 410n {vdd} 410.1n 0 470n 0 470.1n {vdd} 510n {vdd} 510.1n 0)
rsamp_q samp_q_drive samp_q 100
vsamp_q_b samp_q_b_drive 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 150n 0 150.1n {vdd} 240n {vdd} 240.1n 0 310n 0 310.1n {vdd} 370n {vdd} 370.1n 0 410n 0 410.1n {vdd} 470n {vdd} 470.1n 0 510n 0 510.1n {vdd})
rsamp_q_b samp_q_b_drive samp_q_b 100
vaz az_drive 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 510n {vdd} 510.1n 0)
raz az_drive az 100
vaz_b az_b_drive 0 pwl(0 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 510n 0 510.1n {vdd})
raz_b az_b_drive az_b 100
vlatch latch_drive 0 pwl(0 0 155n 0 155.1n {vdd} 160n {vdd} 160.1n 0 315n 0 315.1n {vdd} 320n {vdd} 320.1n 0 415n 0 415.1n {vdd} 420n {vdd} 420.1n 0 515n 0 515.1n {vdd} 520n {vdd} 520.1n 0)
rlatch latch_drive latch 100
vlatch_b latch_b_drive 0 pwl(0 {vdd} 155n {vdd} 155.1n 0 160n 0 160.1n {vdd} 315n {vdd} 315.1n 0 320n 0 320.1n {vdd} 415n {vdd} 415.1n 0 420n 0 420.1n {vdd} 515n {vdd} 515.1n 0 520n 0 520.1n {vdd})
rlatch_b latch_b_drive latch_b 100

xhold in samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q level icmp vdd 0 samplehold
xcomp vdd 0 hold_q hold_i az az_b latch latch_b cmp icmp level comparator
cload cmp 0 5f
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

.options method=trap reltol=1e-4
.control
save v(hold_i) v(hold_q)
tran 10p 520n 0 50p
meas tran long_i find v(hold_i) at=314.9n
meas tran long_q find v(hold_q) at=314.9n
meas tran short_i find v(hold_i) at=514.9n
meas tran short_q find v(hold_q) at=514.9n
let hold_offset_uv = 1e6 * (long_i - long_q)
let hold_offset_short_uv = 1e6 * (short_i - short_q)
print hold_offset_uv hold_offset_short_uv
.endc
.end
