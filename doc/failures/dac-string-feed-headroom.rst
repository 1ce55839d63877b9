String feed at the slow corner
==============================

The first replica-referenced DAC fed its string from a 10 um by 2 um PMOS
mirror at 5 uA. At the slow corner (ss, 1.08 V, -20 C) the top tap sits near
1.0 V, which leaves the feed about 70 mV, and the feed then lost 2 % of its
current for 5 mV of common mode. A held code moved by 0.1 dB for 3.1 mV of
filter common mode (tuning testbench, schematic), against 10 mV or more. The
string feed and its reference diode were made 150 um and 400 um wide at 1 um
length, so that they run in weak inversion and saturate within about four
thermal voltages. The same corner then gave 6.3 mV, which is still short of
the row, because the feed still loses 0.6 % of its current for 5 mV there. See
the tuning document for the rest of the record.
