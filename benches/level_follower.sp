ELLIQ level follower loop gain and tracking, with the holds and the comparator inputs as its load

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

* detector output, with the test signal
vin in 0 dc 0.4 ac 1

* controls, set per state below
vsamp_i samp_i 0 0
vsamp_i_b samp_i_b 0 {vdd}
vsamp_q samp_q 0 0
vsamp_q_b samp_q_b 0 {vdd}
vclear clear 0 {vdd}
vclear_b clear_b 0 0
vaz az 0 {vdd}
vaz_b az_b 0 0
vlatch latch 0 0
vlatch_b latch_b 0 {vdd}

xhold in samp_i samp_i_b samp_q samp_q_b clear clear_b hold_i hold_q level icmp vdd 0 samplehold
xcomp vdd 0 hold_q hold_i az az_b latch latch_b cmp icmp level comparator
cload cmp 0 5f
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

.control
let vdd_now = @vvdd[dc]
set vdd_case = "$&vdd_now"

* The follower's inverting input is its own output, so its loop gain is
* h/(1-h) of the closed-loop response h from the detector output to level.
* states: holds cleared onto level with auto-zero, auto-zero alone, compare
foreach state 1 2 3
  if $state = 2
    alter vclear dc = 0
    alter vclear_b dc = $vdd_case
    alter vsamp_i dc = $vdd_case
    alter vsamp_i_b dc = 0
  end
  if $state = 3
    alter vsamp_i dc = 0
    alter vsamp_i_b dc = $vdd_case
    alter vaz dc = 0
    alter vaz_b dc = $vdd_case
  end
  foreach input 0.25 0.4 0.55 0.7 0.8
    alter vin dc = $input
    op
    let level_error_mv = 1000 * (v(level) - v(in))
    print level_error_mv
    ac dec 40 10k 10G
    let loop = v(level) / (1 - v(level))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity_hz when loop_db=0
    meas ac phase_deg find loop_phase at=unity_hz
    let phase_margin_deg = 180 + phase_deg
    print phase_margin_deg
  end
end
.endc
.end
