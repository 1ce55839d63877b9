Decision noise
==============

Each decision of the calibration compares two integrals of the detector
output, one over the I phase and one over the Q phase. ngspice has no periodic
noise analysis and its devices are silent in transient, so the noise of one
decision is an estimate built from small-signal ``.noise`` analyses and one
short transient. The noise testbench (``benches/noise.py``) prints it at every
corner, and the resolution testbench adds seeded noise of the same size to its
transient.

Detector chain
--------------

The I or Q pair reaches the detector through the mux. An emitter-degenerated
npn13G2 pair (two emitters, 500 uA a side, 30 ohm) and its dummy load the two
pairs equally. A second, undegenerated pair in the main path alone lifts the
signal to about 50 mV a side, so the weak-inversion NMOS followers of the
full-wave rectifier work near their linear region. A PMOS differential stage
with an NMOS mirror compares the rectifier with its replica on the collector
midpoint, and its output rises with the amplitude from a quarter of vdd.

Each hold integrates the detector output through 12 kohm of rppd into 2 pF
for its whole phase, with a time constant near 35 ns at typical. Before every
decision the logic spends one clock cycle on clearing both holds onto one
node, a replica of the output's idle level, while the new code already drives
the DAC. The holds therefore start every decision equal and carry nothing of
the previous one.

.. list-table:: Decision sequence (one decision)
   :header-rows: 1

   * - Cycles
     - clear
     - mux
     - samp_i
     - samp_q
     - az
     - latch
   * - 1
     - high
     - I
     - low
     - low
     - high
     - low
   * - 4 or 7
     - low
     - I
     - high
     - low
     - high
     - low
   * - 4 or 7
     - low
     - Q
     - low
     - high
     - high
     - low
   * - 1
     - low
     - Q
     - low
     - low
     - low
     - second half

The first four decisions use 4-cycle phases and the last SAR decision and the
rounding decision use 7. The clear cycles take 6 of the 11 spare cycles, so
done rises on the 75th clock edge after reset release (0.745 us), with 5 spare
cycles left under 0.8 us. The Q phase of the rounding decision starts on the change to
code c+1 with no clear cycle of its own, so the start of that one-code step of
the DAC is integrated, weighted by about exp(-T/tau) against the end of the
phase.

Method
------

The testbench contains the bias cell, the mux, the detector, the
sample-and-hold and the comparator. The filter outputs are Thevenin sources of
100 ohm and 200 fF with the mixer load of 500 ohm and 40 fF on every pin, and
the pair is at 0.155 of the tone, the lowest level near balance.

1. A transient at 6 ps clears the holds, integrates the I pair for a 70 ns
   phase and the same pair 0.1 dB higher for the next. The hold's response
   inside the I phase gives its time constant tau and the fraction of a step
   it reaches in one phase. The step of the detector output between the two
   phases, times that fraction, gives the 0.1 dB signal between the holds.
2. A ``.noise`` analysis at 8 GHz gives the density at the rectifier input
   referred to the source, with each device's share. The amplitude noise of a
   narrow band around the tone has twice that density in its own quadrature.
3. A ``.noise`` analysis of hold_i with its switch closed gives the baseband
   noise through the hold's pole.
4. A ``.noise`` analysis of the latch inputs, with the comparator in its
   compare phase at the hold level of step 1, gives the comparator noise,
   referred to its input by the gain to the latch inputs at 1 MHz.
5. The RF and baseband spectra are weighted by the response of a hold cleared
   at the start of its phase and read at its end,
   ``|1 - exp(-T/tau - j 2 pi f T)|^2``, and by ``4 sin^2(pi f T)`` for the
   I-Q difference of two adjacent phases of length T = 70 ns. The comparator
   spectrum is weighted by ``4 sin^2(pi f 5 ns)``, because its offset storage
   removes what the noise was at the end of auto-zero, 5 ns before the strobe.
6. The three parts add in power and are turned into dB against the signal of
   step 1.

The operating point of the ``.noise`` analyses carries no tone, so the
rectifier is biased as at zero amplitude, while in operation its followers
conduct near the peaks. The estimate is good to a factor of about two. The
kit's rppd makes thermal noise in ``.noise``: the same run integrates a 20
kohm rppd into a 1 pF cap_cmim and prints its ratio to kT/C
(``rppd_noise_ratio``, 0.96 to 1.06).

Results
-------

.. list-table:: Noise testbench, 50 mV tone, schematic
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - Gain to the holds per volt of pin amplitude
     - 15.6 V/V
     - 13.7 V/V
     - 11.2 V/V
   * - Hold time constant
     - 34.7 ns
     - 40.9 ns
     - 28.8 ns
   * - 0.1 dB signal between the holds
     - 1.40 mV
     - 1.23 mV
     - 1.01 mV
   * - RF noise at the source, 8 GHz
     - 6.45 nV/sqrt(Hz)
     - 7.30 nV/sqrt(Hz)
     - 6.58 nV/sqrt(Hz)
   * - Baseband noise, I-Q difference
     - 381 uV
     - 328 uV
     - 436 uV
   * - Comparator noise at its input
     - 111 uV
     - 99 uV
     - 148 uV
   * - RF part
     - 0.026 dB
     - 0.028 dB
     - 0.028 dB
   * - Baseband part
     - 0.027 dB
     - 0.027 dB
     - 0.044 dB
   * - Comparator part
     - 0.008 dB
     - 0.008 dB
     - 0.015 dB
   * - Decision noise, one sigma
     - 0.039 dB
     - 0.040 dB
     - 0.054 dB

The three corners together took 2.7 CPU minutes
(``signoff sim signoff/elliq.toml noise --corner tt,slow,fast -j 1``).

The decision noise is 0.039 to 0.054 dB, against the 0.033 dB at which 0.1 dB
is three sigma, so the project row on it is not met. The first landing gave
0.91 dB at typical with the same method and a 5 ns tracking hold.

These runs fed the detector from a copy of the old reference diode. With the
ibias pin fed into the bias cell's own reference diode, as in the circuit, and
the mux drawn and extracted, the clean-clone sign-off run of commit 1e74662
gives 0.036 dB at tt, 0.038 dB at slow and 0.049 dB at fast, with 17.8, 15.5
and 13.1 V/V of gain to the holds.

Where the noise comes from
--------------------------

At 8 GHz the two input transistors make 37 % of the noise power at the
rectifier input at typical, the two mux switches 31 %, the degeneration
resistor 7 %, the filter's own 100 ohm sources 8 % and the second stage 4 %.
The mux switches alone, about 140 ohm each, put 3.7 nV/sqrt(Hz) at the source,
so the 4.5 nV/sqrt(Hz) that the RF part of the target needs leaves under 2.6
nV/sqrt(Hz) for the detector. A quieter mux (wider switches, with their
capacitance on the pairs) is needed before the RF part can fall much further.

At 2 MHz, inside the noise bandwidth of a decision, the rectifier followers
and their tails make about 56 % of the baseband noise on the hold, the
midpoint resistors of the replica 13 %, the output pair 19 %, its mirror 8 %
and the integrating resistor 2 %.

Crossed corners
---------------

The noise testbench was run once outside CI at two crossings of the locked
corners, through a temporary configuration with its own corners (schematic,
50 mV tone).

.. list-table:: Noise testbench at crossed corners, schematic
   :header-rows: 1

   * - Quantity
     - ss, 1.08 V, -20 C, res/cap/hbt bcs
     - ff, 1.08 V, 85 C, res/cap/hbt bcs
   * - Gain to the holds per volt of pin amplitude
     - 17.6 V/V
     - 6.2 V/V
   * - Hold level at the lowest pair level
     - 0.41 V
     - 0.32 V
   * - RF part
     - 0.029 dB
     - 0.031 dB
   * - Baseband part
     - 0.022 dB
     - 0.072 dB
   * - Comparator part
     - 0.011 dB
     - 0.028 dB
   * - Decision noise, one sigma
     - 0.038 dB
     - 0.084 dB

At the slow, cold crossing the holds sat at 0.41 V, where the tail of the
first comparator preamplifier left saturation, and the comparator part was
0.114 dB (1.8 mV at its input). The tail and the input pair were widened for
a lower saturation voltage and a lower gate drive, which gives the figures
above. Hot at low supply the rectifier followers and the second RF stage lose
gain together, and the detector gain falls to 6.2 V/V, under the 10 V/V of
the plan. That crossing is not mended.

Resolution with noise
---------------------

The resolution testbench (``benches/resolution.py``) runs the estimate above
at its own corner and tone, and then one transient of four decisions: 3 dB Q
above I, 0.1 dB I above Q, 3 dB I above Q and 0.1 dB Q above I, each with a
clear cycle, the 4-cycle phases for the 3 dB decisions and the 7-cycle phases
for the 0.1 dB ones. Only the two 0.1 dB decisions count, and each follows a
3 dB decision the other way.

The whole decision noise of the estimate is referred to the source as the
in-phase noise of each pair's amplitude, which is the part an envelope
detector sees. Each pair's amplitude carries its own ``trrandom`` Gaussian
sequence, held for 1 ns, whose density is the estimate's. The seed is set
with ``rndseed`` from the run's sample seed, so a mismatch sample also draws
its own noise and every run repeats. The run starts with the holds cleared,
the comparator in auto-zero and a node set on the output latch, so its
operating point converges without the transient fallback, which the bench
treats as a failure.

.. list-table:: Resolution testbench, 6 ps step, schematic
   :header-rows: 1

   * - Corner, tone
     - Decisions right
     - Hold difference, I above Q
     - Hold difference, Q above I
     - Injected noise at the source
     - CPU time
   * - tt, 50 mV
     - 2 of 2
     - 1.91 mV
     - -1.40 mV
     - 9.6 nV/sqrt(Hz)
     - 3.7 min
   * - tt, 100 mV
     - 2 of 2
     - 4.65 mV
     - -3.48 mV
     - 8.3 nV/sqrt(Hz)
     - 4.3 min
   * - slow, 50 mV
     - 2 of 2
     - 1.67 mV
     - -1.26 mV
     - 10.2 nV/sqrt(Hz)
     - 4.4 min
   * - fast, 50 mV
     - 2 of 2
     - 1.35 mV
     - -1.03 mV
     - 12.7 nV/sqrt(Hz)
     - 3.7 min
   * - tt, 50 mV, 10 mismatch samples
     - 2 of 2 in each
     - 1.56 to 3.05 mV
     - -2.78 to -0.76 mV
     - 9.8 to 14.0 nV/sqrt(Hz)
     - 3.8 min each

The typical 50 mV and slow rows were run before the noise steps were moved off
the control edges, which changes the noise draw. The first fast run stopped on a
step that fell on an edge, and the fast row is from the run after the move.
The mismatch samples ran with ``--samples 10 --at tone=0.05``. The 100 mV tone
was not run in mismatch, nor at slow and fast. In each run the mean of the two
hold differences is the hold offset plus one draw of noise, and the half
difference is the signal of 0.1 dB. Over the ten samples the mean lies between
-0.05 and 1.14 mV against signals of 1.3 to 2.8 mV, so the worst sample
(sample 5) carries about 0.06 dB of offset and noise together. The decision
noise estimate of the samples is 0.039 to 0.056 dB. The offset
after auto-zero was not separated from the noise.

The transient step was checked once at typical with the 50 mV tone and the
same noise seed, by rerunning the bench with ``RESOLUTION_STEP=3e-12`` in its
environment. The two steps make the same decisions, and the hold differences
agree within 26 uV, under 2 % of the 0.1 dB signal, so the bench runs at 6 ps.

.. list-table:: Resolution testbench at two steps, tt, 50 mV tone, schematic
   :header-rows: 1

   * - Step
     - Decisions right
     - Hold differences
     - Latch inputs
     - CPU time
   * - 6 ps
     - 2 of 2
     - 1.884 and -1.366 mV
     - 47.9 and -34.8 mV
     - 4.0 min
   * - 3 ps
     - 2 of 2
     - 1.910 and -1.380 mV
     - 48.6 and -35.2 mV
     - 6.7 min

Whole calibration
-----------------

One whole calibration was run at typical with the 50 mV tone, on the
schematic with the logic in d_cosim (``signoff sim`` of the calibration
bench, with the transient extended to 0.83 us and the ``level`` node added to
the filter testbench's detector instance in temporary copies). It took 17.5
CPU minutes, and ran before the comparator's preamplifier tail and input pair
were widened for the slow, cold crossing.

.. list-table:: Whole calibration at typical, 50 mV tone, schematic
   :header-rows: 1

   * - Figure
     - Value
   * - Final code
     - 15
   * - Code nearest balance from the AC sweep
     - 15
   * - Residual Type-I imbalance at the final code
     - 0.032 dB
   * - Type-II image rejection at the final code
     - 54.2 dB
   * - Done after reset release
     - 0.745 us
   * - Power while calibrating
     - 4.01 mW
   * - Power after done
     - 27.7 uW

Attempts
--------

.. list-table:: Decision noise at typical, 50 mV tone (noise testbench, schematic)
   :header-rows: 1

   * - Detector
     - Decision noise
   * - first landing: one RF stage, 5 ns tracking hold
     - 0.91 dB
   * - one RF stage at 500 uA a side, two emitters, 30 ohm, integrating hold
     - rectifier noise 3.2 times the 0.1 dB signal at the rectifier
       (exploration run)
   * - second RF stage, integrating holds, output falling from 0.46 vdd
     - 0.032 dB read at the switch edges, 0.087 dB at slow
   * - output rising from a quarter of vdd, comparator input transmission gates
     - 0.039 dB (0.040 slow, 0.054 fast)
   * - the same with the replica filtered through 100 kohm and 2 pF
     - 0.048 dB (0.072 slow), taken out
   * - the same with the rectifier followers at twice the current
     - 0.042 dB (0.044 slow), taken out

The failure notes on the square-law rectifier, the comparator input switches
and common mode, the hold read at a switch edge and the filtered replica give
the cause of each step. After these attempts the decision noise row is not
met at any locked corner. The largest remaining parts are the mux switches and
the input pair at 8 GHz and the rectifier followers at baseband.
