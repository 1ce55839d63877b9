Holds cleared onto a weak idle level
====================================

The holds were cleared through transmission gates onto ``level``, a 1 pF node
that a divider in the detector held at the output's idle level (about 0.27 V
at slow). At the 100 mV tone the holds end a decision near 0.6 to 0.75 V, and
clearing 4 pF from there pulled ``level`` up to 0.52 V. Both halves of each
clear switch then had about 0.55 V of gate drive at slow (1.08 V, -20 C), and
the two holds, which started the clear 49 mV apart, were still 12 mV apart
when the I phase began. The hold that starts higher keeps about a fifth of its
lead through a 7-cycle phase, so the decisions at the 100 mV tone carried an
offset of about 2.5 mV against a 0.1 dB signal of about 4 mV.

This was seen in the resolution testbench at slow with the 100 mV tone and
0.20 of the tone at the pair (schematic, extracted mux), with the detector
output, the holds and ``level`` written out every 5 ns. The whole calibration
at tt with the 100 mV tone showed the same creep: the cleared holds started the
later decisions at 0.55 to 0.66 V.

The holds are now cleared to ground by nmos switches alone, which keep their
full gate drive there at every corner, and the detector's ``level`` divider is
gone. The comparator's series input caps take the hold level out of the
preamp's input range, see Comparator preamp gates at the hold level.
