ELLIQ resolution testbench

* tone and level
* The quadrature pair sits at its lowest level near balance at the slow corner, 0.155 of the tone
* (Type-I code sweep with the mixer and detector loads).
.param pair = {0.155*tone}
.param freq = 8e9
.param rfilter = 100
.param cfilter = 200f
.param rmixer = 500
.param cmixer = 40f
.param pinlevel = {rmixer/sqrt((rfilter+rmixer)**2 + (2*3.14159265*freq*rfilter*rmixer*(cfilter+cmixer))**2)}
.param drive = {0.5*pair/pinlevel}
.param small = 1.011579
.param large = 1.412538

* supplies and bias
vsupply vdd 0 {vdd}
vcm cm 0 0.3
* pin current into a copy of the dac's reference diode
iref vdd vref 20u
xreference vref vref 0 0 sg13_lv_nmos w=5u l=2.5u ng=1
ven en_drive 0 {vdd}
ren en_drive en 100
venb en_b_drive 0 0
renb en_b_drive en_b 100

* amplitude schedule
* 3 dB Q above I, 0.1 dB I above Q, 3 dB I above Q, 0.1 dB Q above I
* A B-source pwl extends its last segment, so each table ends on a flat segment past the run.
bgain_i gain_i 0 v = pwl(time, 0, 1, 110n, 1, 110.1n, {small}, 260n, {small}, 260.1n, {large}, 350n, {large}, 350.1n, 1, 600n, 1)
bgain_q gain_q 0 v = pwl(time, 0, {large}, 110n, {large}, 110.1n, 1, 260n, 1, 260.1n, 1, 350n, 1, 350.1n, {small}, 600n, {small})

* filter outputs as thevenin sources
bip src_ip 0 v = 0.3 + {drive}*v(gain_i)*sin(2*3.14159265*{freq}*time)
bin src_in 0 v = 0.3 - {drive}*v(gain_i)*sin(2*3.14159265*{freq}*time)
bqp src_qp 0 v = 0.3 + {drive}*v(gain_q)*cos(2*3.14159265*{freq}*time)
bqn src_qn 0 v = 0.3 - {drive}*v(gain_q)*cos(2*3.14159265*{freq}*time)
rsip src_ip ip {rfilter}
rsin src_in in {rfilter}
rsqp src_qp qp {rfilter}
rsqn src_qn qn {rfilter}
cfip ip 0 {cfilter}
cfin in 0 {cfilter}
cfqp qp 0 {cfilter}
cfqn qn 0 {cfilter}

* mixer loads
rmip ip cm {rmixer}
rmin in cm {rmixer}
rmqp qp cm {rmixer}
rmqn qn cm {rmixer}
cmip ip 0 {cmixer}
cmin in 0 {cmixer}
cmqp qp 0 {cmixer}
cmqn qn 0 {cmixer}

* control from the logic bridges
vmux_i mux_i_drive 0 pwl(0n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 110n 0 110.1n {vdd} 180n {vdd} 180.1n 0 260n 0 260.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd} 420n {vdd} 420.1n 0)
rmux_i mux_i_drive mux_i 100
vmux_q mux_q_drive 0 pwl(0n 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 180n 0 180.1n {vdd} 260n {vdd} 260.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 420n 0 420.1n {vdd} 500n {vdd} 500.1n 0)
rmux_q mux_q_drive mux_q 100
vsamp_i samp_i_drive 0 pwl(0n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 110n 0 110.1n {vdd} 180n {vdd} 180.1n 0 260n 0 260.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd} 420n {vdd} 420.1n 0)
rsamp_i samp_i_drive samp_i 100
vsamp_i_b samp_i_b_drive 0 pwl(0n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 180n 0 180.1n {vdd} 260n {vdd} 260.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 420n 0 420.1n {vdd})
rsamp_i_b samp_i_b_drive samp_i_b 100
vsamp_q samp_q_drive 0 pwl(0n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 180n 0 180.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0 420n 0 420.1n {vdd} 490n {vdd} 490.1n 0)
rsamp_q samp_q_drive samp_q 100
vsamp_q_b samp_q_b_drive 0 pwl(0n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0 340n 0 340.1n {vdd} 420n {vdd} 420.1n 0 490n 0 490.1n {vdd})
rsamp_q_b samp_q_b_drive samp_q_b 100
vaz az_drive 0 pwl(0n 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 490n {vdd} 490.1n 0)
raz az_drive az 100
vaz_b az_b_drive 0 pwl(0n {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 490n 0 490.1n {vdd})
raz_b az_b_drive az_b 100
vlatch latch_drive 0 pwl(0n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 255n 0 255.1n {vdd} 260n {vdd} 260.1n 0 345n 0 345.1n {vdd} 350n {vdd} 350.1n 0 495n 0 495.1n {vdd} 500n {vdd} 500.1n 0)
rlatch latch_drive latch 100
vlatch_b latch_b_drive 0 pwl(0n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 255n {vdd} 255.1n 0 260n 0 260.1n {vdd} 345n {vdd} 345.1n 0 350n 0 350.1n {vdd} 495n {vdd} 495.1n 0 500n 0 500.1n {vdd})
rlatch_b latch_b_drive latch_b 100

* blocks
xbias vdd 0 vref en en_b idet icmp bias
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdet vdd 0 det_p det_n dum_p dum_n det_out idet en_b detector
xhold det_out samp_i samp_i_b samp_q samp_q_b hold_i hold_q vdd 0 samplehold
xcomp vdd 0 hold_i hold_q az az_b latch latch_b cmp_out icmp det_out comparator
cload cmp_out 0 5f

.option method=trap
.tran 3p 500n 0 3p

.control
run
meas tran supply find v(vdd) at=259.8n
meas tran out_second find v(cmp_out) at=259.8n
meas tran out_fourth find v(cmp_out) at=499.8n
let latch_diff = v(xcomp.latch_p) - v(xcomp.latch_n)
let hold_diff = v(hold_i) - v(hold_q)
meas tran diff_second find latch_diff at=255n
meas tran diff_fourth find latch_diff at=495n
meas tran hold_first find hold_diff at=105n
meas tran hold_second find hold_diff at=255n
meas tran hold_third find hold_diff at=345n
meas tran hold_fourth find hold_diff at=495n
meas tran level_second find v(hold_q) at=255n
let correct = (out_second gt supply/2) + (out_fourth lt supply/2)
let margin_mv = 1000*diff_second
if -diff_fourth lt diff_second
  let margin_mv = -1000*diff_fourth
end
print correct margin_mv
.endc
.end
