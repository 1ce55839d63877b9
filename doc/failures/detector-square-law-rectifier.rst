Rectifier in its square-law region
==================================

The first revision kept one RF stage and raised its current (500 uA a side,
two emitters, 30 ohm of degeneration). The RF noise referred to the source fell
from 7.6 to 6.4 nV/sqrt(Hz), but the collectors still swung only 14 mV a side
at the lowest pair level. The weak-inversion followers of the rectifier then
gave 1.1 mV between rect and ref, and a 0.1 dB step moved it by 25 uV, while
the rectifier's own noise integrated over a 70 ns phase was 69 uV for the I-Q
difference (exploration runs with .noise and a transient, tt, schematic). No
gain after the rectifier can recover that ratio.

A second, undegenerated npn13G2 pair was added in the main path only, AC
coupled from the first collectors, and the dummy collectors got a cmim of the
same input load. The rectifier now sees about 50 mV a side and a 0.1 dB step
moves rect against ref by about 0.2 mV. The 20 kohm collector midpoint
resistors were the largest baseband noise at that point, and are now 4 kohm.
