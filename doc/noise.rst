Decision noise
==============

The noise of one decision is an estimate from the small-signal ``.noise``
analysis of ngspice. ngspice has no periodic noise analysis and its devices
are silent in transient, so the resolution testbench, which is a transient,
sees no noise at all. The estimate below comes from the noise testbench, run
on the schematic at typical with
``signoff sim signoff/elliq.toml noise --corner tt`` at the 50 mV tone
(0.155 of the tone, 7.8 mV differential peak, at each quadrature pair, the
lowest pair level near balance, which the Type-I code sweep gives at the slow
corner with the mixer and detector loads).

Method
------

The testbench contains the bias cell, the mux, the detector, the
sample-and-hold tracking the I pair, and a comparator in its compare phase.
The filter outputs are Thevenin sources of 100 ohm and 200 fF with the mixer
load of 500 ohm and 40 fF on every pin.

1. A transient at the tone level steps the I amplitude by 0.1 dB. The change
   of the hold voltage gives the detector gain, and the time to 63 % of the
   step gives the time constant of the hold.
2. A ``.noise`` analysis at 8 GHz gives the density of the collector
   difference referred to the source. Narrow-band noise around the tone has
   twice that density in the amplitude, which the hold sees through one pole,
   so its noise bandwidth is 1/(4 tau).
3. A ``.noise`` analysis of the hold voltage, with the detector at its
   operating point and the switch closed, gives the baseband noise. The
   spectrum is weighted by 4 sin^2(pi f dt) with dt = 70 ns before it is
   integrated, because only noise that differs between the I and Q samples,
   taken seven cycles apart, reaches the decision.
4. A ``.noise`` analysis of the first preamplifier output gives the
   comparator noise, weighted in the same way with dt = 5 ns for the offset
   storage and referred to the input by the preamplifier gain at 1 MHz.
5. The three parts are added in power and turned into dB against the
   detector gain times the tone amplitude.

The operating point of steps 2 to 4 carries no tone, so the rectifier is
biased as at zero amplitude. The estimate is good to a factor of about two.

The kit's rppd resistors do make thermal noise in ``.noise``. The same run
integrates the noise of a 20 kohm rppd into a 1 pF cap_cmim, and prints its
ratio to kT/C as ``rppd_noise_ratio``.

Results
-------

.. list-table:: Noise testbench at typical, 50 mV tone, schematic
   :header-rows: 1

   * - Quantity
     - Value
   * - rppd noise against kT/C
     - 1.008
   * - Detector gain at the pins
     - 3.8 V/V
   * - Hold step response to 63 %
     - 5.1 ns
   * - RF noise density at the source, 8 GHz
     - 7.6 nV/sqrt(Hz)
   * - Detector baseband noise, I-Q difference
     - 3.2 mV rms
   * - RF amplitude noise at the holds, I-Q difference
     - 0.24 mV rms
   * - Comparator noise, input referred
     - 0.37 mV rms
   * - Decision noise
     - 3.3 mV rms
   * - Equivalent I-Q error
     - 0.91 dB (one sigma), 2.7 dB (three sigma)

The estimate is far above the 0.1 dB that a decision must resolve, so the
resolution row, which passes in the noiseless transient, does not yet show
that the detector can make the decision in silicon. The baseband noise of the
detector is the largest part by an order of magnitude.
