Readout and noise testbenches read right after the start
========================================================

The readout and noise testbenches start from an operating point without the
tone, so the detector output sits at its idle level and the level follower
with it. The tone raises the output by about 110 mV within 15 ns, but the
follower, with both holds cleared onto it, slews at about 1 mV/ns, and the
first I phase began with the holds 75 mV below the output (model readout
testbench at tt, temporary copy of the tree of commit 58547c5 with the
follower). The first decision then saw a good part of the old step of load
current, and the history that goes with it.

Run with no amplitude step between the phases, the noise testbench read
-197 uV between the holds at tt and -186 uV at fast, where it should read
nothing. Before the follower the same runs read +197, -38 and +105 uV at tt,
slow and fast, from the drift that the comparator's series caps put on the
detector output. The model readout testbench read its 7-cycle offset from the
first decision after the start, which gave -94 uV at tt against -168 uV from a
decision that follows another.

The readout transient now starts with a decision at balance, which gives the
hold time constant from its step and no offset. The noise testbench is left as
it was, so its 0.1 dB signal still carries this part (see Decision noise,
Results). The first decision of a calibration also clears onto a level that
still follows the idle output of the reset, about 10 ns after the mux has
turned to I.
