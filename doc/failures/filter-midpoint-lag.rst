Phase lag from the resistor-triode midpoint
===========================================

With a 37 ohm rppd in series with the triode, the drain junctions, the
gate-drain overlap and the rppd's own capacitance sit on the node between the
two parts of the resistor branch. That node adds most of the branch lag, which
came to 0.08 rad at typical in that sizing, more than the triode channel gave.

The rppd was cut to about 17 ohm (w = 12 um, l = 0.5 um, the kit's minimum
length) and the triode was given the rest of the branch, with two fingers per
instance so the shared drain faces the midpoint. The remaining lag, 0.06 rad,
varies by about 0.008 rad over the seven tuning cases, so a fixed 12 fF
cmim across each resistor branch cancels it. Because the bypass and the main
capacitor are both cmim, the phase lead they give stays constant over the capacitor
corners. The filter_ac bench, run on the schematic at each corner and at both
temperature ends, gives a phase error at balance between -0.006 and 0 rad.
