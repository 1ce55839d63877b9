ELLIQ drawn core testbench

* supplies and detector bias
vsupply vdd 0 {vdd}
iref vref 0 20u
xpref vref vref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpdet idet vref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmd idet idet 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* gate bias through the resistance of a dac tap
vgate gate_drive 0 0.9
rgate gate_drive gate 10k

* mode and mux controls
vtype2 type2_drive 0 0
rtype2 type2_drive type2 100
vtype2_b type2_b_drive 0 {vdd}
rtype2_b type2_b_drive type2_b 100
vmux_i mux_i_drive 0 0
rmux_i mux_i_drive mux_i 100
vmux_q mux_q_drive 0 0
rmux_q mux_q_drive mux_q 100

* tone or load at the IF port, 50 ohm a side
vifcm ifcm 0 0.3
vtone_p tone_p ifcm dc 0 ac 0.5
vtone_n tone_n ifcm dc 0 ac 0.5 180
rsource_p tone_p ifp 50
rsource_n tone_n ifn 50

* mixers as 500 ohm to 0.3 V and 40 fF a pin, with the quadrature drive behind them
vquadcm quadcm 0 0.3
vdrive_ip drive_ip quadcm dc 0 ac 0 0
vdrive_in drive_in quadcm dc 0 ac 0 180
vdrive_qp drive_qp quadcm dc 0 ac 0 90
vdrive_qn drive_qn quadcm dc 0 ac 0 270
rdrive_ip drive_ip ip 500
rdrive_in drive_in in 500
rdrive_qp drive_qp qp 500
rdrive_qn drive_qn qn 500
cmix_ip ip 0 40f
cmix_in in 0 40f
cmix_qp qp 0 40f
cmix_qn qn 0 40f

* drawn core
xfilter ifp ifn ip in qp qn gate type2 type2_b 0 vdd filter
xmux ip in qp qn mux_i mux_q det_p det_n dum_p dum_n 0 mux

* detector input stage and its dummy as the mux load
* The detector itself stays a schematic, so its input devices are written out here, sized as
* in the detector cell up to its second rf stage, which sets the load at 8 GHz. The tails
* mirror idet at the currents that the detector's own reference sets at typical.
xbfeed vdd vbase 0 rppd w=1u l=19.2u
xqcl vbase vbase clamp 0 npn13G2 nx=1 selft=0
xncl clamp clamp 0 0 sg13_lv_nmos w=1.5u l=1u ng=1
xcbl vbase 0 cap_cmim w=12u l=12u
xccp det_p basep cap_cmim w=11u l=11u
xccn det_n basen cap_cmim w=11u l=11u
xrbp vbase basep 0 rppd w=0.5u l=19.2u
xrbn vbase basen 0 rppd w=0.5u l=19.2u
xq1 col1 basep emit1 0 npn13G2 nx=2
xq2 col2 basen emit2 0 npn13G2 nx=2
xrde emit1 emit2 0 rppd w=24u l=0.46u
xie1 emit1 idet 0 0 sg13_lv_nmos w=50u l=0.5u ng=10
xie2 emit2 idet 0 0 sg13_lv_nmos w=50u l=0.5u ng=10
xrc1 vdd col1 0 rppd w=1u l=2.5u
xrc2 vdd col2 0 rppd w=1u l=2.5u
xcc3 col1 base3 cap_cmim w=12u l=12u
xcc4 col2 base4 cap_cmim w=12u l=12u
xrb3 vbase base3 0 rppd w=0.5u l=9.6u
xrb4 vbase base4 0 rppd w=0.5u l=9.6u
xq3 col3 base3 emit3 0 npn13G2 nx=1
xq4 col4 base4 emit3 0 npn13G2 nx=1
xie3 emit3 idet 0 0 sg13_lv_nmos w=65u l=0.5u ng=13
xrc3 vdd col3 0 rppd w=1u l=3.2u
xrc4 vdd col4 0 rppd w=1u l=3.2u

xdcp dum_p dbasep cap_cmim w=8u l=8u
xdcn dum_n dbasen cap_cmim w=8u l=8u
xdrbp vbase dbasep 0 rppd w=0.5u l=19.2u
xdrbn vbase dbasen 0 rppd w=0.5u l=19.2u
xdr dbasep dmid 0 rppd w=2u l=5u
xdc dmid dbasen cap_cmim w=4.1u l=4.1u
xdgp dbasep 0 cap_cmim w=2.2u l=2.2u
xdgn dbasen 0 cap_cmim w=2.2u l=2.2u

.control
* vectors go with each new plot, so values that cross analyses are kept in variables
let supply = @vsupply[dc]
set high = "$&supply"

* type-i balance of the filter alone, mux open
set gate_low = 0.4
set gate_high = "$&supply"
alter vgate dc = $gate_low
ac lin 1 8e9 8e9
let imbalance_low = db(v(ip) - v(in)) - db(v(qp) - v(qn))
set imbalance_low = "$&imbalance_low"
repeat 26
  let gate_mid = ($gate_low + $gate_high) / 2
  set gate_mid = "$&gate_mid"
  alter vgate dc = $gate_mid
  ac lin 1 8e9 8e9
  let same_side = (db(v(ip) - v(in)) - db(v(qp) - v(qn))) * $imbalance_low
  if same_side > 0
    set gate_low = $gate_mid
  else
    set gate_high = $gate_mid
  end
end
let balance = ($gate_low + $gate_high) / 2
set balance = "$&balance"
alter vgate dc = $balance
ac lin 1 8e9 8e9
let imbalance = db(v(ip) - v(in)) - db(v(qp) - v(qn))
echo "gate_v = $balance"
echo "filter_balance_db = $&imbalance"

* mux readings at that balance
alter vmux_i dc = $high
ac lin 1 8e9 8e9
let reading_i = db(v(det_p) - v(det_n))
set reading_i = "$&reading_i"
alter vmux_i dc = 0
alter vmux_q dc = $high
ac lin 1 8e9 8e9
let reading_q = db(v(det_p) - v(det_n))
let mux_imbalance = abs($reading_i - reading_q)
echo "reading_i_db = $reading_i"
echo "reading_q_db = $&reading_q"
echo "mux_imbalance_db = $&mux_imbalance"
alter vmux_q dc = 0

* type-ii image rejection at the same gate, quadrature drive, IF port loaded
alter vtype2 dc = $high
alter vtype2_b dc = 0
alter @vtone_p[acmag] = 0
alter @vtone_n[acmag] = 0
alter @vdrive_ip[acmag] = 1
alter @vdrive_in[acmag] = 1
alter @vdrive_qp[acmag] = 1
alter @vdrive_qn[acmag] = 1
ac lin 1 8e9 8e9
let wanted = db(v(ifp) - v(ifn))
set wanted = "$&wanted"
alter @vdrive_qp[acphase] = -90
alter @vdrive_qn[acphase] = 90
ac lin 1 8e9 8e9
let image = db(v(ifp) - v(ifn))
let filter_irr = abs($wanted - image)
echo "filter_irr_db = $&filter_irr"
.endc

.end
