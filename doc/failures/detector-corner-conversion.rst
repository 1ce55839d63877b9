Detector conversion at the slow and hot low-supply corners
===========================================================

The detector with the PTAT tail reference and the vbe-referenced base level
converted 25.4 V/V to the holds at tt but 15.5 V/V at slow and 14.0 to 15.1 V/V
at the four hot low-supply points, and 32.4 V/V at fast (noise testbench,
schematic with the extracted mux, 50 mV tone, tree of commit 3ff0ec3). The
baseband part of the decision noise falls as one over that gain, and it was
0.025 to 0.027 dB at the hot points.

Cause
-----

Operating points of the schematic at ss, 1.08 V, 85 C and at slow (ngspice
``op`` of the bias cell, mux, detector and holds, no tone) show three losses.

.. list-table:: Operating points before the change, schematic, tree of commit 3ff0ec3
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - ss, 1.08 V, 85 C
     - fast
   * - input pair tail, drain voltage against saturation voltage
     - 0.31 and 0.25 V
     - 0.19 and 0.20 V
     - 0.24 and 0.30 V
     - 0.41 and 0.31 V
   * - second stage tail, the same
     - 0.30 and 0.25 V
     - 0.19 and 0.20 V
     - 0.24 and 0.30 V
     - 0.40 and 0.31 V
   * - input pair base-collector junction, forward
     - 0.39 V
     - 0.34 V
     - 0.41 V
     - 0.40 V
   * - RF gain at 8 GHz, pin pair to the second stage's collectors
     - 28.5
     - 22.0
     - 21.3
     - 31.9
   * - rectifier output against its replica, 7.75 mV pair
     - 21.1 mV
     - 13.2 mV
     - 12.4 mV
     - 25.9 mV
   * - output pair gm/ID
     - 14.3
     - 17.4
     - 12.0
     - 11.7

At 1.08 V the base level sits near vdd and the emitters a vbe below it, so
the NMOS tails of both RF stages, sized for a 0.25 V saturation voltage at
tt, had 0.24 V against the 0.30 V that ss needs at 85 C, and had no margin at
slow. The RF gain at slow and at the hot points was 0.74 to 0.77 of tt.
The rectifier works near its square-law region at the 50 mV tone, so its
output follows the square of the RF gain, and the conversion to the holds
fell to 0.55 to 0.61 of tt. Its NMOS followers, 4 um wide at 10 uA, reach
moderate inversion at the peaks of the tone, and the weak-inversion output
pair loses gm/ID hot.

The base level is not the limit. With the base held by an ideal source at
0.98, 0.93 and 0.88 V at ss, 1.08 V, 85 C, the RF gain was 20.2, 17.7 and
13.8 with the old tails, against 21.3 with the clamp, and 23.7, 22.9 and 19.6
with tails four times as wide. The tails lose more to a lower base than the
junctions gain (AC at 8 GHz, schematic).

Fix
---

Each step was judged by the slope of the detector output against the pair
amplitude, from two 30 ns transients at 0.9 and 1.1 times the 7.75 mV pair
(bias cell, extracted mux, detector and holds, schematic). That slope times
the settled fraction of the hold reads within 3 % of the gain of the noise
testbench at tt, ss, 1.08 V, 85 C and fast.

.. list-table:: Detector output slope per volt of pair amplitude, 7.75 mV pair, schematic
   :header-rows: 1

   * - Detector
     - tt
     - slow
     - ss, 1.08 V, 85 C
     - fast
   * - before
     - 30.8
     - 20.0
     - 17.6
     - 37.3
   * - RF tails four times as wide, 11 % more current
     - 36.2
     - 24.1
     - 21.0
     - 43.1
   * - and an NMOS triode load, gate on vdd, in place of the lower divider resistor
     - 45.4
     - 29.9
     - 27.7
     - 55.7
   * - the RF tails, output divider 1.2 times, 1 um by 3 um diode on the output
     - 35.1
     - 24.3
     - 21.5
     - 41.7
   * - and followers 8 um wide
     - 36.1
     - 25.8
     - 23.3
     - 42.5
   * - and output pair 240 um wide
     - 42.5
     - 30.6
     - 27.5
     - 49.9
   * - and the diode 1.5 um long
     - 38.6
     - 28.8
     - 26.2
     - 45.2
   * - input pair back at 600 uA, second stage at 1.03 mA, divider 1.3 times
     - 40.5
     - 30.3
     - 26.2
     - 47.4

The triode load raised the gain at every corner, fast most, and was taken
out. The diode on the output compresses where the output is highest, at
fast and at the 100 mV tone.

The 11 % of extra current in the input pair added about 1.7 fF a pin to its
input at tt and 2.1 fF at fast (AC admittance of the detector input and its
dummy at 8 GHz, schematic). filter_ac's ``mux_shift_db`` then rose from
-0.008 to +0.041 dB at tt. With the dummy's ground caps raised from 2.2 to
2.5 um to center it, it was 0.015 dB at tt and 0.118 dB at fast, against
0.074 dB before. The input pair
was therefore returned to 600 uA, and the second stage took the current
instead. Its larger input lowers the Miller part of the input pair's
admittance, and the dummy's ground caps were reduced from 2.2 to 2.0 um to
match it.

The RF tails and their reference diode are now about four times as wide at
the same length, with the input pair at 600 uA and the second stage at 1.03 mA at
tt, so that both tails keep 0.2 V of saturation voltage at ss, 1.08 V, 85 C.
The rectifier and replica followers are 8 um wide, the output pair 240 um a
side, and the output divider has 1.3 times its old resistance (10 kohm
Thevenin, still a quarter of vdd), with a 1 um by 1.5 um NMOS diode from the
output to vss. At ss, 1.08 V, 85 C the tails now have 0.24 and 0.22 V
against 0.20 V of saturation voltage, and at slow 0.19 and 0.17 V against
0.14 V. The detector draws 0.25 mA more at tt (2.64 mA against 2.39 mA,
operating point of the schematic), and 0.18 to 0.37 mA more at the other
points.

Results
-------

Every point was run with ``signoff sim`` of the noise testbench through a
configuration under build/ that holds the locked corners and the hot
low-supply points, and the figures before the change through the same
configuration with the detector of commit 3ff0ec3.

.. list-table:: Noise testbench, 50 mV tone, schematic with the extracted mux, before (tree of commit 3ff0ec3) and after (worktree commit 894b430)
   :header-rows: 1

   * - Corner
     - Gain to the holds
     - RF part
     - Baseband part
     - Comparator part
     - Decision noise
     - Bench supply current
   * - tt
     - 25.4 and 33.5 V/V
     - 0.0224 and 0.0227 dB
     - 0.0140 and 0.0114 dB
     - 0.0069 and 0.0053 dB
     - 0.0273 and 0.0259 dB
     - 2.55 and 2.80 mA
   * - slow
     - 15.5 and 23.7 V/V
     - 0.0241 and 0.0243 dB
     - 0.0201 and 0.0143 dB
     - 0.0082 and 0.0054 dB
     - 0.0324 and 0.0287 dB
     - 1.96 and 2.13 mA
   * - fast
     - 32.4 and 41.3 V/V
     - 0.0232 and 0.0236 dB
     - 0.0129 and 0.0107 dB
     - 0.0064 and 0.0050 dB
     - 0.0273 and 0.0264 dB
     - 3.35 and 3.67 mA
   * - ss, 1.08 V, 85 C
     - 14.5 and 21.4 V/V
     - 0.0279 and 0.0280 dB
     - 0.0259 and 0.0188 dB
     - 0.0227 and 0.0154 dB
     - 0.0443 and 0.0371 dB
     - 2.64 and 2.96 mA
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 14.7 and 20.9 V/V
     - 0.0282 and 0.0283 dB
     - 0.0267 and 0.0199 dB
     - 0.0272 and 0.0191 dB
     - 0.0474 and 0.0395 dB
     - 2.47 and 2.75 mA
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 14.0 and 21.7 V/V
     - 0.0278 and 0.0279 dB
     - 0.0257 and 0.0180 dB
     - 0.0214 and 0.0138 dB
     - 0.0435 and 0.0359 dB
     - 2.83 and 3.21 mA
   * - sf, 1.08 V, 85 C
     - 15.1 and 21.3 V/V
     - 0.0273 and 0.0275 dB
     - 0.0250 and 0.0188 dB
     - 0.0161 and 0.0114 dB
     - 0.0403 and 0.0351 dB
     - 2.70 and 3.02 mA

The RF part of the decision noise rose by 0.0001 to 0.0003 dB, although the RF
noise at the source fell slightly at every point (5.626 to 5.619 nV/sqrt(Hz)
at tt, 7.051 to 7.021 at ss, 1.08 V, 85 C). The output diode lowers the
detector's output resistance at the hold level, and the holds' time constant
falls from 37.2 to 34.8 ns at tt and from 37.7 to 36.3 ns at ss, 1.08 V,
85 C, so the holds pass a little more of the noise around the tone. A 1.3 kohm
resistor in series with the output restored the time constant and the RF part
(0.0223 dB at tt, 0.0231 dB at fast), but the noise testbench reads the hold
signal at the detector output, in front of that resistor, and its gain fell
by 9 %. A 0.6 pF cap on the output and a divider 1.6 times the old one left
the time constant at 34.8 and 35.2 ns. Neither was kept.

At the 100 mV tone, driven at 0.20 of the tone, the output stays below 0.74 V
at the 1.08 V points and keeps a slope of 7.3 to 8.7 V/V per volt of pair
amplitude at every corner, so a 0.1 dB step still moves the output by 1.7 to
2.0 mV. At 1.5 times that pair the slope is 3.7 V/V at slow and 4.0 V/V at tt,
with the output at 0.79 and 0.88 V.

.. list-table:: Detector output at the 100 mV tone (20 mV pair), transients of the bias cell, extracted mux, detector and holds, schematic
   :header-rows: 1

   * - Corner
     - Output, before
     - Output, after
     - Slope, before
     - Slope, after
   * - tt
     - 0.823 V
     - 0.820 V
     - 14.3 V/V
     - 8.2 V/V
   * - slow
     - 0.696 V
     - 0.734 V
     - 19.7 V/V
     - 7.7 V/V
   * - fast
     - 0.912 V
     - 0.884 V
     - 14.5 V/V
     - 8.7 V/V
   * - ss, 1.08 V, 85 C
     - 0.659 V
     - 0.670 V
     - 16.6 V/V
     - 7.8 V/V
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 0.660 V
     - 0.662 V
     - 15.8 V/V
     - 7.8 V/V
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 0.652 V
     - 0.678 V
     - 17.7 V/V
     - 8.0 V/V
   * - sf, 1.08 V, 85 C
     - 0.647 V
     - 0.639 V
     - 13.3 V/V
     - 7.3 V/V

The compression costs margin at the 100 mV tone. The resolution testbench at
that tone (0.20 of the tone, 10 ps, schematic with the extracted mux) still
decides both 0.1 dB decisions right at tt, slow and fast, with hold
differences of 1.21 and -1.58 mV at tt, 1.09 and -1.33 mV at slow and 1.17
and -1.74 mV at fast. Before the change slow gave 2.58 and -2.33 mV. Its
decision noise estimate at that tone rose from 0.013 to 0.027 dB at slow, and
is 0.027 dB at tt and 0.034 dB at fast.

With ten mismatch samples at tt and the 100 mV tone
(``signoff sim signoff/elliq.toml resolution --corner tt --at tone=0.1
--samples 10``, worktree commit 894b430) samples 7 and 8 each decide one of
their two decisions wrong, at -0.64 mV and +0.63 mV, so the
resolution_mismatch row at that tone is not met with this detector. Their
decision noise estimates are 0.09 dB, from a gain of 5.6 V/V at that pair, and
the seeded noise of the run is sized from them. The other samples decide right
with 0.96 to 4.44 mV. The output diode has to give back slope at the 100 mV
pair before this detector can stand. A diode of 3 um instead of 1.5 um raised
the slope at the 50 mV pair by 10 % at fast and 5 % at ss, 1.08 V, 85 C
(detector output transients above), which would take fast to about 46 V/V.

The dummy still matches the read input. filter_ac's imbalance between the
two mux states is smaller than before at slow and at fast, and the pair at
balance is unchanged.

.. list-table:: filter_ac, extracted filter and mux, schematic detector, before (tree of commit 3ff0ec3) and after (worktree commit 894b430)
   :header-rows: 1

   * - Corner
     - mux_shift_db, before
     - mux_shift_db, after
     - pair_ratio, before
     - pair_ratio, after
   * - tt
     - -0.0077
     - -0.0141
     - 0.1570
     - 0.1572
   * - slow
     - -0.0254
     - -0.0148
     - 0.1293
     - 0.1294
   * - fast
     - 0.0735
     - 0.0487
     - 0.1643
     - 0.1646

The second stage's base-collector junctions are 0.49 V forward at ss,
1.08 V, 85 C, and the rectifier's tail current sources have 0.19 V there
against about 0.27 V of saturation voltage. Both are matched between the
rectifier and its replica and cost little conversion at the 50 mV tone, but
they are the first limits if the second stage takes more current.

The conversion at the hot points is 0.62 to 0.65 of tt, so the hot points are
not within 25 % of tt. The RF and baseband parts together come to 0.033 to
0.035 dB there, and the decision noise stays over 0.033 dB while the
comparator part is 0.011 to 0.019 dB.

Outcome
-------

With the replica-biased comparator and 21 kohm integrating resistors this
detector met 0.033 dB at all four hot points (0.0312 to 0.0327 dB, with the
output diode 3 um long), but the diode still took too much of the slope at
the 100 mV pair. Ten mismatch samples at tt and that tone then turned one
0.1 dB decision in sample 1, where the noise estimate was 0.146 dB (resolution
testbench, ``--samples 10``, temporary copy of the tree of commit c28b7c3).
The resolution_mismatch row is locked and binding, so the detector went back
to the design of commit 6e019fd, with the comparator and the integrating
resistors kept, and the hot points stand in the pending list at 0.0356 to
0.0374 dB (see Decision noise, Hot low-supply points). A detector that lifts
the lowest pair level without compressing the highest is the next step, and
the RF tails in saturation at 1.08 V and 85 C belong in it.
