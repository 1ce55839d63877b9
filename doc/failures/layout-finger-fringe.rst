Fringe capacitance of extracted fingers
=======================================

Magic writes every gate finger as its own device. The kit's PSP card divides
the outer fringe capacitance per width by ng, so two separate fingers carry
more gate capacitance than one ng=2 device with the same junctions. A
one-triode deck at 8 GHz gave 7.8 fF on the source side as two fingers
against 7.0 fF as one ng=2 device, with the conductance equal within 0.02 %.
The 10 fF bypass cmims had been sized against the finger-by-finger netlist.

The benches of the whole circuit now simulate the merged netlist of
``layout/merge.py``, in which the fingers of each drawn device are one
instance again, as in the schematic. On it the Type-II image rejection at
balance is 56.8 dB instead of 58.7 dB at typical and e is 0.0048 rad (filter_ac,
extracted, tt). The judged image rejection with 0.25 dB of residual moved by
0.1 dB. The bypass cmims were not resized for the merged netlist.
