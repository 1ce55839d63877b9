ELLIQ quadrature pin load of the mux and detector at 8 GHz

vvdd vdd 0 {vdd}

* mux and detector as in the top cell
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdetector vdd 0 det_p det_n dum_p dum_n det_out idet en_b detector
cdet_out det_out 0 1p
xbias vdd 0 ibias en en_b idet icmp bias
ricmp vdd icmp 20k
ven en 0 {vdd}
ven_b en_b 0 0

* bias pin source, a pmos mirror of the bench reference on its own supply
vpin_supply pin_supply 0 {vdd}
ireference pin_reference 0 20u
xpin_reference pin_reference pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1
xpin_source ibias pin_reference pin_supply pin_supply sg13_lv_pmos w=20u l=4u ng=1

* quadrature pins held at the mixers' common mode, one pair driven differentially at a time
vip ip 0 dc 0.3 ac 0.5
vin in 0 dc 0.3 ac 0.5 180
vqp qp 0 dc 0.3 ac 0
vqn qn 0 dc 0.3 ac 0 180
vmux_i mux_i 0 {vdd}
vmux_q mux_q 0 0

.control
let vdd_now = @vvdd[dc]
set vdd_case = "$&vdd_now"
let omega = 2 * pi * 8e9

* i phase, i pair read
ac lin 1 8e9 8e9
let y = -i(vip) / 0.5
let c_read_ff = imag(y) / omega * 1e15
let r_read_ohm = 1 / real(y)
echo "c_read_ff = $&c_read_ff"
echo "r_read_ohm = $&r_read_ohm"

* i phase, q pair parked
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vqp[acmag] = 0.5
alter @vqn[acmag] = 0.5
ac lin 1 8e9 8e9
let y = -i(vqp) / 0.5
let c_parked_ff = imag(y) / omega * 1e15
let r_parked_ohm = 1 / real(y)
echo "c_parked_ff = $&c_parked_ff"
echo "r_parked_ohm = $&r_parked_ohm"

* q phase, q pair read
alter vmux_i dc = 0
alter vmux_q dc = $vdd_case
ac lin 1 8e9 8e9
let y = -i(vqp) / 0.5
let c_read_q_ff = imag(y) / omega * 1e15
echo "c_read_q_ff = $&c_read_q_ff"

* q phase, i pair parked
alter @vqp[acmag] = 0
alter @vqn[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
ac lin 1 8e9 8e9
let y = -i(vip) / 0.5
let c_parked_i_ff = imag(y) / omega * 1e15
echo "c_parked_i_ff = $&c_parked_i_ff"

* mux open, as after done
alter vmux_q dc = 0
ac lin 1 8e9 8e9
let y = -i(vip) / 0.5
let c_open_ff = imag(y) / omega * 1e15
echo "c_open_ff = $&c_open_ff"
.endc
.end
