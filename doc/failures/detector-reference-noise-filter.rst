Filtered replica reference
==========================

Two attempts were made to lower the baseband noise of the rectifier replica,
which with the followers and their tails made about two thirds of the noise on
the holds at typical.

The replica output was first taken to the output stage through 100 kohm of
rppd and a 2 pF cmim (200 ns), so that its followers' noise would sit below the
7 MHz noise bandwidth of a decision. The detector gain doubled, which showed
that the replica moves with the tone amplitude and cancels half of the signal,
but the 100 kohm resistor added 40 nV/sqrt(Hz) that the I-Q difference of two
70 ns phases does not remove. The baseband part rose from 0.028 to 0.040 dB at
typical and to 0.066 dB at slow (noise testbench, schematic). A filter on the
replica also carries the level of the previous decision for about 200 ns.

The followers and their tails were then run at twice the current with twice
the width. Their noise fell, but the conversion of the rectifier fell with it,
and the decision noise rose from 0.039 to 0.042 dB at typical.

Both changes were taken out. The replica is driven from the collector midpoint
as before.
