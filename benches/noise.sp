ELLIQ decision noise estimate

* tone and level
.param tone = 0.05
.param pair = {0.155*tone}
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
btemperature temperature 0 v = temper

* supplies and bias
vsupply vdd 0 {vdd}
vcm cm 0 0.3
* pin current into a copy of the dac's reference diode
iref vdd vref 20u
xreference vref vref 0 0 sg13_lv_nmos w=5u l=2.5u ng=1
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
xbias vdd 0 vref en en_b idet icmp bias
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux
xdet vdd 0 det_p det_n dum_p dum_n det_out idet en_b detector
xhold det_out samp_i samp_i_b samp_q samp_q_b hold_i hold_q vdd 0 samplehold

* comparator in its compare phase, driven from an ideal source for the noise referral only
vcmp_in cmp_p 0 dc 0.35 ac 1
vcmp_ref cmp_n 0 0.35
vaz az 0 0
vazb az_b 0 {vdd}
vlatch latch 0 0
vlatchb latch_b 0 {vdd}
* resistor noise check, 20 kohm rppd into 1 pF
vcheck check_in 0 dc 0 ac 1
xrcheck check_in check 0 rppd w=1u l=38.5u
xccheck check 0 cap_cmim w=25.8u l=25.8u

xcomp vdd 0 cmp_p cmp_n az az_b latch latch_b cmp_out icmp cmp_n comparator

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
let rf_density = inoise_spectrum
set rf_plot = "$curplot"

* baseband noise on the hold
* Only noise that differs between the i and q samples, taken seven cycles apart, enters the
* decision, so the spectrum is weighted by 4 sin^2(pi f dt) before integration.
noise v(hold_i) vin dec 20 1k 20G
setplot previous
let weighted = onoise_spectrum^2*4*sin(3.14159265*frequency*70e-9)^2
let cumulative = integ(weighted)
let hold_difference = sqrt(cumulative[length(cumulative)-1])
set hold_plot = "$curplot"

* comparator preamp noise, referred to its input
* Offset storage subtracts the noise at the end of auto-zero from the noise 5 ns later.
ac lin 1 1e6 1e6
let preamp_gain = mag(v(xcomp.pre_b) - v(xcomp.pre_a))
set ac_plot = "$curplot"
noise v(xcomp.pre_b,xcomp.pre_a) vcmp_in dec 20 1k 20G
setplot previous
let weighted = onoise_spectrum^2*4*sin(3.14159265*frequency*5e-9)^2
let cumulative = integ(weighted)
let preamp_difference = sqrt(cumulative[length(cumulative)-1])
set preamp_plot = "$curplot"

* rppd against kT/C
noise v(check) vcheck dec 20 1k 100G
let rppd_noise_uv = 1e6*onoise_total
set check_plot = "$curplot"

* decision noise in db
* The amplitude noise of a narrow band around the tone has twice the rf density in each
* quadrature, and each hold sees it through one pole of time constant tau.
setplot tran1
let gain_magnitude = abs(gain_source)
let bandwidth = 1/(4*tau)
let amplitude_rms = sqrt(2*{$rf_plot}.rf_density^2*bandwidth)
let rf_difference = sqrt(2)*gain_magnitude*amplitude_rms
let comparator_difference = {$preamp_plot}.preamp_difference/{$ac_plot}.preamp_gain
let detector_difference = sqrt({$hold_plot}.hold_difference^2 + rf_difference^2)
let decision_rms = sqrt(detector_difference^2 + comparator_difference^2)
let noise_db = 20*log10(1 + decision_rms/(gain_magnitude*source_amplitude))
let noise_db_3sigma = 3*noise_db
let gain_v_per_v = abs(gain_pins)
let tau_ns = 1e9*tau
let rf_nv = 1e9*{$rf_plot}.rf_density
let hold_uv = 1e6*{$hold_plot}.hold_difference
let rf_uv = 1e6*rf_difference
let comparator_uv = 1e6*comparator_difference
let decision_uv = 1e6*decision_rms
let kelvin = v(temperature)[0] + 273.15
let rppd_noise_ratio = {$check_plot}.rppd_noise_uv/(1e6*sqrt(1.380649e-23*kelvin/1e-12))
print rppd_noise_ratio gain_v_per_v tau_ns rf_nv hold_uv rf_uv comparator_uv decision_uv noise_db noise_db_3sigma
.endc
.end
