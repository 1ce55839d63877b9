Readout offset at slow from the drawn mux
=========================================

With the holds cleared onto the level follower, the model readout testbench at
slow (1.08 V, -20 C) gave a 7-cycle offset of -389 uV and a 4-cycle offset of
-349 uV toward Q (0.025 and 0.030 dB) against 0.02 dB, while tt and fast stayed
within 0.014 dB (commit 96060f7, schematic blocks with the extracted mux). In
the 4-cycle decisions at balance the detector output stood 0.47 mV higher
through the whole Q phase than through the I phase, with no decay.

With the schematic mux the same testbench gave 17 and 8 uV (0.001 dB). An AC
run of the drawn mux at 8 GHz with the readout's sources and the detector's
input puts the Q path 0.022 dB above the I path at slow, 0.014 dB at tt,
0.013 dB at fast and 0.021 dB at ss, 1.08 V, 85 C (temporary decks on the tree
of commit be38b36). The offset at slow is therefore the drawn mux's, which the
mux imbalance row of the core configuration judges, and not the holds'.

A figure with the path difference taken out was tried. The settled detector
output with both holds open, 60 ns on I and then 60 ns on Q after the
decisions, put 29 and -34 uV at slow, but 0.028 dB at fast and 0.024 dB at the
hot crossing for the 4-cycle decisions, because the path read with the holds
open differed from the path seen while a hold integrates. It was taken out, and
the readout rows stay open at slow.

With the 20 um mux and the passive dummy input the offsets at slow fell to
0.0041 and 0.0059 dB (model readout testbench, tree of commit 1ddf5fe) and,
with 21 kohm integrating resistors, to 0.0070 and 0.0075 dB (tree of commit
27889c1). The rows left the pending list.
