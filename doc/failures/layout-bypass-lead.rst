Bypass capacitor against the drawn coupling
===========================================

With the tracks fixed, each tap node keeps about 7.7 fF to its own port,
from the interleaved source and drain strips of the triode fingers and from
the crossings of its tracks. That capacitance lies across the triode and adds
lead to the 12 fF bypass cmim that was sized on the schematic. The extracted
Type-I phase error at balance was 0.011 rad at typical and 0.019 rad at the
fast corner (core testbench with an I/Q phase probe), which held the image
rejection to 46.6 and 41.7 dB.

The bypass cmims were cut to 10 fF (w = l = 2.58 um), about the phase lead that the
layout adds. The extracted image rejection is now 47.8 to 58.7 dB over the
locked corners. A schematic simulation without the layout now shows a small
phase lag, which is expected, because the drawn coupling is part of the
compensation.
