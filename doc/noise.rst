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
for its whole phase, with a time constant near 34 ns at typical. Before every
decision the logic spends at least one clock cycle on clearing both holds to
ground through NMOS switches, while the new code already drives the DAC. The
holds therefore start every decision equal and carry nothing of the previous
one. Each hold switch is a transmission gate whose two halves turn on through
10 kohm and off through a pull-down or pull-up, so one hold opens before the
other closes.

The comparator takes each hold through a 1 pF series cap. During auto-zero the
preamp gates sit on a 0.4 V bias and the cap tops on the detector output, and
in the compare phase each top moves to its hold. The gates therefore stay near
0.4 V whatever the hold level, which reaches 0.75 V at the 100 mV tone, and
the PMOS preamp keeps its gain. The preamp's own offset is stored at its
output, and the second stage's at the latch inputs.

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
rounding decision use 7. The second and third decisions, after the jumps of 8
and 4 codes, clear for 3 and 2 cycles. The clear cycles take 9 of the 11 spare
cycles, so done rises on the 78th clock edge after reset release (0.775 us),
with 2 spare cycles left under 0.8 us. The Q phase of the rounding decision starts on the change to
code c+1 with no clear cycle of its own, so the start of that one-code step of
the DAC is integrated, weighted by about exp(-T/tau) against the end of the
phase.

Method
------

The testbench contains the bias cell, the mux, the detector, the
sample-and-hold and the comparator. The filter outputs are Thevenin sources of
100 ohm and 200 fF with the mixer load of 500 ohm and 40 fF on every pin,
sized so that the pair would be at 0.155 of the tone into the mixer load
alone. The mux and detector in the testbench load the pins further, to 0.123
of the tone at the slow corner with the 20 um mux. The Type-I code sweep of
filter_ac at the slow corner, with the mixer, mux and detector loads, puts the
lowest pair level near balance at 0.130 of the tone (``pair_ratio``), so the
testbench drives the detector a little below it (see the design failure note
Pair level of the noise testbench).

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
   compare phase and its inputs moved to the gate bias, where auto-zero
   leaves the preamp gates, gives the comparator noise, referred to its input
   by the gain to the latch inputs at 1 MHz.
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

.. list-table:: Noise testbench, 50 mV tone, clean-clone sign-off run of commit 821388e (extracted mux, other blocks schematic)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - Gain to the holds per volt of pin amplitude
     - 22.2 V/V
     - 17.3 V/V
     - 16.5 V/V
   * - Hold time constant
     - 33.8 ns
     - 39.5 ns
     - 28.6 ns
   * - 0.1 dB signal between the holds
     - 1.99 mV
     - 1.55 mV
     - 1.49 mV
   * - RF noise at the source, 8 GHz
     - 6.49 nV/sqrt(Hz)
     - 7.37 nV/sqrt(Hz)
     - 6.61 nV/sqrt(Hz)
   * - Baseband noise, I-Q difference
     - 384 uV
     - 328 uV
     - 439 uV
   * - Comparator noise at its input
     - 158 uV
     - 114 uV
     - 184 uV
   * - RF part
     - 0.026 dB
     - 0.029 dB
     - 0.028 dB
   * - Baseband part
     - 0.019 dB
     - 0.021 dB
     - 0.030 dB
   * - Comparator part
     - 0.008 dB
     - 0.007 dB
     - 0.012 dB
   * - Decision noise, one sigma
     - 0.034 dB
     - 0.037 dB
     - 0.043 dB

The decision noise is 0.034 to 0.043 dB, against the 0.033 dB at which 0.1 dB
is three sigma, so the project row on it is not met. The step between the two
phases also carries the drift that the comparator's series caps put on the
detector output, 0.23 mV at tt with no amplitude step, which adds 0.20 mV to
the signal between the holds (see the design failure note Comparator series
caps loading the detector output). Without it the signal at tt is 1.79 mV and
the decision noise 0.037 dB. The first landing gave
0.91 dB at typical with the same method and a 5 ns tracking hold.

Where the noise comes from
--------------------------

At 8 GHz the two input transistors make 46 % of the noise power at the
rectifier input at typical, the two mux switches 19 %, the degeneration
resistor 10 %, the filter's own 100 ohm sources 8 % and the second stage 5 %.
At ss, 1.08 V and 85 C the input transistors make 41 % and the mux switches
28 %. These shares come from the per-device summary that the noise testbench
writes (``rf_parts.txt`` in each run folder) with the 50 mV tone, extracted
mux and other blocks schematic, worktree commit 13173a4, run through a
configuration under build/ that adds the hot low-supply points of
signoff/crossed.toml to the locked corners.

The mux switches sit in series between the quadrature pin, about 41 ohm
resistive at 8 GHz, and the detector input, so their thermal noise adds to
the pin's almost in full. With 10 um switches (about 140 ohm each at
typical) they made 33 % of the noise power at typical and 43 % at ss, 1.08 V
and 85 C, 3.98 nV/sqrt(Hz) each at the source there. At 20 um they put
2.94 nV/sqrt(Hz) each at the source at that point, about half the noise
power. Their capacitance loads all four pins alike (39 fF a pin, see the
Drawn core document, section Switch size and pin load), which lowers the
pair at the detector, so the detector's own noise referred to the source
grows as the switches' falls.

.. list-table:: Noise testbench, 50 mV tone, extracted mux, 10 um (tree of commit 72ebdd0), 20 um (worktree commit 13173a4) and 15 um (the same tree drawn with ng = 6)
   :header-rows: 1

   * - Quantity
     - 10 um, ng = 4
     - 15 um, ng = 6
     - 20 um, ng = 8
   * - Pin load at 8 GHz, read pin, tt
     - 61.3 fF
     - 81.2 fF
     - 100.6 fF
   * - RF noise at the source, tt and ss 1.08 V 85 C
     - 6.49 and 8.58 nV/sqrt(Hz)
     - 6.27 and 8.03 nV/sqrt(Hz)
     - 6.24 and 7.84 nV/sqrt(Hz)
   * - Mux share of the RF noise power, tt and ss 1.08 V 85 C
     - 33 % and 43 %
     - 24 % and 34 %
     - 19 % and 28 %
   * - RF part, tt, slow, fast
     - 0.0264, 0.0289, 0.0280 dB
     - 0.0254, 0.0270, 0.0273 dB
     - 0.0253, 0.0264, 0.0274 dB
   * - RF part, ss 1.08 V 85 C
     - 0.0347 dB
     - 0.0325 dB
     - 0.0318 dB
   * - Gain to the holds, tt, slow, fast
     - 22.2, 17.3, 16.5 V/V
     - 21.6, 19.1, 15.6 V/V
     - 20.1, 18.8, 14.1 V/V
   * - Decision noise, tt, slow, fast
     - 0.0337, 0.0366, 0.0427 dB
     - 0.0333, 0.0338, 0.0438 dB
     - 0.0343, 0.0335, 0.0465 dB

The 15 um layout was drawn and extracted for this comparison alone, with its
lower stubs over three of six finger pitches. On the schematic mux a 30 um
switch (ng = 12) gave 6.17 nV/sqrt(Hz) at typical against 6.08 at 20 um, and
7.56 against 7.62 nV/sqrt(Hz) at ss, 1.08 V and 85 C, so the pin load then
costs as much as the switches save. The mux uses 20 um, which gives the
lowest RF part at typical, slow and ss, 1.08 V, 85 C, and within 0.0001 dB of
15 um at fast. The RF part is the floor that the detector's conversion gain
cannot lower, while the baseband and comparator parts fall with that gain. On
today's detector the smaller pair costs more baseband noise than the switches
save at typical and fast, where the decision noise rises by 0.0006 and
0.004 dB, while it falls by 0.003 dB at slow (see the design failure note Pin
load of wider mux switches). The switches now put 2.7 nV/sqrt(Hz)
at the source at typical, so the 4.5 nV/sqrt(Hz) that the RF part of the
target needs leaves 3.6 nV/sqrt(Hz) for the detector and the filter's
sources, which make 5.6 nV/sqrt(Hz) today.

Crossed corners
---------------

The noise and resolution testbenches were run once outside CI at two
crossings of the locked corners, through a temporary configuration with its
own corners (``signoff sim CONFIG noise resolution --at tone=0.05,0.1``, tree
of commit 821388e, extracted mux, other blocks schematic).

.. list-table:: Noise and resolution testbenches at crossed corners
   :header-rows: 1

   * - Quantity
     - ss, 1.08 V, -20 C, res/cap/hbt bcs
     - ff, 1.08 V, 85 C, res/cap/hbt bcs
   * - Gain to the holds per volt of pin amplitude, 50 mV tone
     - 30.1 V/V
     - 8.1 V/V
   * - RF part
     - 0.029 dB
     - 0.032 dB
   * - Baseband part
     - 0.013 dB
     - 0.056 dB
   * - Comparator part
     - 0.007 dB
     - 0.029 dB
   * - Decision noise, one sigma, 50 mV tone
     - 0.033 dB
     - 0.071 dB
   * - Decisions right, 50 mV tone (hold differences)
     - 2 of 2 (1.68 and -1.82 mV)
     - 2 of 2 (0.52 and -1.04 mV)
   * - Decisions right, 100 mV tone at 0.20 (hold differences)
     - 2 of 2 (1.04 and -4.25 mV)
     - 2 of 2 (2.58 and -3.89 mV)

At the slow, cold crossing an earlier comparator lost its first preamplifier
to a tail out of saturation when the holds sat at 0.41 V, and the comparator
part was then 0.114 dB. The series caps now hold the preamp gates near 0.4 V
at every hold level. Hot at low supply the rectifier followers and the
second RF stage lose gain together, and the detector gain falls to 8.1 V/V,
under the 10 V/V of the plan. That crossing still decides right, with about
half the margin of the locked corners, and is not mended.

Resolution with noise
---------------------

The resolution testbench (``benches/resolution.py``) runs the estimate above
at its own corner, tone and pair level, and then one transient of four
decisions: 3 dB Q above I, 0.1 dB I above Q, 3 dB I above Q and 0.1 dB Q
above I, each with a clear cycle, the 4-cycle phases for the 3 dB decisions
and the 7-cycle phases for the 0.1 dB ones. Only the two 0.1 dB decisions
count, and each follows a 3 dB decision the other way. The 50 mV tone is
driven at 0.155 of the tone, the lowest pair level near balance, where the
noise binds. The 100 mV tone is driven at 0.20, the highest, where the
detector output is largest and compresses most.

The whole decision noise of the estimate is referred to the source as the
in-phase noise of each pair's amplitude, which is the part an envelope
detector sees. Each pair's amplitude carries its own ``trrandom`` Gaussian
sequence, held for 1 ns, whose density is the estimate's. The seed is set
with ``rndseed`` from the run's sample seed, so a mismatch sample also draws
its own noise and every run repeats. The run starts with the holds cleared,
the comparator in auto-zero and a node set on the output latch, so its
operating point converges without the transient fallback, which the bench
treats as a failure.

In each run the mean of the two hold differences is the hold offset plus one
draw of noise, and the half difference is the 0.1 dB signal.

.. list-table:: Resolution testbench, 10 ps step, clean-clone sign-off run of commit 821388e
   :header-rows: 1

   * - Corner, tone
     - Decisions right
     - Hold difference, I above Q
     - Hold difference, Q above I
     - Decision noise of the estimate
   * - tt, 50 mV
     - 2 of 2
     - 2.65 mV
     - -0.83 mV
     - 0.034 dB
   * - slow, 50 mV
     - 2 of 2
     - 2.02 mV
     - -1.08 mV
     - 0.038 dB
   * - fast, 50 mV
     - 2 of 2
     - 1.19 mV
     - -1.41 mV
     - 0.044 dB
   * - tt, 100 mV
     - 2 of 2
     - 3.67 mV
     - -4.24 mV
     - 0.011 dB
   * - slow, 100 mV
     - 2 of 2
     - 2.20 mV
     - -4.29 mV
     - 0.014 dB
   * - fast, 100 mV
     - 2 of 2
     - 3.94 mV
     - -5.16 mV
     - 0.012 dB
   * - tt, 50 mV, 10 mismatch samples
     - 2 of 2 in each
     - 1.85 to 3.58 mV
     - -1.65 to -0.38 mV
     - 0.031 to 0.083 dB
   * - tt, 100 mV, 10 mismatch samples
     - 2 of 2 in each
     - 2.49 to 4.73 mV
     - -4.33 to -2.57 mV
     - 0.011 to 0.015 dB

The hold offset is 0.9 mV toward I at tt and 50 mV and 0.5 mV at slow, and
up to 1.0 mV toward Q at the 100 mV tone. Over the 50 mV mismatch samples the
offset lies between 0.5 and 1.6 mV toward I, against signals of 1.2 to
2.5 mV, and the closest decision (sample 8, Q above I) kept 0.38 mV. The
decision noise estimate of the samples spreads with their detector gain (12
to 28 V/V). The offset after auto-zero was not separated from the noise.

With the 20 um mux switches the ten samples at typical and the 50 mV tone
still decide right, but sample 8 keeps 31 uV on its Q-above-I decision
against 380 uV with 10 um, and sample 1 keeps 84 uV against 509 uV
(``signoff sim signoff/elliq.toml resolution --corner tt --at tone=0.05
--samples 10``, worktree commit 13173a4, and the same on the tree of commit
72ebdd0). The smaller pair lowers the signal between the holds, and the seeded
noise, sized from a larger estimate, moves these samples further toward I.
The nominal runs decide right with 2.79 and -0.51 mV at tt and 1.22 and
-1.15 mV at fast.

While the PMOS halves of the hold switches were driven straight from the
select lines, the opening and the closing hold overlapped through the
integrating node. At fast with the 50 mV tone that gave 1.3 mV toward Q, and
0.1 mV once they turned on through 10 kohm as the NMOS halves do (resolution
testbench, 10 ps, before and after the change). The remaining offset toward I
at the 50 mV tone comes from the comparator's series caps, which load the
detector output through gate_bias for about 100 ns after every step of the
output, and so load the I and the Q phase differently (see the design failure
note Comparator series caps loading the detector output).

The transient step was checked once at typical with the 50 mV tone and the
same noise seed, by rerunning the bench with ``RESOLUTION_STEP=6e-12`` in its
environment (``signoff sim signoff/elliq.toml resolution --corner tt --at
tone=0.05 --samples 0``, tree of commit 821388e), against the 10 ps run of the
clean-clone sign-off. The two steps make the same decisions, and the hold
differences agree within 80 uV, under 5 % of the 0.1 dB signal, so the bench
runs at 10 ps. Both ran with other runs on every core.

.. list-table:: Resolution testbench at two steps, tt, 50 mV tone, schematic
   :header-rows: 1

   * - Step
     - Decisions right
     - Hold differences
     - Latch inputs
     - Run time
   * - 10 ps
     - 2 of 2
     - 2.650 and -0.826 mV
     - 51.7 and -16.1 mV
     - 2.8 min
   * - 6 ps
     - 2 of 2
     - 2.729 and -0.851 mV
     - 53.3 and -16.6 mV
     - 4.8 min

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
   * - the same with the output pair degenerated by 1 kohm
     - 0.048 dB, taken out
   * - holds cleared to ground, series-cap comparator inputs, preamp at 100 uA
     - 0.034 dB (0.037 slow, 0.043 fast), clean-clone sign-off run of
       commit 821388e

The failure notes on the square-law rectifier, the comparator input switches
and common mode, the hold read at a switch edge, the filtered replica and the
detector output stage give the cause of each step. After these attempts the
decision noise row is not met at any locked corner. The largest remaining
parts are the input pair and the mux switches at 8 GHz.
