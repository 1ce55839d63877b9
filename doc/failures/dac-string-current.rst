DAC string current follows the supply headroom
==============================================

The first string was sized for even 0.2 dB Type-I steps with the string hung
from vdd on the diode-connected replica. Its current is set by the drop from
vdd to the replica gate, which is about 0.1 V at the slow corner (1.08 V, -20 C)
and 0.5 V at the fast corner (1.32 V, 85 C). Every tap above the replica moves
with that current, so the balance codes of the seven tuning cases spread over
about 90 codes of 0.18 dB. Taking the replica source from an rppd to vss, a
resistor above the string, a geometric string and a PMOS mirror from an rppd
reference were all tried in sweeps at the seven cases, and none fitted 26
codes.

The graded string that came out of these sweeps gave steps of 0.18 to
0.2 dB at typical and 0.9 to 1.1 dB at the slow and fast corners (tuning bench,
schematic). It was replaced by a string that carries the ibias pin current
itself, on a stack of two diode-connected devices, so no tap follows vdd. The
tuning bench on the schematic then gives steps of 0.15 to 0.19 dB and balance
codes from 5.1 to 24.9 in all seven cases.
