Detector output stage limits at the 100 mV tone
===============================================

At the 100 mV tone the calibration ended 2 codes off at tt and slow and 7
codes off at fast. The second RF stage (q3, q4 on one 450 uA tail, no
degeneration) was suspected of limiting. Short transients of the bias cell,
mux, detector and holds alone show that the detector output stage limits
first, while the second stage and the rectifier still follow the amplitude.

Each run drives the I pair through the filter's Thevenin source (100 ohm,
200 fF, mixer load of 500 ohm and 40 fF) with the mux on I and the hold
switches open. The pin amplitude steps through 7.75 mV (0.155 of the 50 mV
tone) and 10 to 40 mV (0.5 to 2 times the 20 mV pair at 0.20 of the 100 mV
tone), each level held 20 ns, raised by 0.1 dB for 20 ns and lowered again.
The detector output is averaged over the last 8 ns of each step, and the
0.1 dB step is the middle average less the mean of its neighbours, which
removes a slow drift. The hold difference is that step times 0.868, the
fraction of a step that the noise testbench gives at tt for a 70 ns phase,
used at every corner. The resolution testbench drives 0.155 of the tone at
both tones, which is 15.5 mV of pin amplitude at the 100 mV tone.
The swings are differential amplitudes at the second stage's bases
(base3, base4) and collectors (col3, col4). All figures are from the
schematic, with the extracted mux, in ngspice at a 6 ps step. Each run took
100 to 110 CPU seconds.

The figures are those of an open output, so they run about 2.5 times the
gain that the noise testbench reports with the holds integrating. They are
comparable with each other only.

.. list-table:: Detector alone, schematic, 0.1 dB steps
   :header-rows: 1

   * - Pin amplitude
     - Corner
     - Output
     - 0.1 dB step at the output
     - Hold difference
     - Slope
     - Second stage input
     - Second stage output
   * - 7.75 mV
     - tt
     - 0.449 V
     - 4.13 mV
     - 3.59 mV
     - 46 V/V
     - 20.7 mV
     - 108 mV
   * - 10 mV
     - tt
     - 0.519 V
     - 4.63 mV
     - 4.02 mV
     - 40 V/V
     - 26.8 mV
     - 138 mV
   * - 15 mV
     - tt
     - 0.688 V
     - 8.24 mV
     - 7.16 mV
     - 47 V/V
     - 40.4 mV
     - 203 mV
   * - 20 mV
     - tt
     - 0.837 V
     - 6.02 mV
     - 5.22 mV
     - 26 V/V
     - 54.3 mV
     - 261 mV
   * - 30 mV
     - tt
     - 0.935 V
     - 1.91 mV
     - 1.65 mV
     - 5.5 V/V
     - 83.3 mV
     - 353 mV
   * - 40 mV
     - tt
     - 0.968 V
     - 1.08 mV
     - 0.94 mV
     - 2.3 V/V
     - 114 mV
     - 411 mV
   * - 7.75 mV
     - fast
     - 0.415 V
     - 3.40 mV
     - 2.95 mV
     - 38 V/V
     - 20.3 mV
     - 99 mV
   * - 10 mV
     - fast
     - 0.468 V
     - 3.72 mV
     - 3.23 mV
     - 32 V/V
     - 26.3 mV
     - 127 mV
   * - 15 mV
     - fast
     - 0.601 V
     - 7.70 mV
     - 6.69 mV
     - 44 V/V
     - 39.6 mV
     - 186 mV
   * - 20 mV
     - fast
     - 0.745 V
     - 9.31 mV
     - 8.08 mV
     - 40 V/V
     - 53.1 mV
     - 241 mV
   * - 30 mV
     - fast
     - 0.965 V
     - 7.00 mV
     - 6.08 mV
     - 20 V/V
     - 81.0 mV
     - 331 mV
   * - 40 mV
     - fast
     - 1.038 V
     - 2.26 mV
     - 1.97 mV
     - 4.9 V/V
     - 110 mV
     - 394 mV
   * - 7.75 mV
     - slow
     - 0.443 V
     - 3.25 mV
     - 2.82 mV
     - 36 V/V
     - 18.2 mV
     - 96 mV
   * - 15 mV
     - slow
     - 0.662 V
     - 6.09 mV
     - 5.28 mV
     - 35 V/V
     - 35.5 mV
     - 181 mV
   * - 20 mV
     - slow
     - 0.767 V
     - 2.92 mV
     - 2.53 mV
     - 13 V/V
     - 47.6 mV
     - 235 mV
   * - 30 mV
     - slow
     - 0.832 V
     - 1.40 mV
     - 1.22 mV
     - 4.0 V/V
     - 72.9 mV
     - 322 mV

The slope from one step to the next is not smooth below 15 mV (at tt it
falls from 46 to 40 V/V and rises again to 47 V/V), so a single figure is
good to about 15 %. The trend above 15 mV is far larger than that.

The second stage compresses only mildly. Its small-signal gain is 5.2 at tt,
and the incremental gain between 15 and 20 mV of pin amplitude is 4.2 (0.8 of
small signal) at tt and 4.4 (0.83) at slow, and 3.2 between 20 and 30 mV at
tt. A rerun at tt that also averaged rect against ref showed the rectifier
following the amplitude well past the 100 mV level.

.. list-table:: Rectifier and output stage at tt, schematic
   :header-rows: 1

   * - Pin amplitude
     - rect against ref
     - 0.1 dB step of rect against ref
     - tail2
     - Gain from rect to the output
   * - 7.75 mV
     - 13.6 mV
     - 0.42 mV
     - 0.973 V
     - 9.9
   * - 15 mV
     - 40.8 mV
     - 0.91 mV
     - 0.984 V
     - 9.1
   * - 20 mV
     - 60.9 mV
     - 1.09 mV
     - 0.993 V
     - 5.5
   * - 30 mV
     - 95.5 mV
     - 1.26 mV
     - 1.015 V
     - 1.5
   * - 40 mV
     - 120 mV
     - 0.96 mV
     - 1.030 V
     - 1.1

The step between rect and ref still grows up to 30 mV of pin amplitude. It is
the PMOS output pair that loses the slope. With 61 mV or more between its
gates, the weak-inversion pair has steered most of the 240 uA of xt2 to the
output, and the output rises to within about 0.1 V of tail2, where xg2b
leaves saturation. The output then clamps near 0.97 V at tt, 0.86 V at slow
(1.08 V supply) and 1.04 V at fast (1.32 V), so the low supply of the slow
corner loses the slope already at 20 mV (13 against 36 V/V). The fast corner
keeps 40 V/V at 20 mV on the detector alone, so the 7-code error there is not
explained by the detector's slope at that level. At the 100 mV tone the
output and the holds also sit above the 0.45 V where the comparator preamp
loses its gain (see Comparator preamp gates at the hold level), and that limit
applies at every corner.

The first change was emitter degeneration of the second stage, with q4
moved to its own emitter, 400 ohm of rppd (w=2u l=3.1u) between the two
emitters, the tail split into two 225 uA halves and a keep-alive device on
the new emitter. It keeps the output inside its range (0.50 V at 20 mV, tt)
and the slope now rises with the amplitude to 30 mV, but it gives up most of
the gain at the 50 mV tone, where the rectifier falls back toward its
square-law region.

.. list-table:: Second stage with 400 ohm of degeneration, schematic, detector alone
   :header-rows: 1

   * - Pin amplitude
     - Slope at tt
     - Output at tt
     - Slope at fast
     - Output at fast
   * - 7.75 mV
     - 11 V/V
     - 0.357 V
     - 9.0 V/V
     - 0.352 V
   * - 15 mV
     - 16 V/V
     - 0.428 V
     - 13 V/V
     - 0.405 V
   * - 20 mV
     - 18 V/V
     - 0.496 V
     - 15 V/V
     - 0.458 V
   * - 30 mV
     - 23 V/V
     - 0.654 V
     - 21 V/V
     - 0.585 V
   * - 40 mV
     - 17 V/V
     - 0.811 V
     - 20 V/V
     - 0.728 V

A second change moved the limit into the output stage itself. xt2 was split
into two 120 uA halves (w=24u ng=6 each), one for each source of the output
pair, with 1 kohm of rppd (w=1u l=3.85u) between the sources. The gain from
rect to the output falls by about 2.5. The slope between 0.5 and 1.5 times
the 100 mV pair now stays between 0.8 and 1.3 times its value at the 50 mV
pair, at tt and at slow, and it falls only at twice the 100 mV pair.

.. list-table:: Output pair with 1 kohm between its sources, schematic, detector alone
   :header-rows: 1

   * - Pin amplitude
     - Slope at tt
     - Output at tt
     - Slope at slow
     - Output at slow
   * - 7.75 mV
     - 16 V/V
     - 0.389 V
     - 14 V/V
     - 0.381 V
   * - 10 mV
     - 18 V/V
     - 0.425 V
     - 16 V/V
     - 0.413 V
   * - 15 mV
     - 21 V/V
     - 0.515 V
     - 18 V/V
     - 0.495 V
   * - 20 mV
     - 20 V/V
     - 0.611 V
     - 18 V/V
     - 0.582 V
   * - 30 mV
     - 15 V/V
     - 0.776 V
     - 11 V/V
     - 0.727 V
   * - 40 mV
     - 6.2 V/V
     - 0.869 V
     - 3.7 V/V
     - 0.790 V

.. list-table:: Noise testbench at tt, 50 mV tone, schematic, both changes
   :header-rows: 1

   * - Detector
     - Gain to the holds
     - 0.1 dB signal between the holds
     - Hold level
     - Decision noise
     - CPU time
   * - as drawn
     - 17.8 V/V
     - 1.60 mV
     - 0.430 V
     - 0.036 dB
     - 1.2 min
   * - second stage with 400 ohm
     - 2.31 V/V
     - 0.21 mV
     - 0.349 V
     - 0.193 dB
     - 1.2 min
   * - output pair with 1 kohm
     - 7.62 V/V
     - 0.68 mV
     - 0.376 V
     - 0.048 dB
     - 1.3 min

The degenerated second stage makes the decision noise five times worse at the
50 mV tone, because the rectifier falls back toward its square-law region.
Degenerating the output pair costs much less (0.036 to 0.048 dB), because the
rectifier followers, the largest baseband noise, sit ahead of it. Its
baseband noise at the holds falls from 387 to 253 uV for the I-Q difference,
less than the signal falls, and the comparator part grows from 0.007 to
0.016 dB. Both
noise runs used ``signoff sim signoff/elliq.toml noise --corner tt -j 1`` on
a temporary copy of the detector, and the detector is left as drawn.

The limit belongs to the output stage and not to the RF stages. A smaller
swing per volt between rect and ref, as with the source resistor, keeps the
slope at the 100 mV pair, but the output at that level still sits above the
0.45 V where the comparator preamp then lost its gain. Less first-stage gain
and a soft limit were not tried.

The detector was left as drawn. The 100 mV tone calibrates now that the holds
are cleared to ground and the comparator takes the holds through series caps
(see Holds cleared onto a weak idle level and Comparator preamp gates at the
hold level), because the compressed slope still leaves several millivolts of
hold signal for 0.1 dB. The resolution testbench drives 0.20 of the 100 mV
tone, the largest pair level near balance, where the output compresses most.
The 7-code error at fast came from the first decision, taken while the
detector was still starting (see First decision taken while the detector
starts).
