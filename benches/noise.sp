ELLIQ decision noise estimate

* tone and level
.param tone = 0.05
.param pair = {0.28*tone}
.param freq = 8e9
.param rfilter = 100
.param cfilter = 200f
.param rmixer = 500
.param cmixer = 40f
.param pinlevel = {rmixer/sqrt((rfilter+rmixer)**2 + (2*3.14159265*freq*rfilter*rmixer*(cfilter+cmixer))**2)}
.param source = {pair/pinlevel}
.param step = 1.011579

* levels for the control block
vsource_level source_level 0 {source}
vstep_level step_level 0 {step}
vpin_level pin_level 0 {pinlevel}

* supplies and bias
vsupply vdd 0 {vdd}
vcm cm 0 0.3
iref vdd ibias 20u
ven en 0 {vdd}
venb en_b 0 0

* i pair with the tone, q pair quiet
* The tone comes from behavioural sources, which are silent and carry no ac, so vin alone
* is the input of the noise analysis.
bgain gain 0 v = pwl(time, 0, 1, 60n, 1, 60.1n, {step}, 120n, {step})
btone src_tone 0 v = 0.3 + 0.5*{source}*v(gain)*sin(2*3.14159265*{freq}*time)
banti src_in 0 v = 0.3 - 0.5*{source}*v(gain)*sin(2*3.14159265*{freq}*time)
vin src_ip src_tone dc 0 ac 1
vqp src_qp 0 0.3
vqn src_qn 0 0.3
rsip src_ip ip {rfilter}
rsin src_in in {rfilter}
rsqp src_qp qp {rfilter}
rsqn src_qn qn {rfilter}
cfip ip 0 {cfilter}
cfin in 0 {cfilter}
cfqp qp 0 {cfilter}
cfqn qn 0 {cfilter}
rmip ip cm {rmixer}
rmin in cm {rmixer}
rmqp qp cm {rmixer}
rmqn qn cm {rmixer}
cmip ip 0 {cmixer}
cmin in 0 {cmixer}
cmqp qp 0 {cmixer}
cmqn qn 0 {cmixer}

* tracking i
vmuxi mux_i 0 {vdd}
vmuxq mux_q 0 0
vsampi samp_i 0 {vdd}
vsampib samp_i_b 0 0
vsampq samp_q 0 0
vsampqb samp_q_b 0 {vdd}

* blocks
xbias vdd 0 ibias en en_b idet icmp bias
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdet vdd 0 det_p det_n dum_p dum_n det_out idet detector
xhold det_out samp_i samp_i_b samp_q samp_q_b hold_i hold_q vdd 0 samplehold

* comparator in its compare phase, driven from an ideal source for the noise referral only
vcmp_in cmp_p 0 dc 0.35 ac 1
vcmp_ref cmp_n 0 0.35
vaz az 0 0
vazb az_b 0 {vdd}
vlatch latch 0 0
vlatchb latch_b 0 {vdd}
xcomp vdd 0 cmp_p cmp_n az az_b latch latch_b cmp_out icmp comparator

.option method=trap
.tran 3p 120n 0 3p

.control
run

* detector gain per volt of source amplitude, and its time constant
meas tran level_low avg v(hold_i) from=50n to=60n
meas tran level_high avg v(hold_i) from=110n to=120n
let source_amplitude = v(source_level)[0]
let step_ratio = v(step_level)[0]
let pin_ratio = v(pin_level)[0]
let target = level_low + 0.632*(level_high - level_low)
meas tran crossing when v(hold_i)=target cross=1 from=60n
let gain_source = (level_high - level_low)/(source_amplitude*(step_ratio - 1))
let gain_pins = gain_source/pin_ratio
let tau = crossing - 60.05e-9

* rf noise at the collectors, referred to the source
noise v(xdet.col1,xdet.col2) vin lin 1 8e9 8e9

* baseband noise on the hold
noise v(hold_i) vin dec 20 1k 20G

* comparator preamp noise, referred to its input
ac lin 1 1e6 1e6
let preamp_gain = mag(v(xcomp.pre_b) - v(xcomp.pre_a))
noise v(xcomp.pre_b,xcomp.pre_a) vcmp_in dec 20 1k 20G

* decision noise in db
* The amplitude noise of a narrow band around the tone has twice the rf density in each
* quadrature, and the hold sees it through one pole of time constant tau.
setplot tran1
let rf_density = noise1.inoise_spectrum
let hold_rms = noise4.onoise_total
let preamp_rms = noise6.onoise_total
let bandwidth = 1/(4*tau)
let amplitude_rms = sqrt(2*rf_density^2*bandwidth)
let per_hold = sqrt(hold_rms^2 + (gain_source*amplitude_rms)^2)
let comparator_rms = sqrt(2)*preamp_rms/ac1.preamp_gain
let decision_rms = sqrt(2*per_hold^2 + comparator_rms^2)
let noise_db = 20*log10(1 + decision_rms/(gain_source*source_amplitude))
let noise_db_3sigma = 3*noise_db
let tau_ns = 1e9*tau
let rf_nv = 1e9*rf_density
let hold_uv = 1e6*hold_rms
let comparator_uv = 1e6*comparator_rms
let decision_uv = 1e6*decision_rms
print gain_pins tau_ns rf_nv hold_uv comparator_uv decision_uv noise_db noise_db_3sigma
.endc
.end
