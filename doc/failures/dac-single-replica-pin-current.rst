Single replica on a constant string current
===========================================

A single diode-connected replica at the foot of a string carrying a constant
20 uA was swept over widths of 0.5 to 16 um, lengths of 0.13 to 2 um and a
source resistor of 0 to 15 kohm (runs repB and repC, schematic, seven tuning
cases). Only minimum-area replicas at high current density held the seven
balance points within 14 codes of 0.2 dB, and their threshold mismatch (about
11 mV sigma at 1 um by 0.13 um) moves every tap by several codes. Every
replica of 1.5 um2 or more left the balance points 21 codes apart or more,
which leaves no room for the fine steps at both ends and for mismatch. Such a
string also needs about 27 kohm below the taps, which slows the gate.

Two diode-connected devices in series replaced it. The lower one lifts the
source of the upper one in the way the filter common mode lifts the triode
source, and the pair leaves the balance points 18 codes apart, which is about
the 3.5 dB spread of RC alone.
