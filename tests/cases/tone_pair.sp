Tone pair of known imbalance and phase

* i = cos(wt), q = 0.3 dB lower and lagging i by 93 degrees
vip ip_src cm sin(0 50m 8e9 0 0 90) ac 50m 0
vin in_src cm sin(0 50m 8e9 0 0 270) ac 50m 180
vqp qp_src cm sin(0 48.30254m 8e9 0 0 -3) ac 48.30254m -93
vqn qn_src cm sin(0 48.30254m 8e9 0 0 177) ac 48.30254m 87
vcm cm 0 0.3

* equal source and load resistance on every node
rip ip_src ip 50
rin in_src in 50
rqp qp_src qp 50
rqn qn_src qn 50
rlip ip cm 1k
rlin in cm 1k
rlqp qp cm 1k
rlqn qn cm 1k

.control
set num_threads=1
tran 1p 2n 0 2p
set filetype=binary
write tone_tran.raw v(ip) v(in) v(qp) v(qn)
set filetype=ascii
write tone_tran_ascii.raw v(ip) v(in) v(qp) v(qn)
ac lin 3 7e9 9e9
set filetype=binary
write tone_ac.raw v(ip) v(in) v(qp) v(qn)
set filetype=ascii
write tone_ac_ascii.raw v(ip) v(in) v(qp) v(qn)
.endc

.end
