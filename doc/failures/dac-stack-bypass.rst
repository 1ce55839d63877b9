Bypass capacitors on the replica stack
======================================

The pin-fed string shows about 15 kohm at the gate, mostly the replica stack
in moderate inversion, against 0.72 pF of gate load. The gate therefore
settles with a time constant of 11.5 ns, against 5.1 ns for the string hung
from vdd (run zth, schematic, typical corner). A 1 pF cmim from the lower
stack node, the upper stack node or both to vss cut the settling of a
one-code step to 0.5 mV from 16.6 ns to 10.8 ns at best, but stretched a
20-code jump from 48 ns to 52 ns (run tr2). The charge taken by the gate
returns through the same stack resistance, so a capacitor only moves the
error into a slower tail. The capacitors were left out. A one-code step still
settles within the 40 ns track phase of every decision.
