Comparator input common mode at slow
====================================

The detector output used to fall from an idle level near 0.46 of vdd as the
amplitude rose. At the slow corner (1.08 V, -20 C) the holds then sat near
0.45 V, where the PMOS preamplifier's tail is pressed out of saturation. Its
gain at the latch inputs fell from 23 to 0.3, and the comparator part of the
decision noise rose to 0.08 dB (noise testbench, schematic). The noise bench
of the first landing drove the comparator at 0.35 V and did not show it.

The output stage now takes the rectifier on the diode side of its mirror, so
the output rises with the amplitude from a quarter of vdd, and the comparator
takes hold_q on its positive input. The holds sit near 0.4 V at the lowest pair
level at slow, and the noise bench drives the comparator at the hold level
that its own transient measures.
