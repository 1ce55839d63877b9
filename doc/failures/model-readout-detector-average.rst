Readout offset taken against the detector output's averages
===========================================================

The readout_offset row first took each hold at the strobe against the settled
fraction of the detector output's average over its own phase, from 10 ns into
the phase, and added the comparator offset. Any part of the offset that the
detector output itself carries from the I phase to the Q phase then drops out,
and that is the history the row is meant to catch. With the comparator caps on
a follower and the holds cleared to ground (see Comparator caps on a follower
with the holds cleared to ground), the figure read 158 uV (0.0085 dB) at tt,
while the decisions themselves carried 399 uV (0.022 dB), the detector output
being 0.28 mV higher over the I phase than over the Q phase.

The model readout testbench now prints the whole offset of each kind of
decision: the latch inputs referred to hold_i - hold_q through the preamp
gain, against the hold difference that the two 0.1 dB decisions give. The
model keeps its own hold offsets, which it needs against its ideal holds.
