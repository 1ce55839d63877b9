Detector gain hot at the low supply
===================================

The whole calibration at the crossing ss, 1.08 V, 85 C, rppd bcs, cmim wcs
with the 50 mV tone ended at code 24 against the AC balance code of 28, with
0.72 dB of residual imbalance and 27.1 dB of image rejection (``make
calibrate-crossed``, tree of commit 821388e, extracted core). The same
crossing had calibrated to 28 before the holds were cleared to ground and the
comparator took them through series caps.

The noise testbench at that crossing gives a 0.1 dB step of -0.25 mV between
the holds: the mean detector output over the Q phase, 0.1 dB larger, is
below that over the I phase. Its magnitude is 2.8 V/V of gain against 22 V/V
at tt. The previous detector chain gave +0.35 mV there (3.9 V/V), so the gain
was already low, and the sign now comes from an offset toward I of the same
size as the signal. In the calibration hold_i stood 2.9 and 2.0 mV below
hold_q at codes 20 and 22 and 0.4 mV above it at code 24 (1.4 to 0.7 dB from
balance), which puts the balance that the comparator sees near code 24.5. That is a hold offset of about 1.5 mV toward
I, as large as 0.6 dB at this gain. At tt the offset is 0.9 mV toward I (see
Resolution with noise in the Decision noise document), worth 0.05 dB there.

At 8 GHz the RF stages keep 0.7 of their gain at slow. The loss lies in the
weak-inversion rectifier followers and the weak-inversion output pair, whose
conversion falls with nVT at 85 C, and in the output pair's tail, which is
out of saturation at 1.08 V (0.19 V across it against 0.26 V of saturation
voltage, operating point at the crossing).

The second stage's collector loads were raised from 1.2 to 1.8 kohm (noise
testbench, temporary copy of the detector). The gain to
the holds rose at tt, slow and fast to 29.7, 22.6 and 23.6 V/V, with a
decision noise of 0.031, 0.034 and 0.036 dB, and to 41.6 and 13.8 V/V at the
cold and the hot low-supply crossings with every passive bcs. At ss, 1.08 V,
85 C, rppd bcs, cmim wcs it fell to 0.85 V/V. There the collectors sit at
0.68 V with the bases near vdd, so the second pair is close to saturation and
the RF gain to its collectors rose by only 12 %. The loads were left at 1.2 kohm.

Two more changes were run at the crossing with the noise testbench and taken
out. A twice as wide output tail at the same current gave a step of -0.19 mV,
and four times the rectifier follower current -0.52 mV, both still of the
wrong sign.

The offset toward I comes from the comparator's series caps, which load the
detector output through gate_bias for about 100 ns after each step of the
output (see Comparator series caps loading the detector output). With the
cap tops on their own divider during auto-zero, the step at the crossing
came out +0.23 mV and the whole calibration there ended on the AC balance
code 28, with 0.069 dB of residual and 44.0 dB of image rejection (``make
calibrate-crossed`` on a temporary copy), as it did with a reference sampled
from the detector output in the compare phase. Each of the two changes made
one resolution mismatch sample at tt wrong, and both were taken out.

The crossing is not mended. It needs a detector whose conversion holds at hot
and low supply (bias that rises with temperature in the rectifier and the
output pair, and headroom for the second stage), and a comparator reference
that leaves the detector output alone without giving up the mismatch margin.
Even with the offset removed, the decision noise at the crossing is 0.19 dB
one sigma (noise testbench with the divider), against 0.033 dB.
