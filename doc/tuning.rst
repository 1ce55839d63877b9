Tuning DAC and bias
===================

The tuning gate of the filter's triode devices is driven by a 5-bit rppd
string whose taps stand on a replica of the triode. The replica's source is a
common-mode sense of the quadrature ports, so it carries the triode's body
bias, its gate follows the threshold once, and every tap follows the mixers'
common mode. A one-hot PMOS switch connects the selected tap to the gate. The
ibias pin feeds the reference diode in the bias cell, and every mirror of the
IP, the DAC's among them, takes its gate from that diode.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
   * - dac
     - gate
     - tuning gate of the filter's 32 triode instances
   * - dac
     - sel_b0 to sel_b31
     - one-hot tap select, low selects
   * - dac
     - ip, in, qp, qn
     - quadrature ports, I sensed and Q loaded through 2.5 kohm each
   * - dac
     - nbias
     - gate of the reference diode (the ibias pin)
   * - bias
     - ibias
     - pin current of 20 uA into the reference diode
   * - bias
     - en, en_b
     - enable of the detector and comparator currents
   * - bias
     - idet
     - 20 uA sourced into the detector's own NMOS diode
   * - bias
     - icmp
     - 10 uA sunk from the comparator's PMOS diode

Design
------

Replica and sense
~~~~~~~~~~~~~~~~~

Two rppd resistors of 2.5 kohm join the I ports at the sense node, which a
1 pF cmim holds while the gate charges, and two more join the Q ports at a
node of their own with no DC path. The sense node is a virtual ground for the
signal, and every port sees the same 2.5 kohm, five times the heaviest mixer
load. The replica is three 4 um by 0.13 um instances, the finger of the
triode, diode-connected from the sense node. It carries 88 uA at typical,
7.3 uA/um, a density at which its overdrive follows the triode's mobility over
temperature. Between the ss and ff corners the balance moves by 5 to 6 codes,
against about 24 codes with the two stacked diodes of the first landing. Nine
NMOS units of 10 uA at the sense node return the replica and string current,
so the net current into the ports is a few microamps and the sense node sits
within -4.9 to +10.7 mV of the ports' common mode at the locked and crossed
corners (tuning testbench, clean-clone CI run of commit 067340b).

That net current enters the I ports alone. In Type-I the I ports reach the IF
port's common mode through the filter's branches, about 100 ohm, but the Q
ports only through the filter's 20 kohm centre resistors, where a few
microamps would lift the Q triodes' sources by up to 10 mV once the mixers
are open. The Type-I balance therefore does not depend on the mixers'
impedance, and the row image_rejection_open_mixers judges the code nearest
the balance read with 100 kohm and 1 fF on each pin. It reads 45.7 to
50.5 dB at the locked corners and 44.1 to 54.9 dB at the crossings and hot
low-supply points (same run, extracted filter and mux).

Feeds and offset
~~~~~~~~~~~~~~~~

Ten PMOS units of 8.8 uA feed the replica through a 370 ohm rppd, which lifts
the bottom tap 30 mV above the replica gate at a low impedance. A wide PMOS in
weak inversion feeds the string with 3.3 uA from its top. The NMOS mirrors
that set both PMOS references have cascodes whose gate is the replica gate,
which keeps the supply out of the taps. The cascodes would hold the feeds off
at power-up, so a 0.15 um by 20 um PMOS from vdd pulls the replica gate up
with 0.1 to 0.3 uA. The feed mirror is two narrow units of the reference
length, whose ratio rises with temperature and brings the hot and cold
balance codes together.

String and select
~~~~~~~~~~~~~~~~~

The string is 22.9 kohm at typical and 20.6 kohm at the low rppd corner, from
the replica gate to the top tap. Its steps grow toward the top codes, where
the crossings with the lowest Type-I slope (cmim wcs, 85 C) balance, and stay
at or under 0.18 dB within two codes of every balance. Every tap sits above
0.75 V, so each select is a single 4 um PMOS.

Bias cell
~~~~~~~~~

The reference diode is two 8 um by 4 um NMOS units in moderate inversion,
so the sink at the sense node stays saturated down to a common mode of
0.25 V. The detector current comes from a PMOS mirror whose reference and
output gates are switched by en, and the comparator current from an NMOS unit
whose gate is switched from the reference. Clamps hold the idet and icmp
nets at their off rails when en is low. The reference diode, the DAC's
mirrors, the replica, the sink and the string stay on after done.

Start-up
--------

The feed mirrors' cascodes take their gate from the replica, which the feeds
supply, so the DAC has a second state with every feed off. The pull-up on the
replica gate leaves that state. From a 100 ns supply ramp with every node at
0 V, the replica gate is within 1 mV of its final value after 1.72 us at tt,
1.75 us at the slow corner and 1.68 us at the fast corner (DAC start-up
testbench, schematic), and the final value is the operating point that ngspice
finds. The reset must therefore be held for 2 us after the supply is up. The
cascodes add no loop gain to the feeds, so no stability row applies.

Gate settling
-------------

The gate load is the filter's 32 triode gates with their decoupling cmim,
about 0.72 pF. It sees the string below the selected tap, the offset resistor
and the replica's 1/gm, up to 22 kohm at code 31. The gate needs 3, 3 and 2
cycles before the I track phases of start-up and of the jumps of 8 and 4 codes.
The SAR applies each new code at the start of the decision's clear cycles,
which are 3 after the jump of 8 codes, 2 after the jump of 4 and 1 otherwise,
and code 16 is held through reset. The DAC settling testbench gives start-up
and the two jumps 3, 3 and 2 cycles and the later decisions none, which is
harder than the SAR's schedule. With it the gate is within 0.17 steps of its
settled tap at the end of every I track phase. With 2, 2 and 2 cycles the
fast-process crossing at -20 C reads 0.245 steps, and with 2, 1 and 1 it reads
0.38 steps.

Results
-------

Figures are from the schematic (transistors with estimated wire loads), made
with ``signoff sim signoff/elliq.toml BENCH --corner CORNER --samples 0`` for
the locked corners and ``signoff sim signoff/crossed.toml BENCH --corner
CORNER`` for the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - balance code at -20 C and 85 C
     - 2 to 29
     - 15.8, 17.6
     - 23.4, 24.1
     - 5.8, 8.5
   * - largest step within two codes of balance
     - 0.2 dB
     - 0.158 dB
     - 0.179 dB
     - 0.143 dB
   * - common-mode change for 0.1 dB
     - 10 mV or more
     - 70.8 mV
     - 8.5 mV, not met
     - 86.8 mV
   * - string resistance
     - 20 kohm or more
     - 22.9 kohm
     - 25.2 kohm
     - 20.6 kohm
   * - held-code drift per 10 K
     - printed
     - -0.029 dB
     - 0.035 dB
     - -0.058 dB
   * - gate error at the end of the I track phases
     - 0.25 steps
     - 0.171
     - 0.145
     - 0.109
   * - detector current, common mode 0.25 to 0.35 V
     - 17 to 23 uA
     - 21.9 uA
     - 20.6 uA
     - 22.9 uA
   * - comparator current, common mode 0.25 to 0.35 V
     - 8.5 to 11.5 uA
     - 10.4 uA
     - 9.8 uA
     - 10.9 uA
   * - detector current with en low
     - 0.1 uA
     - under 1 pA
     - under 1 pA
     - under 1 pA
   * - DAC, bias and pin power after done
     - 150 uW at tt
     - 138.6 uW
     - 116.7 uW
     - 160.3 uW
   * - Type-II image rejection, 0.25 dB either side of balance
     - 35 dB
     - 36.8 dB
     - 36.7 dB
     - 36.8 dB

The whole calibration on transistors at tt with the 50 mV tone (``signoff sim
signoff/elliq.toml calibration --corner tt --at tone=0.05``, schematic, 19 CPU
minutes) ends at code 16, the AC balance code, with 0.011 dB of residual
imbalance and 57.9 dB of image rejection, and reads 147.9 uW after done against
150 uW. That run uses the SAR as it stands, without the spare cycles above.

The detector and comparator currents do not move by 0.01 uA between a
common mode of 0.25 V and 0.35 V. Over 20 mismatch samples at typical the
balance code has a sigma of 1.41 codes (tuning testbench with the kit's
mismatch libraries, seeds 1 to 20), against 1 code.

Crossings
---------

Every crossing of NMOS corner (ss, ff, sf, fs) with rppd and cmim at either
extreme was run once with the tuning testbench at -20 C and 85 C and at 1.08 V
and 1.32 V, 64 runs on the schematic with HBT at typical. Every balance code
lies between 2.52 and 28.29, and every step within two codes of balance is
0.18 dB or less. The supply moves a balance code by up to 4.5 codes between
1.08 V and 1.32 V, because the feeds lose a little current near the top of
their range at 1.08 V.

.. list-table::
   :header-rows: 1

   * - NMOS
     - rppd
     - cmim
     - Temperature (C)
     - vdd (V)
     - Balance code
     - Largest step (dB)
     - Common mode for 0.1 dB (mV)
   * - ff
     - bcs
     - bcs
     - -20
     - 1.08
     - 8.63
     - 0.142
     - 45.8
   * - ff
     - bcs
     - bcs
     - -20
     - 1.32
     - 5.80
     - 0.143
     - 96.1
   * - ff
     - bcs
     - bcs
     - 85
     - 1.08
     - 10.53
     - 0.135
     - 54.5
   * - ff
     - bcs
     - bcs
     - 85
     - 1.32
     - 8.53
     - 0.135
     - 86.8
   * - ff
     - bcs
     - wcs
     - -20
     - 1.08
     - 20.63
     - 0.160
     - 54.9
   * - ff
     - bcs
     - wcs
     - -20
     - 1.32
     - 18.09
     - 0.152
     - 143.7
   * - ff
     - bcs
     - wcs
     - 85
     - 1.08
     - 22.72
     - 0.158
     - 68.1
   * - ff
     - bcs
     - wcs
     - 85
     - 1.32
     - 21.04
     - 0.155
     - 126.1
   * - ff
     - wcs
     - bcs
     - -20
     - 1.08
     - 5.24
     - 0.161
     - 38.9
   * - ff
     - wcs
     - bcs
     - -20
     - 1.32
     - 2.52
     - 0.163
     - 82.2
   * - ff
     - wcs
     - bcs
     - 85
     - 1.08
     - 6.42
     - 0.152
     - 47.2
   * - ff
     - wcs
     - bcs
     - 85
     - 1.32
     - 4.50
     - 0.153
     - 76.3
   * - ff
     - wcs
     - wcs
     - -20
     - 1.08
     - 16.42
     - 0.160
     - 45.4
   * - ff
     - wcs
     - wcs
     - -20
     - 1.32
     - 13.72
     - 0.151
     - 118.5
   * - ff
     - wcs
     - wcs
     - 85
     - 1.08
     - 18.07
     - 0.158
     - 57.5
   * - ff
     - wcs
     - wcs
     - 85
     - 1.32
     - 16.25
     - 0.152
     - 110.9
   * - fs
     - bcs
     - bcs
     - -20
     - 1.08
     - 11.71
     - 0.143
     - 39.8
   * - fs
     - bcs
     - bcs
     - -20
     - 1.32
     - 8.64
     - 0.143
     - 96.5
   * - fs
     - bcs
     - bcs
     - 85
     - 1.08
     - 13.36
     - 0.140
     - 47.3
   * - fs
     - bcs
     - bcs
     - 85
     - 1.32
     - 11.22
     - 0.137
     - 84.4
   * - fs
     - bcs
     - wcs
     - -20
     - 1.08
     - 23.19
     - 0.168
     - 45.7
   * - fs
     - bcs
     - wcs
     - -20
     - 1.32
     - 20.58
     - 0.161
     - 144.6
   * - fs
     - bcs
     - wcs
     - 85
     - 1.08
     - 24.96
     - 0.165
     - 57.3
   * - fs
     - bcs
     - wcs
     - 85
     - 1.32
     - 23.21
     - 0.161
     - 122.5
   * - fs
     - wcs
     - bcs
     - -20
     - 1.08
     - 8.08
     - 0.160
     - 33.3
   * - fs
     - wcs
     - bcs
     - -20
     - 1.32
     - 5.11
     - 0.162
     - 80.5
   * - fs
     - wcs
     - bcs
     - 85
     - 1.08
     - 9.03
     - 0.152
     - 40.6
   * - fs
     - wcs
     - bcs
     - 85
     - 1.32
     - 6.92
     - 0.154
     - 76.6
   * - fs
     - wcs
     - wcs
     - -20
     - 1.08
     - 19.04
     - 0.170
     - 37.3
   * - fs
     - wcs
     - wcs
     - -20
     - 1.32
     - 16.23
     - 0.160
     - 114.6
   * - fs
     - wcs
     - wcs
     - 85
     - 1.08
     - 20.35
     - 0.167
     - 46.5
   * - fs
     - wcs
     - wcs
     - 85
     - 1.32
     - 18.44
     - 0.160
     - 107.6
   * - sf
     - bcs
     - bcs
     - -20
     - 1.08
     - 14.55
     - 0.149
     - 22.9
   * - sf
     - bcs
     - bcs
     - -20
     - 1.32
     - 10.87
     - 0.144
     - 90.3
   * - sf
     - bcs
     - bcs
     - 85
     - 1.08
     - 15.98
     - 0.147
     - 28.7
   * - sf
     - bcs
     - bcs
     - 85
     - 1.32
     - 13.42
     - 0.141
     - 80.2
   * - sf
     - bcs
     - wcs
     - -20
     - 1.08
     - 25.49
     - 0.174
     - 23.5
   * - sf
     - bcs
     - wcs
     - -20
     - 1.32
     - 22.42
     - 0.166
     - 127.9
   * - sf
     - bcs
     - wcs
     - 85
     - 1.08
     - 26.97
     - 0.172
     - 30.4
   * - sf
     - bcs
     - wcs
     - 85
     - 1.32
     - 24.88
     - 0.166
     - 115.9
   * - sf
     - wcs
     - bcs
     - -20
     - 1.08
     - 10.92
     - 0.160
     - 16.5
   * - sf
     - wcs
     - bcs
     - -20
     - 1.32
     - 7.19
     - 0.162
     - 75.2
   * - sf
     - wcs
     - bcs
     - 85
     - 1.08
     - 11.61
     - 0.153
     - 21.3
   * - sf
     - wcs
     - bcs
     - 85
     - 1.32
     - 8.95
     - 0.155
     - 72.8
   * - sf
     - wcs
     - wcs
     - -20
     - 1.08
     - 21.56
     - 0.177
     - 15.4
   * - sf
     - wcs
     - wcs
     - -20
     - 1.32
     - 18.13
     - 0.168
     - 105.0
   * - sf
     - wcs
     - wcs
     - 85
     - 1.08
     - 22.52
     - 0.173
     - 20.8
   * - sf
     - wcs
     - wcs
     - 85
     - 1.32
     - 20.13
     - 0.169
     - 101.4
   * - ss
     - bcs
     - bcs
     - -20
     - 1.08
     - 16.29
     - 0.154
     - 14.0
   * - ss
     - bcs
     - bcs
     - -20
     - 1.32
     - 12.06
     - 0.144
     - 90.3
   * - ss
     - bcs
     - bcs
     - 85
     - 1.08
     - 17.57
     - 0.153
     - 17.9
   * - ss
     - bcs
     - bcs
     - 85
     - 1.32
     - 14.58
     - 0.145
     - 82.2
   * - ss
     - bcs
     - wcs
     - -20
     - 1.08
     - 26.96
     - 0.176
     - 13.4
   * - ss
     - bcs
     - wcs
     - -20
     - 1.32
     - 23.41
     - 0.169
     - 126.8
   * - ss
     - bcs
     - wcs
     - 85
     - 1.08
     - 28.29
     - 0.177
     - 17.9
   * - ss
     - bcs
     - wcs
     - 85
     - 1.32
     - 25.79
     - 0.169
     - 115.5
   * - ss
     - wcs
     - bcs
     - -20
     - 1.08
     - 12.87
     - 0.158
     - 9.5
   * - ss
     - wcs
     - bcs
     - -20
     - 1.32
     - 8.37
     - 0.162
     - 74.8
   * - ss
     - wcs
     - bcs
     - 85
     - 1.08
     - 13.39
     - 0.154
     - 12.8
   * - ss
     - wcs
     - bcs
     - 85
     - 1.32
     - 10.07
     - 0.154
     - 72.3
   * - ss
     - wcs
     - wcs
     - -20
     - 1.08
     - 23.35
     - 0.179
     - 8.5
   * - ss
     - wcs
     - wcs
     - -20
     - 1.32
     - 19.20
     - 0.172
     - 103.3
   * - ss
     - wcs
     - wcs
     - 85
     - 1.08
     - 24.09
     - 0.176
     - 12.0
   * - ss
     - wcs
     - wcs
     - 85
     - 1.32
     - 21.10
     - 0.171
     - 100.2

The crossings that bound the range and the steps are kept in
signoff/crossed.toml with the tuning and filter_ac testbenches. They are the
ff crossings at rppd wcs and cmim bcs (-20 C and 85 C, 1.32 V) at the bottom
of the range and the ss and sf crossings at rppd bcs, cmim wcs and 85 C
(1.08 V) at its top. Their runs take about 3 CPU minutes, and the locked
corners' tuning and filter_ac runs about 4.6 more. The filter_ac testbench
takes about 150 CPU seconds at ss and -20 C, so the cold ss crossing at the top
of the range (code 26.96, 36.8 dB) was run once and left out of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Balance code
     - Largest step (dB)
     - Image rejection (dB)
     - CPU seconds, tuning and filter_ac
   * - ff, rppd wcs, cmim bcs, 1.32 V, -20 C
     - 2.52
     - 0.163
     - 36.3
     - 41
   * - ff, rppd wcs, cmim bcs, 1.32 V, 85 C
     - 4.50
     - 0.153
     - 36.6
     - 61
   * - ss, rppd bcs, cmim wcs, 1.08 V, 85 C
     - 28.29
     - 0.177
     - 36.7
     - 42
   * - sf, rppd bcs, cmim wcs, 1.08 V, 85 C
     - 26.97
     - 0.172
     - 36.7
     - 32

Rows not met
------------

Common-mode tolerance at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.08 V and -20 C the top tap sits near 1.01 V, which leaves the string
feed about 70 mV. The feed then loses about 0.6 % of its current for 5 mV of
common mode, the taps near the balance follow the common mode by 4.5 mV
instead of the 5.5 mV that the triode needs, and 0.1 dB is reached after 8.5 mV
(rppd wcs, cmim wcs) and 9.5 mV (rppd wcs, cmim bcs). Every other crossing,
and every corner at 1.32 V, tolerates 12 mV or more. Three designs were run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slow corner figure
   * - 10 um by 2 um PMOS string feed at 5 uA
     - 3.1 mV
   * - string feed and reference 200 um and 400 um wide in weak inversion, sink balanced against the feeds
     - 8.4 mV
   * - cascoded NMOS mirrors and the feed through the offset resistor, then the replica feed widened into weak inversion
     - 6.3 mV, then 8.5 mV

A 2 um string feed and reference (300 um and 800 um) gave 6.2 mV. The limit is
the headroom of any current source that feeds a node 70 mV below a 1.08 V
supply, so the row stays unmet with 8.5 mV.

Code spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The replica's threshold mismatch moves every tap together. At typical a step
near balance is about 2.6 mV, and 1 code sigma needs about 2.2 mV of tap sigma,
which takes a replica of about 19 um at 0.13 um. At the density that keeps the
crossings inside the 27 codes between the spare codes, that is about 130 uA,
which with the mirrors exceeds the 150 uW after done. Three designs were run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code sigma, 20 samples at tt
   * - two replica fingers (8 um) at 10 uA/um, 4 um by 4 um feed mirrors (signoff sim, tuning, tt)
     - 1.40
   * - three replica fingers (12 um), same mirrors (signoff sim, tuning, tt)
     - 1.50
   * - three replica fingers, 8 um by 8 um feed mirrors (tuning testbench, seeds 1 to 20)
     - 1.09, with the crossings spread over more than 31 codes
   * - final design (tuning testbench, seeds 1 to 20)
     - 1.41

The row stays unmet with 1.41 codes. The clean-clone sign-off run of commit
1e74662, on the drawn core, gives 1.58 codes over its 20 samples.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Testbench
     - Content
     - CPU time of one run at one corner
   * - tuning
     - Type-I AC at 8 GHz over the 32 codes, balance code, spare codes, steps, drift, common-mode and supply sensitivity, string resistance
     - 5 s
   * - dac_settling
     - transient of the DAC on the filter's gates, selects driven through inverters, two SAR searches with the spare cycles above
     - 20 s
   * - bias_op
     - operating points at the mixers' common mode of 0.25, 0.30 and 0.35 V, then with en low
     - 2 s
   * - dac_startup
     - transient from a supply ramp with every node at 0 V
     - 3 s
   * - filter_ac
     - Type-I balance and Type-II image rejection with the DAC on the pin source
     - 35 s at tt, 150 s at the slow corner

The benches that feed the ibias pin do so through a PMOS mirror of a bench
reference on its own supply, so the pin sees the compliance of a real source.
