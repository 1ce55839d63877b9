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

The I or Q pair reaches the detector through the mux and a 180 fF cmim on
each side. The input pair is an npn13G2 pair with two emitters a side, 600 uA
a side at tt and 5 ohm of rppd between the emitters, into 700 ohm loads. A
passive copy of its input admittance at 8 GHz (about 30 fF and 0.7 mS a side)
loads the parked pair alike, where a second input pair drawing 1 mA did
before. A second, undegenerated pair on an 800 uA tail, in the main path
alone, lifts the tone into 900 ohm loads. The full-wave rectifier is a pair of
4 um NMOS followers on a common source, with a replica on the collector
midpoint, and a PMOS differential stage of 120 um a side with an NMOS mirror
compares the rectifier with the replica. Its output rises with the amplitude
from a quarter of vdd, set by a divider rather than a diode so that no 1/gm
adds to the output resistance.

The passive dummy matches the read input within 1 fF at every locked corner
and hot low-supply point, against the 4 fF that the mux allows, and it moved
the imbalance between the two mux states (filter_ac's ``mux_shift_db``) from
0.112, 0.084 and 0.124 dB with the dummy pair to -0.008, -0.025 and 0.074 dB
at tt, slow and fast (tree of commit 3ff0ec3).

.. list-table:: Pin load at 8 GHz, pair read and pair parked (pin load testbench, schematic detector, extracted mux, tree of commit 27889c1)
   :header-rows: 1

   * - Corner
     - Read
     - Parked
   * - tt
     - 103.6 fF, 802 ohm
     - 103.9 fF, 789 ohm
   * - slow
     - 92.8 fF, 640 ohm
     - 92.5 fF, 598 ohm
   * - fast
     - 107.2 fF, 874 ohm
     - 106.2 fF, 966 ohm
   * - ss, 1.08 V, 85 C
     - 95.0 fF, 635 ohm
     - 95.0 fF, 638 ohm
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 94.6 fF, 648 ohm
     - 94.1 fF, 686 ohm
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 95.5 fF, 625 ohm
     - 96.0 fF, 596 ohm
   * - sf, 1.08 V, 85 C
     - 97.0 fF, 655 ohm
     - 96.9 fF, 661 ohm

The RF tails and the output pair's tails are mirrored from a PTAT current,
two Widlar cells in cascade off the bias mirror, so the HBT transconductance
holds over temperature. The cells run from the bias cell's current and are
not self-biased, so they need no start-up. The bases of both RF pairs sit on
vdd through 5 kohm until a vbe and an NMOS threshold clamp them, which
happens hot and at the high supply, where the tails have room to spare. At
the 50 mV tone the rectifier works near its square-law region, so the
conversion follows the square of the RF gain.

The conversion still falls at the slow and hot low-supply points, to about
0.55 of tt, because both RF tails sit below their saturation voltage at
1.08 V and 85 C. A detector with tails four times as wide, a 1.03 mA second
stage, wider followers and output pair and a compressing diode on the output
held the hot points at 0.62 to 0.65 of tt, but it compressed the 100 mV tone
so far that one or two of ten mismatch samples turned a 0.1 dB decision at
that tone, with the diode 1.5 um or 3 um long. It was taken out (see the
design failure note Detector conversion at the slow and hot low-supply
corners).

Each hold integrates the detector output through its own 21 kohm of rppd
into 2 pF for its whole phase, with a time constant near 56 ns at typical.
Before every decision the logic spends at least one clock cycle on clearing
the holds, while the new code already drives the DAC. The clear shorts the two
holds together and onto ``level``, the output of a follower of the detector
output inside the samplehold. The holds therefore start every decision equal
and carry nothing of the previous one, and they start at the detector
output's own level. A hold that connects then draws almost no current from
the detector output, so the I phase, which follows the clear, and the Q
phase, which follows the I phase, find that output in the same state. Each
hold switch is a transmission gate whose two halves turn on through 10 kohm
and off through a pull-down or pull-up, so one hold opens before the other
closes, and every switch half has a half-size dummy on each side.

The follower is an NMOS and a PMOS differential pair in parallel, each with
its own mirror and 5 uA of tail current mirrored from the comparator's bias
diode, with both outputs and both inverting inputs on ``level``. The NMOS
pair carries the upper part of the detector output's range and the PMOS pair,
in its own wells, the lower part, so ``level`` follows the output from 0.25 to
0.8 V at 1.08 V. Its offset and its lag move both holds and both comparator
caps alike. It draws 15 uA and turns off with the comparator's bias after
done. The whole calibration at tt with the 50 mV tone draws 4.36 mW while
calibrating (4.34 mW before) and 145.0 uW after done, and ends on the AC
balance code 16 with 0.031 dB of residual imbalance, as before (calibration
testbench, commit 96060f7).

.. list-table:: Samplehold ports
   :header-rows: 1

   * - Port
     - Description
   * - in
     - detector output
   * - samp_i, samp_i_b, samp_q, samp_q_b
     - hold selects and their complements
   * - clear, clear_b
     - clear and its complement
   * - hold_i, hold_q
     - holds, to the comparator
   * - level
     - follower copy of the detector output, to the comparator's reference
   * - ibias
     - comparator bias diode (icmp), the follower's mirror gate
   * - vdd, vss
     - supply

The comparator takes each hold through a 1 pF series cap. During auto-zero the
preamp gates sit on ``gate_bias`` and the cap tops on ``level``, and in the
compare phase each top moves to its hold. The caps therefore never load the
detector output. ``gate_bias`` is a replica of one PMOS preamp input standing
59 kohm below vdd, so it lies from 0.23 V at slow to 0.57 V at fast and the
150 uA preamp tail keeps at least 0.24 V across it at 1.08 V, whatever the hold
level, which reaches 0.25 to 0.8 V. Because the holds end near the level the
tops sat on, the gates move by only a few millivolts at the start of the
compare phase. The preamp's own offset is stored at its output, and the second
stage's at the latch inputs, which are reset to a replica of one second-stage
input on 50 kohm, so the second-stage tail stays saturated as well (see the
design failure note Comparator tails starved at the low supply).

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
   compare phase and its inputs moved to the gate bias, gives the comparator
   noise, referred to its input by the gain to the latch inputs at 1 MHz. The
   comparator's keepers hold its floating nodes where auto-zero leaves them,
   so the operating point is that of the compare phase.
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

.. list-table:: Noise testbench, 50 mV tone, clean-clone CI run of commit 0b9eb05 (extracted mux, other blocks schematic)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - Gain to the holds per volt of pin amplitude
     - 21.95 V/V
     - 13.06 V/V
     - 28.47 V/V
   * - Hold time constant
     - 56.4 ns
     - 67.1 ns
     - 47.3 ns
   * - 0.1 dB signal between the holds
     - 1.97 mV
     - 1.17 mV
     - 2.55 mV
   * - RF noise at the source, 8 GHz
     - 5.63 nV/sqrt(Hz)
     - 6.26 nV/sqrt(Hz)
     - 5.61 nV/sqrt(Hz)
   * - Baseband noise, I-Q difference
     - 255 uV
     - 218 uV
     - 303 uV
   * - Comparator noise at its input
     - 80 uV
     - 64 uV
     - 99 uV
   * - RF part
     - 0.021 dB
     - 0.023 dB
     - 0.021 dB
   * - Baseband part
     - 0.013 dB
     - 0.019 dB
     - 0.012 dB
   * - Comparator part
     - 0.004 dB
     - 0.005 dB
     - 0.004 dB
   * - Decision noise, one sigma
     - 0.025 dB
     - 0.030 dB
     - 0.025 dB

The decision noise meets the 0.033 dB at which 0.1 dB is three sigma at every
locked corner. The hot low-supply points are in Hot low-supply points below.

Before the testbench took the 0.1 dB signal from the detector output, it read
it from the holds after the first I and Q phases after its start, and that
step also carried whatever the start left between the two phases (commit
96060f7 gave 0.036, 0.037 and 0.047 dB at tt, slow and fast). Run with no
amplitude step, it read that part alone (see the design failure note Readout
and noise testbenches read right after the start):

.. list-table:: Noise testbench before and after the level follower, 50 mV tone (before: tree of commit 58547c5; after: commit 96060f7; no step: the same trees with the step set to 1)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - signal with no step, holds cleared to ground
     - +197 uV
     - -38 uV
     - +105 uV
   * - signal with no step, holds cleared onto the level
     - -197 uV
     - -146 uV
     - -186 uV
   * - decision noise, holds cleared to ground
     - 0.034 dB
     - 0.037 dB
     - 0.043 dB
   * - decision noise, holds cleared onto the level
     - 0.036 dB
     - 0.037 dB
     - 0.047 dB
   * - decision noise with the no-step reading taken out of the signal, holds cleared to ground
     - 0.037 dB
     - 0.036 dB
     - 0.046 dB
   * - decision noise with the no-step reading taken out of the signal, holds cleared onto the level
     - 0.032 dB
     - 0.033 dB
     - 0.041 dB

With the holds cleared to ground, the comparator's series caps drifted the
detector output between the phases. With the holds cleared onto the level, the
first decision after the start clears onto a level that still lags the
detector output. With those readings taken out, the decision noise is lower
after the change at every corner, because the 0.1 dB signal between the holds
is about 4 % larger. The first landing gave 0.91 dB at
typical with the same method and a 5 ns tracking hold.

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

Comparator noise and bias
-------------------------

The comparator part is set by the PMOS preamp pair and the hold switches. The
pair runs at 75 uA a side in moderate inversion into 6 kohm, the hold switches
are 16 um transmission gates, and 141 fF on each second-stage drain narrows the
band at the latch inputs. Before, the preamp tail and the second-stage tail
both lost saturation at 1.08 V, and the noise testbench's operating point left
the floating preamp gates near 0.78 V, which starved the preamp further. Both
tails now take their margin from replicas of their own input pairs, and long
keepers tie the floating nodes to their reset levels. At ss, 1.08 V, 85 C the
pair now makes about 70 % of the comparator noise and the hold switches 8 %.

.. list-table:: Noise testbench, 50 mV tone, extracted mux, other blocks schematic (before: tree of commit 3ff0ec3; after: commit 3b2de9a)
   :header-rows: 1

   * - Corner
     - Comparator part, before and after
     - Decision noise, before and after
     - Supply current of the testbench, before and after
   * - tt
     - 0.0069 and 0.0036 dB
     - 0.0273 and 0.0267 dB
     - 2.554 and 2.661 mA
   * - slow
     - 0.0082 and 0.0047 dB
     - 0.0324 and 0.0318 dB
     - 1.956 and 2.043 mA
   * - fast
     - 0.0064 and 0.0035 dB
     - 0.0273 and 0.0268 dB
     - 3.346 and 3.404 mA
   * - ss, 1.08 V, 85 C
     - 0.0227 and 0.0072 dB
     - 0.0443 and 0.0389 dB
     - 2.636 and 2.741 mA
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 0.0272 and 0.0077 dB
     - 0.0474 and 0.0397 dB
     - 2.467 and 2.575 mA
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 0.0214 and 0.0071 dB
     - 0.0435 and 0.0386 dB
     - 2.832 and 2.933 mA
   * - sf, 1.08 V, 85 C
     - 0.0161 and 0.0074 dB
     - 0.0403 and 0.0378 dB
     - 2.697 and 2.780 mA

The comparator part now meets 0.008 dB at the four hot points, but the
decision noise there stays between 0.038 and 0.040 dB, over the 0.033 dB of
the row, because the RF part (0.028 dB) and the baseband part (0.026 dB)
already add to 0.038 dB. Most of the rise in the testbench's supply current
comes from the starved operating point that it used to read. At the auto-zero
operating point the comparator and the bias cell draw 254 uA at typical
against 205 uA before (operating-point deck under build, schematic).

The testbench refers the comparator noise by the gain at 1 MHz, while the
drain caps let a step reach only 0.88 of its final value at the strobe at ss,
1.08 V, 85 C and 0.92 at typical. Referred by the gain at the strobe, the
comparator noise is 111 and 94 uV at those corners, about a fifth above the
testbench's 93 and 80 uV, and 0.0087 dB at ss, 1.08 V, 85 C.

.. list-table:: Model readout testbench, 50 mV tone, commit 3b2de9a (extracted mux, other blocks schematic; hot points through a configuration with those corners)
   :header-rows: 1

   * - Corner
     - 7-cycle offset
     - 4-cycle offset
     - Comparator residual offset
   * - tt
     - 96 uV, 0.004 dB
     - 191 uV, 0.010 dB
     - -4.7 uV
   * - slow
     - 59 uV, 0.004 dB
     - 66 uV, 0.006 dB
     - -3.8 uV
   * - fast
     - 96 uV, 0.003 dB
     - 212 uV, 0.009 dB
     - -4.5 uV
   * - ss, 1.08 V, 85 C
     - 67 uV, 0.005 dB
     - 92 uV, 0.009 dB
     - -2.8 uV
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 73 uV, 0.005 dB
     - 101 uV, 0.010 dB
     - -3.6 uV
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 62 uV, 0.005 dB
     - 86 uV, 0.009 dB
     - -2.1 uV
   * - sf, 1.08 V, 85 C
     - 72 uV, 0.005 dB
     - 106 uV, 0.010 dB
     - -3.5 uV

Both offsets stay under the 0.02 dB of the readout rows at every point, and
nearly all of each is the holds' own. The comparator's residual offset is 2 to
5 uV, against under 1.2 uV at commit 96060f7, and every decision of the
testbench is right.

.. list-table:: Resolution testbench, 10 ps step, commit 3b2de9a (``signoff sim signoff/elliq.toml resolution``, extracted mux, other blocks schematic)
   :header-rows: 1

   * - Corner, tone
     - Decisions right
     - Hold differences
     - Latch inputs
   * - tt, 50 mV
     - 2 of 2
     - 2.33 and -2.40 mV
     - 32.2 and -33.1 mV
   * - slow, 50 mV
     - 2 of 2
     - 1.36 and -1.52 mV
     - 21.3 and -23.7 mV
   * - fast, 50 mV
     - 2 of 2
     - 2.93 and -3.02 mV
     - 36.0 and -37.0 mV
   * - tt, 100 mV
     - 2 of 2
     - 1.93 and -1.95 mV
     - 27.0 and -27.0 mV

The 3 dB decisions ahead of the counted ones were right in every run too. A
comparator-alone transient with 100 uV between two 2 pF holds, strobed 5 ns
into the compare phase, decides right both ways at tt, slow, fast and ss,
1.08 V, 85 C, and 0.2 ns after the strobe the latch inputs keep 77 to 79 % of
their difference, against 66 and 59 % before at tt and ss, 1.08 V, 85 C,
because the drain caps stiffen the storage caps' far side (decision deck
under build, schematic, commit 3b2de9a and tree of commit 3ff0ec3). The latch
inputs carry 12.4 mV per mV at the strobe at tt against 17.8 before, so the
latch's own offset and noise weigh about 40 % more against the input.

Hot low-supply points
---------------------

The detector chain runs out of headroom where the slow NMOS corner, the low
supply and the hot end meet, not at the crossings that bound the tuning
range. signoff/crossed.toml therefore holds four hot low-supply points (ss at
1.08 V and 85 C with the passives typical, with rppd bcs and cmim wcs, and with
rppd wcs and cmim bcs, and sf at 1.08 V and 85 C), and CI runs the noise and
model readout testbenches there with the rows detector_gain, decision_noise,
readout_offset and readout_offset_short, as at the locked corners.

.. list-table:: Noise testbench, 50 mV tone, schematic with the extracted mux, tree of commit 27889c1
   :header-rows: 1

   * - Corner
     - Gain to the holds
     - RF part
     - Baseband part
     - Comparator part
     - Decision noise
   * - tt
     - 21.95 V/V
     - 0.0210 dB
     - 0.0130 dB
     - 0.0041 dB
     - 0.0250 dB
   * - slow
     - 13.06 V/V
     - 0.0230 dB
     - 0.0187 dB
     - 0.0055 dB
     - 0.0301 dB
   * - fast
     - 28.47 V/V
     - 0.0214 dB
     - 0.0119 dB
     - 0.0039 dB
     - 0.0248 dB
   * - ss, 1.08 V, 85 C
     - 12.40 V/V
     - 0.0262 dB
     - 0.0242 dB
     - 0.0084 dB
     - 0.0366 dB
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 12.55 V/V
     - 0.0264 dB
     - 0.0250 dB
     - 0.0089 dB
     - 0.0374 dB
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 12.02 V/V
     - 0.0261 dB
     - 0.0241 dB
     - 0.0082 dB
     - 0.0364 dB
   * - sf, 1.08 V, 85 C
     - 12.94 V/V
     - 0.0256 dB
     - 0.0233 dB
     - 0.0085 dB
     - 0.0356 dB

The conversion holds 10 V/V and half of its tt value at every point, and the
decision noise meets 0.033 dB at the locked corners but not at the hot points,
where it stands in the pending list. There the RF part alone is 0.026 dB, and
the baseband part, which falls about as one over the conversion, is nearly as
large.

.. list-table:: Decision noise at the hot low-supply points, worst of the four (noise testbench, 50 mV tone, schematic with the extracted mux)
   :header-rows: 1

   * - Design
     - Worst hot point
     - Conversion there
   * - NMOS rectifier stages from the bias mirror, holds cleared to ground, 1 mA dummy pair (review run of the previous landing)
     - 0.17 to 0.90 dB
     - 0.56 to 2.8 V/V
   * - PTAT RF tails, vbe-referenced base level, passive dummy, holds cleared onto the level follower, 20 um mux (tree of commit 3ff0ec3)
     - 0.0474 dB
     - 14.0 to 15.1 V/V
   * - the same with the comparator biased from replicas of its pairs (commit 3b2de9a)
     - 0.0397 dB
     - 14.0 to 15.1 V/V
   * - and RF tails four times as wide, a 1.03 mA second stage, wider followers and output pair, a 1.5 um output diode (tree of commit c28b7c3)
     - 0.0351 dB
     - 20.7 to 21.5 V/V
   * - and 21 kohm integrating resistors with a 3 um output diode (temporary copy of that tree)
     - 0.0327 dB, met
     - 18.7 to 19.5 V/V
   * - the PTAT detector of the second row with the replica-biased comparator and 21 kohm integrating resistors (tree of commit 27889c1)
     - 0.0374 dB
     - 12.0 to 12.9 V/V

The fourth and fifth designs raise the conversion by compressing the
detector output near the top of its range, and at the 100 mV tone that
compression left too little slope. With ten mismatch samples at tt and that
tone, two samples turned a 0.1 dB decision with the 1.5 um diode and one
(sample 1, with a noise estimate of 0.146 dB) with the 3 um diode, against
the locked row resolution_mismatch, while the design of the last row decides
right in every sample (resolution testbench, ``--samples 10``). With 24 kohm
integrating resistors the fifth design gave 0.0324 dB at the worst hot point.
The longer integration lowers the decision noise by 5 to 6 % at every point,
because the hold then weights its phase more evenly, and costs about a sixth
of the settled signal (a 56 ns time constant at tt keeps 0.71 of a step in a
70 ns phase, against 0.85 at 35 to 37 ns).

The next lever is a detector whose conversion at the lowest pair level rises
without compressing the highest, for example a rectifier nearer to linear at
the 50 mV pair, which the 6.7 to 1 output range of a square-law rectifier over
the two pair levels does not allow. The RF part, 0.026 dB at the hot points,
falls only slowly with input pair current, and raising the lowest pair level
through the filter's impedance level reopens the drawn filter.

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
sequence, held for 1 ns, whose density is the estimate's. The sequence
follows the run's seed, which signoff writes into the deck's header as
``.option seed`` (1 at each corner, the sample's number for a mismatch
sample), so a mismatch sample also draws its own noise and every run
repeats. An ``rndseed`` set in the control block, after the netlist is read,
leaves the sequence as it is. The run starts with the holds cleared,
the comparator in auto-zero and a node set on the output latch, so its
operating point converges without the transient fallback, which the bench
treats as a failure.

In each run the mean of the two hold differences is the hold offset plus one
draw of noise, and the half difference is the 0.1 dB signal.

.. list-table:: Resolution testbench, 10 ps step, commit 96060f7 (``signoff sim signoff/elliq.toml resolution``, extracted mux, other blocks schematic)
   :header-rows: 1

   * - Corner, tone
     - Decisions right
     - Hold difference, I above Q
     - Hold difference, Q above I
     - Decision noise of the estimate
   * - tt, 50 mV
     - 2 of 2
     - 1.61 mV
     - -2.01 mV
     - 0.036 dB
   * - slow, 50 mV
     - 2 of 2
     - 1.06 mV
     - -2.04 mV
     - 0.037 dB
   * - fast, 50 mV
     - 2 of 2
     - 1.30 mV
     - -1.40 mV
     - 0.048 dB
   * - tt, 100 mV
     - 2 of 2
     - 3.49 mV
     - -4.34 mV
     - 0.014 dB
   * - slow, 100 mV
     - 2 of 2
     - 1.64 mV
     - -2.77 mV
     - 0.017 dB
   * - fast, 100 mV
     - 2 of 2
     - 4.81 mV
     - -5.50 mV
     - 0.015 dB
   * - tt, 50 mV, 10 mismatch samples
     - 2 of 2 in each
     - 1.60 to 2.92 mV
     - -2.98 to -0.54 mV
     - 0.034 to 0.068 dB
   * - tt, 100 mV, 10 mismatch samples
     - 2 of 2 in each
     - 2.12 to 4.96 mV
     - -4.79 to -2.32 mV
     - 0.014 to 0.027 dB

.. list-table:: Resolution testbench, mismatch samples at tt, 10 ps step, commit 96060f7
   :header-rows: 1

   * - Sample
     - 50 mV, I above Q
     - 50 mV, Q above I
     - 50 mV, noise
     - 100 mV, I above Q
     - 100 mV, Q above I
     - 100 mV, noise
   * - 1
     - 2.13 mV
     - -2.11 mV
     - 0.049 dB
     - 4.06 mV
     - -4.51 mV
     - 0.018 dB
   * - 2
     - 2.92 mV
     - -0.54 mV
     - 0.053 dB
     - 4.96 mV
     - -3.19 mV
     - 0.019 dB
   * - 3
     - 2.41 mV
     - -2.18 mV
     - 0.034 dB
     - 2.12 mV
     - -2.32 mV
     - 0.018 dB
   * - 4
     - 1.83 mV
     - -2.98 mV
     - 0.045 dB
     - 2.23 mV
     - -3.42 mV
     - 0.021 dB
   * - 5
     - 2.35 mV
     - -2.26 mV
     - 0.059 dB
     - 3.18 mV
     - -3.58 mV
     - 0.025 dB
   * - 6
     - 1.85 mV
     - -2.33 mV
     - 0.043 dB
     - 3.57 mV
     - -4.15 mV
     - 0.017 dB
   * - 7
     - 2.14 mV
     - -2.02 mV
     - 0.037 dB
     - 3.53 mV
     - -3.77 mV
     - 0.015 dB
   * - 8
     - 1.60 mV
     - -1.49 mV
     - 0.037 dB
     - 4.38 mV
     - -4.79 mV
     - 0.014 dB
   * - 9
     - 2.34 mV
     - -2.14 mV
     - 0.050 dB
     - 3.51 mV
     - -3.71 mV
     - 0.020 dB
   * - 10
     - 2.51 mV
     - -2.37 mV
     - 0.068 dB
     - 3.67 mV
     - -4.04 mV
     - 0.027 dB

The hold offset (with one draw of noise) is 0.20 mV toward Q at tt and 50 mV,
where the design with the holds cleared to ground had 0.91 mV toward I in the
same run (tree of commit 58547c5). At slow it is 0.49 mV toward Q, most of it
the drawn mux's path difference (see Readout offset below). Over the 50 mV
mismatch samples the offset lies between 0.58 mV toward Q and 1.19 mV toward
I, and within 0.11 mV of zero in seven of them, against signals of 1.54 to
2.44 mV. The same samples had offsets of 0.47 to 1.59 mV toward I and signals
of 1.18 to 2.52 mV before. The closest decision (sample 2, Q above I) keeps
0.54 mV, against 0.38 mV before. The decision noise estimate of the samples
spreads with their detector gain (15 to 22 V/V at 50 mV). The bias cell, mux
and detector keep their draws in each sample, but the samplehold's and the
comparator's devices draw new numbers, so a sample is not the same draw as
before.

At slow with the 100 mV tone the two decisions keep 1.64 and -2.77 mV against
2.20 and -4.29 mV before (resolution testbench, tree of commit 58547c5), a
hold signal of 2.2 mV against 3.2 mV. Near balance the hold signal there is
3.47 mV against 3.12 mV before (model readout testbench at the 100 mV tone,
commits 96060f7 and 58547c5), so the loss comes with the 3 dB decision ahead
of each 0.1 dB one. By the detector gain the holds of a 3 dB decision end
about 160 mV apart there, and the follower, at about 1 mV/ns into both holds,
cannot bring their mean to the next detector output within one clear cycle.
This was not separated further.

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
testbench, 10 ps, before and after the change).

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

Readout offset
--------------

The model readout testbench (``benches/model_readout.py``) runs the readout
transient of the model extraction at the lowest pair level (0.155 of the
tone) with the 50 mV tone and no noise: one decision at balance that settles
the level after the start, two 7-cycle decisions with Q and then I 0.1 dB
higher, and two 4-cycle decisions at balance. The offset of a decision is its
latch inputs referred to hold_i - hold_q through the preamp gain, so it holds
the holds' offset, the comparator's residual offset and anything that the
detector output carries from one phase to the next. The 7-cycle offset is the
mean of the two 0.1 dB decisions, whose half difference is the hold signal
for 0.1 dB, and the 4-cycle offset is the second 4-cycle decision's, against
that signal scaled by the hold's settled fraction after 4 cycles. Both are
referred to the pair in dB (``offset_db``, ``offset_short_db``), and the rows
readout_offset and readout_offset_short hold them under 0.02 dB, which leaves
0.08 dB of a 0.1 dB decision to the noise.

.. list-table:: Model readout testbench, 50 mV tone, schematic with the extracted mux, tree of commit 27889c1
   :header-rows: 1

   * - Corner
     - 7-cycle offset
     - 4-cycle offset
     - Hold signal for 0.1 dB, 7 and 4 cycles
     - Detector gain
   * - tt
     - 0.0078 dB
     - 0.0138 dB
     - 1.95 and 1.39 mV
     - 31.9 V/V
   * - slow
     - 0.0070 dB
     - 0.0075 dB
     - 1.15 and 0.80 mV
     - 20.7 V/V
   * - fast
     - 0.0069 dB
     - 0.0133 dB
     - 2.54 and 1.88 mV
     - 38.5 V/V
   * - ss, 1.08 V, 85 C
     - 0.0081 dB
     - 0.0113 dB
     - 1.10 and 0.79 mV
     - 18.1 V/V
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 0.0088 dB
     - 0.0124 dB
     - 1.11 and 0.79 mV
     - 18.4 V/V
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 0.0076 dB
     - 0.0108 dB
     - 1.08 and 0.77 mV
     - 17.4 V/V
   * - sf, 1.08 V, 85 C
     - 0.0086 dB
     - 0.0127 dB
     - 1.15 and 0.82 mV
     - 18.9 V/V

Both offsets lean toward I at every point, by 84 to 178 uV of hold difference
for the 7-cycle decisions and 61 to 250 uV for the 4-cycle ones, and the
comparator's residual offset is 2 to 4 uV. The detector gain here is the
readout's own, the slope of the settled detector output at the lowest pair
level, which the noise testbench reads after the hold's settled fraction.

Before the holds were cleared onto the level follower, the 4-cycle decisions
leaned 2.3 to 3.3 mV toward I at every point, up to 0.59 dB at the hot
crossing. With the follower and the mux of 10 um, slow gave 0.025 and
0.030 dB (commit 96060f7), the drawn mux's path difference (see the design
failure note Readout offset at slow from the drawn mux). The 20 um mux with
the passive dummy input removed it, and the rows left the pending list.

The hold offset testbench (``benches/hold_offset.sp``) isolates the holds'
own share. It drives the samplehold and the comparator from a quiet source of
0.45 V through 8 kohm, the detector output's level and resistance at the
lowest pair level, with the controls of two 7-cycle and two 4-cycle
decisions, and reads hold_i less hold_q at the strobe of the second of each.
What it reads is the switches' and the clear network's own charge, and the
rows hold_offset and hold_offset_short hold it within 400 uV, about 0.02 dB
of the hold difference that 0.1 dB gives at the lowest pair level at tt. A
run takes about 17 CPU seconds.

.. list-table:: Hold offset testbench, schematic, tree of commit 27889c1
   :header-rows: 1

   * - Corner
     - 7-cycle
     - 4-cycle
     - With the planted fault, 7 and 4 cycles
   * - tt
     - 109.3 uV
     - 168.4 uV
     - -2300 and -1514 uV
   * - slow
     - 29.8 uV
     - 53.9 uV
     - -1577 and -1062 uV
   * - fast
     - 233.4 uV
     - 332.4 uV
     - -3325 and -2235 uV

With 12 kohm integrating resistors the fast corner gave 136.2 and 292.4 uV
(tree of commit 1ddf5fe).

The planted fault ``tests/faults/hold_dummy_size.patch`` draws the Q hold's
NMOS dummy at the switch's full size, and its [[fault]] entry names
hold_offset. Applied to a copy of the tree of commit 96060f7, the model
readout testbench read -3270, -2530 and -4566 uV for the 7-cycle decisions
and -2445, -1961 and -3542 uV for the 4-cycle ones at tt, slow and fast
(0.182, 0.164 and 0.332 dB, and 0.175, 0.169 and 0.323 dB), and one of its
two 0.1 dB decisions turned. The fault was aimed at readout_offset until the
hold offset testbench gave the same catch for under a CPU minute, where the
model readout testbench took six runs of about 2.6 CPU minutes.

The hold time constant rose from 34 to 37 ns at tt with the junctions of the
clear network and the dummies. A shorter one does not pay: with 11 kohm
resistors the noise testbench gave 0.0361 dB at tt against 0.0357 dB with
12 kohm, and with 14 kohm 0.0350, 0.0360 and 0.0459 dB at tt, slow and fast
against 0.0357, 0.0367 and 0.0467 dB (temporary copies of the tree, before the
settling decision of the readout). The 14 kohm hold keeps 0.62 of a step in a
4-cycle phase against 0.66, and the resistors stayed at 12 kohm. With the
replica-biased comparator the comparator part no longer grows with a smaller
hold signal, and 21 kohm took 5 to 6 % off the decision noise at every point
(see Hot low-supply points).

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
   * - holds cleared onto a follower copy of the detector output, each on
       its own 12 kohm, comparator caps on the same follower
     - 0.036 dB (0.037 slow, 0.047 fast), 0.032 dB (0.033 slow, 0.041 fast)
       with the no-step reading taken out, commit 96060f7
   * - comparator tails biased from replicas of their pairs, preamp at
       150 uA, drain caps on the second stage
     - 0.027 dB (0.032 slow, 0.027 fast, 0.039 at ss 1.08 V 85 C), against
       0.027 dB (0.032 slow, 0.027 fast, 0.044) on the tree of commit
       3ff0ec3, commit 3b2de9a
   * - wider RF tails, 1.03 mA second stage, output diode, then 21 kohm
       integrating resistors
     - 0.023 dB (0.026 slow, 0.024 fast, 0.033 at the worst hot point),
       taken out for the 100 mV tone (see Hot low-supply points)
   * - PTAT detector, replica-biased comparator, 21 kohm integrating
       resistors
     - 0.025 dB (0.030 slow, 0.025 fast, 0.037 at the worst hot point),
       tree of commit 27889c1

The failure notes on the square-law rectifier, the comparator input switches
and common mode, the hold read at a switch edge, the filtered replica, the
detector output stage, the starved comparator tails and the detector's
conversion at the slow and hot low-supply corners give the cause of each
step. The decision noise row is met at the locked corners and stands in the
pending list at the hot low-supply points. The largest remaining parts are
the input pair and the mux switches at 8 GHz, and the baseband noise on the
holds, which falls with the detector's conversion.
