First decision after a power-up
===============================

After a supply ramp from 0 V on every node and rst_n held low for 2 us, the
first decision of a calibration read Q 0.1 dB above I as I above Q at tt with
the 50 mV tone. In the power_up testbench (bias, mux, detector, holds and
comparator with the SAR in d_cosim, seeded decision noise, tree of commit
1c17717 with the testbench added) the holds were 2.31 mV apart toward I at the
strobe, and 5.04 mV apart in the other order, where the decision was right.
A restart after a long stay in done gave the same sign (review run, whole
circuit from the done state at code 24). The first decision is always made at
code 16, and a wrong one sends the search into the wrong half.

The holds and the mux outputs floated while rst_n was low and after done. A
power-up left the holds near 0.15 V and the mux outputs and the dummy inputs
near 1 V, while the detector output sat near 0.5 V (review run). The single
clear cycle after the release could not bring two 2 pF holds up to the level
follower through 0.35 V, so the holds began the I phase far below the detector
output and loaded it through their integrating resistors. In the testbench
they ended the reset 179 mV below it. The output dipped at the start of each
phase and recovered, and the I phase (after the clear) and the Q phase (after
the I phase) did not recover alike. No testbench made a power-up. The
calibration testbench starts from an operating point with the detector off and
releases rst_n after 100 ns, and the resolution testbench clears the holds
from an operating point of the running detector.

Reset is now the first clear phase. While rst_n is low the SAR holds clear,
mux_i and az high, so the holds sit on the follower, the detector inputs on
the I ports and the Q ports on the dummy whatever the state before the reset,
and the clear lasts one cycle past the synchroniser as before. Done still
rises on the 78th edge. In the same testbench the holds end the reset 5.2 and
5.6 mV below the detector output, the follower's own offset, and both first
decisions are right: -0.37 mV with Q above I and +2.33 mV with I above Q. The
same two runs without the seeded noise read -1.34 and +1.37 mV, so the first
decision carries no offset of its own. The noise of the run's seed, the same
sequence in both orders, moved both by about +1 mV. The row stands at tt alone, because each order is a 2.1 us
transient at a 10 ps step. One run of the testbench at slow and fast on the
tree of commit 9d2bae5 also read 2 of 2, with -0.10 and +1.46 mV at slow and
-0.39 and +3.25 mV at fast, the holds 4.2 to 4.7 mV below the detector
output at the end of the reset.

A reset that parks Q on the detector, so that the mux turns to I at the clear
as in every later decision, was also built and read -0.38 and +2.34 mV with
the same seed. It was not kept, because it adds a state to the phase decode
for no gain.

A restart was run once with the new reset, on the tree of commit 0a3074a in
a copy of the testbench that was not kept: supply, bias and common mode up
from the start, the holds set to 0.15 and 0.90 V and the mux outputs and
dummy inputs to 0.96 V, then rst_n low 2 us. Both first decisions were right,
-0.371 mV with Q above I and +2.332 mV with I above Q, the same to the
microvolt as after the power-up, with the holds 5.2 to 5.5 mV below the
detector output at the end of the reset.
