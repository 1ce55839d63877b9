Offset resistor in the gate's path
==================================

The string first stood on a 7 kohm offset resistor that carried the 4.4 uA
string current, so every tap saw at least 7 kohm below it. On the filter's
gates the SAR's jump from code 16 to 24 left 0.70 steps of error at the end
of the 40 ns I track phase at typical, and with 4, 3 and 2 spare cycles before
the first three decisions the fast-process crossing at -20 C still read 0.27
steps (DAC settling testbench, schematic). The offset now carries the replica
feed of 88 uA through 370 ohm, which lifts the bottom tap by the same 30 mV at
a fiftieth of the resistance. The string current was lowered to 3.3 uA and
its resistors lengthened so that the string stays above 20 kohm at the low
rppd corner.
