ELLIQ datasheet
===============

ELLIQ is a self-calibrating I/Q image-rejection block for an 8 GHz IF in IHP
SG13G2. It contains a one-stage RC polyphase filter with tunable triode
resistors, a detector chain that compares the I and Q amplitudes, a SAR that
searches the tuning code, and a string DAC that holds the code after
calibration. The filter and the mux are drawn, and every figure below is
simulated with their extracted layout and the other blocks as schematics
(transistors with estimated wire loads), unless it says otherwise. Each names
the run that made it.

Operation
---------

While rst_n is low the filter is Type-I, the code is 16 and the bias is on.
The bench drives the IF port with an 8 GHz tone through 100 ohm differential.
After rst_n is released and synchronised, the SAR makes five decisions, MSB
first, then one rounding decision, and done rises with the final code on the
78th clock edge after the release. Each decision first clears both holds with
its new code applied, then tracks I, then Q, through the shared detector, with
the comparator auto-zeroed during both tracking phases. The holds integrate
the detector output over their whole phase. The first four decisions track
for 4 cycles each, and the last SAR decision and the rounding decision for 7.
The holds are cleared for 1 cycle, or for 3 and 2 cycles after the jumps of 8
and 4 codes, so that the tuning gate has settled before I is tracked.

When done rises the filter switches to Type-II, the mux opens, the detector,
comparator and their bias power down and the logic stops its own clock. Only
the DAC (its reference, mirrors, replica, sink and string) stays powered.
Falling rst_n restarts calibration. rst_n must be held low for 2 us after the
supply is up, while the DAC starts, and for at least 100 ns to restart a
calibration after done, while the detector and comparator power up again.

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
pin or less. Every bench loads each quadrature pin with 500 ohm to 0.3 V and
40 fF.

Performance
-----------

Figures from ``.ci/run`` on a clean clone of commit 821388e (``signoff run
signoff/elliq.toml``), extracted filter and mux with the other blocks as
schematics, at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff,
1.32 V, 85 C), with the 50 mV and 100 mV tones.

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
     - 23 / 23
     - 8 / 9
   * - Code nearest the AC balance
     -
     - 16
     - 23
     - 9
   * - Residual Type-I imbalance (dB, 50 / 100 mV)
     - 0.2 max
     - 0.031 / 0.043
     - 0.078 / 0.058
     - 0.108 / 0.003
   * - Type-II image rejection, calibrated code (dB, 50 / 100 mV)
     - 35 min
     - 50.1 / 50.1
     - 44.9 / 44.9
     - 40.7 / 46.5
   * - Done after reset release (us)
     - 0.8 max
     - 0.775
     - 0.775
     - 0.775
   * - Power while calibrating (mW, 50 / 100 mV)
     - 4.5 max at tt
     - 4.34 / 4.33
     - 3.42 / 3.41
     - 5.24 / 5.22
   * - Power after done (uW, 50 / 100 mV)
     - 150 max at tt
     - 144.9 / 144.9
     - 121.0 / 121.0
     - 173.3 / 173.3

Image rejection over 20 mismatch samples at tt, with the gate set for 0.25 dB
of Type-I imbalance to either side of each sample's balance, is 35.8 dB at
worst (filter_ac). The Type-I and Type-II insertion losses per phase differ by
-0.13 dB at tt, against the 1.5 dB of the stretch row, because in Type-II the
50 ohm source drives twice as many branches.

Power is the mean of vdd times its current plus the ibias pin's power, from
the calibration transient, between reset release and done while calibrating
and from 30 ns after done to the end of the run after done. The limits apply
at tt. After done the DAC's replica, its feed mirrors and its sink draw most
of it, and 5 uW remain for the logic's leakage under 150 uW.

Crossed corners
---------------

The locked slow and fast corners pair the NMOS corner with passives that
partly cancel it. signoff/crossed.toml holds the five crossings that bound
the tuning range (ff with rppd wcs and cmim bcs at -20 and 85 C and 1.32 V,
ss and sf with rppd bcs and cmim wcs at 85 C and 1.08 V, and ss with every
passive bcs at -20 C and 1.08 V), and CI runs its tuning and filter_ac
testbenches there. The sweep of all 64 crossings is in the Tuning DAC and
bias document.

The whole calibration was run once at three crossings with the 50 mV tone
(``make calibrate-crossed``, tree of commit 821388e, extracted core).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Final code
     - AC code
     - Residual (dB)
     - Image rejection (dB)
     - Done (us)
   * - ff, 1.32 V, -20 C, rppd wcs, cmim bcs
     - 3
     - 3
     - 0.036
     - 55.8
     - 0.775
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 24
     - 28
     - 0.725
     - 27.1
     - 0.775
   * - ss, 1.08 V, -20 C, rppd, cmim and hbt bcs
     - 16
     - 16
     - 0.068
     - 45.5
     - 0.775

The hot, low-supply crossing misses the residual and image-rejection limits.
There the detector gives only 2.8 V/V of gain to the holds, and a hold offset
of about 1.5 mV toward I moves the balance that the comparator sees by about
0.6 dB (see the design failure note Detector gain hot at the low supply). It
stands in the pending list.

Conditions after calibration
----------------------------

The code is held after done, so anything that moves the filter's wRC after
calibration adds to the residual imbalance. The tuning testbench holds the
balance code and moves one condition at a time (``signoff sim
signoff/elliq.toml tuning --corner tt,slow,fast``, extracted core, -20 and
85 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Worst sensitivity
     - Allowed change for 0.1 dB
   * - filter common mode
     - 0.057 dB per 5 mV (slow, -20 C)
     - 8.8 mV
   * - vdd
     - 0.053 dB per 5 mV (slow, -20 C)
     - 9.4 mV
   * - temperature
     - 0.058 dB per 10 K (tt and fast, 85 C)
     - 17 K

Calibration must be restarted through rst_n when the die temperature has
moved by more than 15 K since the last calibration, or when the IF common mode
or the supply has moved by more than the values above.

Transient step check
--------------------

The 8 GHz transients use method=trap, whose fixed step h answers a tone w as
a continuous circuit answers (2/h) tan(w h / 2). At 6 ps that is 0.76 % above
8 GHz, worth 0.066 dB of Type-I imbalance. The whole-calibration transient
therefore runs at a 6 ps maximum step with its tone prewarped to
(2/h) atan(w h / 2), 7.940 GHz, which every reactance then sees as 8 GHz.
At the typical balance code (16) with the 50 mV tone, Type-I transients give
these imbalances against the AC sweep of the same circuit (``signoff sim
signoff/elliq.toml step_check --corner tt``, extracted filter and mux).

.. list-table::
   :header-rows: 1

   * - Analysis
     - Imbalance (dB)
     - Difference from AC (dB)
   * - AC
     - -0.023
     -
   * - Transient, 6 ps maximum step, prewarped tone
     - -0.027
     - 0.004
   * - Transient, 3 ps maximum step
     - -0.044
     - 0.021
   * - Transient, 1.5 ps maximum step
     - -0.031
     - 0.008

The residual imbalance after calibration is measured by a separate Type-I
transient at the final code with a 1.5 ps step. The resolution testbench
drives both pairs from the same sources through the same path, so the step
moves I and Q alike, and it runs at 10 ps (see the Decision noise document).


Noise
-----

The decision's input-referred noise is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The estimate and the run that made it are in the document Decision
noise. At the lowest pair level it is 0.034 dB one sigma at tt, 0.037 dB at
the slow corner and 0.043 dB at the fast corner (noise testbench, clean-clone
sign-off run of commit 821388e, 50 mV tone), against the 0.033 dB at which a
0.1 dB difference is three sigma. The resolution testbench adds seeded noise
of that size to its transient, and makes every 0.1 dB decision right at every
corner, at both tones and in each of its 10 mismatch samples at tt.
