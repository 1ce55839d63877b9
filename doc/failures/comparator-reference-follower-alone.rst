Comparator caps on a follower with the holds cleared to ground
==============================================================

The comparator's cap tops were first moved during auto-zero from the detector
output to a follower of it inside the comparator (an nmos and a pmos pair in
parallel, 3 uA each), with the holds still cleared to ground. In the model
readout testbench at tt with the 50 mV tone (schematic blocks with the
extracted mux, temporary copy of the tree of commit 58547c5, before the
testbench started with a settling decision) the 4-cycle offset fell from 3.23
to 2.08 mV (0.19 to 0.14 dB), but the 7-cycle offset rose from 0.14 to
0.40 mV (0.007 to 0.022 dB).

With the caps gone the detector output still kept a history of 10 to 20 ns. A
hold cleared to ground draws about 33 uA through 12 kohm when it connects. The
output's own capacitance and its output stage recover from that step over
several nanoseconds, with a tail of about a millivolt that lasts 20 ns. The I
phase starts after a clear cycle in which the output rested unloaded, the Q
phase after the loaded I phase. In a 4-cycle decision at balance the output
was 33 mV higher at the start of the I phase than at the start of the Q phase,
2.5 mV higher 10 ns in and 0.5 mV higher at the end. With the caps on the output
this part had partly cancelled the caps' own, which is why the 7-cycle offset
grew.

The holds are now cleared onto a follower copy of the detector output, so a
connecting hold draws almost no current, and the comparator's cap tops sit on
the same follower (see Decision noise, Detector chain).
