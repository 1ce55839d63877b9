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

The committed string is graded. Segments of 0.14 kohm give steps under
0.2 dB across the typical corner from -20 to 85 C, and coarser segments toward
both ends keep two spare codes at the slow and fast corners. The tuning bench
on the schematic gives steps of 0.18 to 0.2 dB at typical and 0.9 to 1.1 dB at
the slow and fast corners. Even 0.2 dB steps at every corner need a string
current that does not follow vdd, for example a supply-independent reference
that stays powered with the string.
