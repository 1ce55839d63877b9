ELLIQ datasheet
===============

ELLIQ is a self-calibrating I/Q image-rejection block for an 8 GHz IF in IHP
SG13G2. It contains a one-stage RC polyphase filter with tunable triode
resistors, a detector chain that compares the I and Q amplitudes, a SAR that
searches the tuning code, and a string DAC that holds the code after
calibration. The filter and the mux are drawn, and every figure below is
simulated with their extracted layout and the other blocks as schematics
(transistors with estimated wire loads), unless it says that it comes from the
model or the routed logic. Unless a figure names another run, it comes from
``.ci/run`` on a clean clone of commit cce846a (``signoff run
signoff/elliq.toml``) at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives
and npn wcs) and fast (ff, 1.32 V, 85 C, bcs).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ifp, ifn
     - analog
     - IF port, 0.3 V common mode. Calibration tone input, IF output in use
   * - ip, in, qp, qn
     - analog
     - quadrature ports, 0.3 V common mode
   * - ibias
     - input
     - 20 uA into the pin, an NMOS reference diode to vss
   * - clk
     - input
     - 100 MHz
   * - rst_n
     - input
     - low resets, release starts calibration
   * - done
     - output
     - high once the final code is held and the filter is Type-II
   * - code[4:0]
     - output
     - final DAC code
   * - vdd, vss
     - supply
     - 1.2 V +/-10 %, -20 to 85 C

During calibration the mixers stay joined to the quadrature ports with their
LO off. Their output must then be 1 kohm differential or more and 40 fF per
pin or less. The testbenches load each quadrature pin with 500 ohm to 0.3 V
and 40 fF, and the filter_open testbench reads the balance with 100 kohm and
1 fF, the open end of that range.

Operation
---------

While rst_n is low the filter is Type-I, the code is 16 and the bias is on.
The holds are cleared onto the follower of the detector output, the mux
passes I and the comparator is auto-zeroed, so the first decision starts
from the detector's own level after a power-up or a long stay in done.
The bench drives the IF port with an 8 GHz tone through 100 ohm differential.
After rst_n is released and synchronised, the SAR makes five decisions, MSB
first, then one rounding decision, and done rises with the final code on the
78th clock edge after the release. Each decision first clears both holds with
its new code applied, then tracks I, then Q, through the shared detector, with
the comparator auto-zeroed during both tracking phases. The holds integrate
the detector output over their whole phase. The first four decisions track
for 4 cycles each, and the last SAR decision and the rounding decision for 7.
The holds are cleared for 1 cycle, or for 3 and 2 cycles after the jumps of 8
and 4 codes, so that the tuning gate has settled before I is tracked. The
rounding decision tracks I at the code c and Q at c + 1, and keeps 31 at
c = 31.

When done rises the filter switches to Type-II, the mux opens, the detector,
comparator and their bias power down and the logic stops its own clock. Only
the DAC (its reference, mirrors, replica, sink and string) stays powered.
Falling rst_n restarts calibration. rst_n must be held low for 2 us after the
supply is up and for 2 us to restart a calibration after done, while the DAC
settles. With a shorter restart reset the first decision is taken before the
tuning gate has settled and can fail to resolve 0.1 dB.

.. figure:: calibration_trace.png
   :width: 70%

   Calibration at tt with the 50 mV tone (calibration transient of the
   clean-clone CI run of commit cce846a, extracted filter and mux, drawn by
   ``make plots``). The search goes 16, 24, 20, 18, 17 and 16, and the
   rounding decision tracks Q at 17 and keeps 16. Each hold is cleared, then
   integrates the detector output through its phase. The testbench releases
   rst_n after 100 ns rather than the 2 us asked above, so the level
   follower, with both holds on it, is still slewing up (348 mV at 50 ns,
   465 mV when the first I phase starts) through the first decisions.

Performance
-----------

The whole calibration runs on transistors with the logic in d_cosim, with the
50 mV and 100 mV tones (open-circuit differential peak of the 100 ohm source).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - Final code (50 / 100 mV tone)
     -
     - 16 / 16
     - 24 / 24
     - 9 / 9
   * - Code nearest the AC balance
     -
     - 16
     - 24
     - 9
   * - Residual Type-I imbalance (dB, 50 / 100 mV)
     - 0.2 max
     - 0.030 / 0.044
     - 0.085 / 0.104
     - 0.037 / 0.011
   * - Type-II image rejection, calibrated code (dB, 50 / 100 mV)
     - 35 min
     - 50.5 / 50.5
     - 46.3 / 46.3
     - 45.7 / 45.7
   * - Type-II image rejection at the code nearest the balance read with 100 kohm and 1 fF a quadrature pin (dB, AC)
     - 35 min
     - 50.5
     - 46.3
     - 45.7
   * - Done after reset release (us)
     - 0.8 max
     - 0.775
     - 0.775
     - 0.775
   * - 0.1 dB decisions right, seeded noise (of 2, both tones)
     - 2 min
     - 2
     - 2
     - 2
   * - First 0.1 dB decision right after a 100 ns supply ramp from 0 V and 2 us of reset, seeded noise (of 2 orders, 50 mV)
     - 2 min
     - 2
     - 2 (tree of commit 9d2bae5)
     - 2 (tree of commit 9d2bae5)
   * - Spare codes below / above balance (worst of -20 and 85 C)
     - 2 min
     - 15 / 13
     - 23 / 6
     - 5 / 22
   * - Largest Type-I step within two codes of balance (dB)
     - 0.2 max
     - 0.156
     - 0.175
     - 0.142

Every corner and tone ends on the AC balance code. Before the holds were
cleared onto the level follower, the fast corner with the 50 mV tone ended
one code below it, because the 4-cycle decisions leaned 1.8 to 4.4 mV toward
I (see the design failure note Offset of the 4-cycle decisions missed by the
model).

The figure below gives the Type-I imbalance and the Type-II image rejection
against the code from AC sweeps of the filter through the DAC and the mux
(curves testbench, ``make plots`` on commit cce846a, extracted filter and
mux). The image rejection stays above 35 dB within about one code of the
balance, so the loop must find the balance code or its neighbour.

.. figure:: curves.png
   :width: 70%

   Type-I imbalance as the loop reads it (\|I\| with mux_i on, \|Q\| with
   mux_q on) and Type-II image rejection for a quadrature input, at 8 GHz.

Mismatch
--------

Mismatch samples are drawn at tt with the kit's mismatch models and fixed
seeds.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
   * - Type-II image rejection with the gate set 0.25 dB to either side of each sample's balance, 20 samples
     - 35 dB min
     - 35.9 dB worst
   * - 0.1 dB decisions right with seeded noise, 10 samples, both tones
     - 2 of 2
     - 2 in every sample
   * - Balance code over 20 samples, one sigma
     - 1 code max
     - 1.58 codes, not met
   * - Model draws reaching 35 dB, 200 draws (model, stretch)
     - 95 % min
     - 100 %, worst draw 42.9 dB

The code spread is set by the DAC replica's offset, which the loop follows,
so it costs no image rejection. A replica large enough for 1 code sigma would
break the power after done (see the Tuning DAC and bias document).

Crossed corners
---------------

The locked slow and fast corners pair the NMOS corner with passives that
partly cancel it. signoff/crossed.toml holds the five crossings that bound
the tuning range (ff with rppd wcs and cmim bcs at -20 and 85 C and 1.32 V,
ss and sf with rppd bcs and cmim wcs at 85 C and 1.08 V, and ss with every
passive bcs at -20 C and 1.08 V) and the four hot low-supply points, and CI
runs its tuning and filter_ac testbenches at all eight, with 2 spare codes at
each end at worst, and the noise and model readout testbenches at the hot
points. The sweep of all 64 crossings is in the Tuning DAC and bias document.

The whole calibration was run once with the 50 mV tone at three crossings
that bound the tuning range and at the four hot low-supply points
(``make calibrate-crossed`` on a clean clone of commit cce846a, extracted
filter and mux, the other blocks schematic). Every run ends on the AC
balance code, with 0.2 dB or less of residual and 35 dB or more of image
rejection, and the model's code agrees with the transistors' in each.

.. list-table::
   :header-rows: 1

   * - Point
     - Final code
     - AC code
     - Residual (dB)
     - Image rejection (dB)
     - Calibrating power (mW)
   * - ff, 1.32 V, -20 C, rppd wcs, cmim bcs
     - 3
     - 3
     - 0.040
     - 54.9
     - 3.24
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 28
     - 28
     - 0.070
     - 44.1
     - 3.29
   * - ss, 1.08 V, -20 C, rppd, cmim and hbt bcs
     - 17
     - 17
     - 0.069
     - 46.7
     - 2.69
   * - ss, 1.08 V, 85 C
     - 21
     - 21
     - 0.043
     - 47.3
     - 3.08
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 14
     - 14
     - 0.067
     - 51.3
     - 2.90
   * - sf, 1.08 V, 85 C
     - 20
     - 20
     - 0.043
     - 52.5
     - 3.12
   * - sf, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 27
     - 27
     - 0.016
     - 47.9
     - 3.34

Done rises 0.775 us after reset release at every point. The transient is
noiseless, so these runs show the loop's offsets and conversion at each
point, and the decision noise there is judged by the noise testbench (see
Noise). Before the detector's PTAT bias the hot crossing ended at code 24
against 28, with 0.72 dB and 27.1 dB (tree of commit 821388e).

Conditions after calibration
----------------------------

The code is held after done, so anything that moves the filter's wRC after
calibration adds to the residual imbalance. The tuning testbench holds the
balance code and moves one condition at a time (extracted core, -20 and
85 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Worst sensitivity
     - Allowed change for 0.1 dB
   * - filter common mode
     - 0.057 dB per 5 mV (slow, -20 C)
     - 8.7 mV (10 mV required, not met)
   * - vdd
     - 0.054 dB per 5 mV (slow, -20 C)
     - 9.3 mV
   * - temperature
     - 0.058 dB per 10 K (tt and fast, 85 C)
     - 17 K

Calibration must be restarted through rst_n when the die temperature has
moved by more than 15 K since the last calibration, or when the IF common mode
or the supply has moved by more than the values above.

Noise
-----

The decision's input-referred noise is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The resolution testbench adds seeded noise of that size to its
transient, so its 0.1 dB decisions are judged with noise. The 50 mV tone is
driven at the lowest pair level near balance (0.155 of the tone), where the
noise binds. The hot low-supply points are ss at 1.08 V and 85 C with the
passives typical, with rppd bcs and cmim wcs, and with rppd wcs and cmim bcs,
and sf at 1.08 V and 85 C.

.. list-table:: Noise testbench, 50 mV tone, schematic with the extracted mux, tree of commit 27889c1
   :header-rows: 1

   * - Figure, one sigma
     - tt
     - slow
     - fast
     - hot low-supply points
   * - RF part (dB)
     - 0.021
     - 0.023
     - 0.021
     - 0.026
   * - baseband part (dB)
     - 0.013
     - 0.019
     - 0.012
     - 0.023 to 0.025
   * - comparator part (dB)
     - 0.004
     - 0.006
     - 0.004
     - 0.008 to 0.009
   * - decision noise (dB), 0.033 max
     - 0.025
     - 0.030
     - 0.025
     - 0.036 to 0.037, not met
   * - conversion gain to the holds (V/V), at least 10 and half of tt
     - 22.0
     - 13.1
     - 28.5
     - 12.0 to 12.9

The decision noise meets the 0.033 dB at which a 0.1 dB difference is three
sigma at the locked corners but not at the hot low-supply points, where it
stands in the pending list (see the Decision noise document, Hot low-supply
points). The whole readout offset, referred to the pair (model readout
testbench, noiseless transient at the lowest pair level), is 0.007 to
0.009 dB for the 7-cycle decisions and 0.008 to 0.014 dB for the 4-cycle ones
at the locked corners and the hot low-supply points, against 0.02 dB.

Power
-----

.. list-table::
   :header-rows: 1

   * - State at tt
     - Analog (calibration testbench)
     - Logic (flow testbench, routed)
     - Total
     - Limit
   * - calibrating
     - 3.32 mW
     - 0.12 mW
     - 3.44 mW
     - 4.5 mW, and 4.0 mW of the project's own
   * - after done
     - 146.5 uW
     - 1.8 uW
     - 148.3 uW
     - 150 uW

The analog figures are the mean of vdd times its current plus the ibias pin's
power, from the calibration transient, between reset release and done while
calibrating and from 30 ns after done to the end of the run after done. Of
the calibrating figure, the detector chain takes 2.66 mA (noise testbench at
tt). After done the DAC's replica, its feed mirrors and its sink draw most of
it. The logic figures are OpenSTA's power of the routed SAR at typical
(1.2 V, 25 C) with the activity of an RTL calibration, with the registers
clocked through gates that open only where they change (see the Logic flow
document). At the slow corner the analog power is 2.31 mW calibrating and
122 uW after done, and at the fast corner 4.64 mW and 172 uW.

Model
-----

A real-number SystemVerilog model runs the SAR RTL against tables and figures
extracted at the corner of each calibration (see the Real-number model
document). The calibration testbench compares its final code and residual
with the transistors'. The transistor transient is noiseless, so the model
runs there with its noise off.

.. list-table::
   :header-rows: 1

   * - Corner, tone
     - Transistors: code, imbalance
     - Model: code, imbalance
     - Imbalance error (0.1 dB max)
   * - tt, 50 mV
     - 16, -0.030 dB
     - 16, -0.021 dB
     - 0.009 dB
   * - tt, 100 mV
     - 16, -0.044 dB
     - 16, -0.021 dB
     - 0.023 dB
   * - slow, 50 mV
     - 24, +0.085 dB
     - 24, +0.083 dB
     - 0.002 dB
   * - slow, 100 mV
     - 24, +0.104 dB
     - 24, +0.083 dB
     - 0.021 dB
   * - fast, 50 mV
     - 9, +0.037 dB
     - 9, +0.051 dB
     - 0.013 dB
   * - fast, 100 mV
     - 9, +0.011 dB
     - 9, +0.051 dB
     - 0.040 dB

The model ends on the transistors' code at every corner and tone. Its gate
settles after each code step with the time constant of the real gate (8.0,
11.1 and 5.2 ns), without which it ends one code low at the slow corner,
where the balance lies 0.02 codes from the middle of 23 and 24. Its 4-cycle
decisions take the 7-cycle offsets, since the holds cleared onto the level
follower leave both within 0.02 dB. Over 200 mismatch draws at tt with noise
on (yield testbench), every draw reaches 35 dB, the worst 42.9 dB and the median 47.9 dB.

Logic
-----

The SAR is checked by a Verilator testbench around the model (43 cases over
the whole code range, the comparator held high and low, rounding at 31, reset
in mid-search and no register change after done: 0 failures) and by an Icarus
reset test (0 unknown outputs). It is placed and routed by the stock OpenROAD
flow on sg13g2_stdcell: 423 cells, 55 of them registers and 7 clock gates, on
6604 um2, with no violation and a worst slack of 0.177 ns at the slow Liberty
corner (1.08 V, 125 C) and 0.096 ns at the fast one (1.32 V, -40 C), each with
a 5 % derate (see the Logic bench and Logic flow documents).

Layout
------

The filter with its mode switches and the mux are drawn by a gdstk script from
the kit's PCells, with common-centroid triode instances, a 2x2 main cmim array
with dummies and mirrored I and Q routes (see the Drawn core document). DRC
is clean with the kit's KLayout deck and LVS matches. On their own,
extracted, the drawn filter gives 47.9 to 58.7 dB of Type-II image rejection
and the mux adds 0.001 to 0.015 dB of imbalance over the three corners
(signoff/core.toml). The mux switches have since been widened from 10 um to
20 um, and the sign-off run of signoff/core.toml on worktree commit 57581b6
gives 47.8 to 58.5 dB and 0.007 to 0.009 dB for the drawing below.

.. figure:: layout_filter.png
   :width: 45%

   Filter, 72.9 um by 130.3 um.

.. figure:: layout_mux.png
   :width: 45%

   Mux, 26.3 um by 21.4 um.

Transient step check
--------------------

The 8 GHz transients use method=trap, whose fixed step h answers a tone w as
a continuous circuit answers (2/h) tan(w h / 2). At 6 ps that is 0.76 % above
8 GHz, worth 0.066 dB of Type-I imbalance. The whole-calibration transient
therefore runs at a 6 ps maximum step with its tone prewarped to
(2/h) atan(w h / 2), 7.940 GHz, which every reactance then sees as 8 GHz.
At the balance code of each corner with the 50 mV tone, Type-I transients
give these imbalances against the AC sweep of the same circuit (``make
step-check`` at tt, slow and fast, extracted filter and mux, tree of commit
7f39697 with the 8 and 10 ps steps added to the check).

.. list-table::
   :header-rows: 1

   * - Analysis
     - tt, code 16 (dB)
     - slow, code 23 (dB)
     - fast, code 9 (dB)
   * - AC
     - -0.025
     - -0.085
     - 0.042
   * - Transient, 10 ps maximum step, prewarped tone
     - -0.029
     - -0.078
     - 0.035
   * - Transient, 8 ps maximum step, prewarped tone
     - -0.029
     - -0.078
     - 0.034
   * - Transient, 6 ps maximum step, prewarped tone
     - -0.029
     - -0.078
     - 0.034
   * - Transient, 3 ps maximum step
     - -0.046
     - -0.094
     - 0.018
   * - Transient, 1.5 ps maximum step
     - -0.033
     - -0.082
     - 0.030

With the tone prewarped, 10 ps reads within 0.0003 dB of 6 ps at every
corner. The whole-calibration transient at tt with a 10 ps maximum step took
25 % fewer steps but as much CPU time, because each step then needed more
iterations, so it stays at 6 ps.

The residual imbalance after calibration is measured by a separate Type-I
transient at the final code with a 1.5 ps step. The resolution testbench
drives both pairs from the same sources through the same path, so the step
moves I and Q alike, and it runs at 10 ps (see the Decision noise document).
