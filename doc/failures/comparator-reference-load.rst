Comparator series caps loading the detector output
==================================================

The comparator's series input caps take the detector output as their
reference during auto-zero, with the preamp gates held on gate_bias (10 uA
into 36 kohm, with 1 pF). Every step of the detector output drives charge
through both caps into gate_bias, which takes about 100 ns to return, so for
that time the caps load the output like a resistor. The output steps down
when a cleared hold connects, by more at the start of the I phase, which
follows an unloaded clear cycle, than at the start of the Q phase, which
follows the loaded I phase. The two phases are therefore loaded differently.

With the holds left open after the clear, the detector output rose by 4 mV at
tt and by 1.4 mV at ss, 1.08 V, 85 C, rppd bcs, cmim wcs in the 500 ns after
the tone reached it, with a time constant near 120 ns, while the rectifier's
output against its replica had settled within 50 ns (transients of the noise
testbench's gain deck at 10 ps). With the holds integrating and no amplitude
step between the phases, the mean output over the Q phase differed from that
over the I phase by +0.23 mV at tt and by -0.93 mV at that crossing. The
noise testbench's 0.1 dB step carried the same part, so at the crossing it
read -0.25 mV, and the resolution testbench showed a hold offset of 0.9 mV
toward I at tt with the 50 mV tone.

A stiffer gate_bias (a 7.2 kohm divider, no cap) made it worse: 1.7 mV toward
I at tt. Series caps of 250 fF left 0.76 mV. Cap tops on their own divider at
0.42 vdd during auto-zero, which leaves the detector output to the holds
alone, brought the offset at tt down to 0.33 mV and the crossing's step to
+0.23 mV. With them one of the 10 mismatch samples at tt and the 50 mV tone
made a wrong decision: its holds were 0.15 mV apart in the right direction,
and the comparator turned that into 2 mV the wrong way at the latch inputs
(resolution testbench, 10 ps). The 20 samples of the design as it stands are
all right, so the divider was taken out and the offset stays. The whole
calibration at the hot crossing with the divider is given in Detector gain
hot at the low supply.

A reference sampled from the detector output in the compare phase, when no
hold loads it, onto 1 pF that the cap tops then share during auto-zero, gave
the same crossing figures and the same calibrations at the three crossings
(28 against 28 at the hot one). Sample 8 of the 10 at tt and the 50 mV tone
then read -0.17 and -1.30 mV, a signal of 0.56 mV under an offset of 0.73 mV
toward Q, and made the I-above-Q decision wrong. It was taken out as well.
The margin of the mismatch row at 50 mV is thin in every variant: the samples'
gain to the holds spreads from 12 to 28 V/V and their hold offsets reach
1.6 mV.

The comparator's cap tops and the holds' clear now both sit on a follower copy
of the detector output (see Comparator caps on a follower with the holds
cleared to ground and Holds sharing one integrating node).
